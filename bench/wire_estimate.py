import argparse
import sys
from collections import defaultdict
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}

# nets that benches and the loop hold at a fixed level; their couplings among
# themselves carry no tank signal and are left out
QUIET = {"vdd", "vss", "vtune", "band0", "band1", "band2", "band3"}

# smaller couplings go to vss, which keeps every node's total
SMALLEST = 0.1e-15

# the VCO core has no injection couplers, trim or shunt; the dummy injection
# pair has its gates on vss, and the cross-coupled pair's source is common
CORE_NETS = {"outp", "outn"}
CORE_RENAME = {"tail": "common", "gatep": "vss", "gaten": "vss", "vinj": "vss", "en": "vss",
               "inp": "vss", "inn": "vss", "switch": "vss", "nbias": "vss"}

# The divider tank's dummy couplers drive a copy of the injection gates. The VCO
# tank already sees the real couplers and gates through the divider's own core,
# so every coupling of the copy's nets is left out rather than moved to vss.
CORE_DROPPED = {"dgatep", "dgaten"}

# nets of vco_core that an estimate may name
CORE_PORTS = {"outp", "outn", "common", "vss", "vdd"}


class EstimateError(Exception):
    pass


def value(text):
    text = text.lower()
    if text[-1] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


def read_capacitors(path):
    """Summed wiring capacitance of each unordered pair of nets in an extracted cell.
    Magic's unnamed nets (resistor segments and floating dummies) count as vss."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"no extracted netlist at {path}")
    pairs = defaultdict(float)
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.lower().startswith(".subckt"):
            inside = True
        if not inside or not line[:1] in "cC":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise EstimateError(f"{path}:{number}: capacitor line not understood: {line}")
        try:
            farads = value(fields[3])
        except ValueError:
            raise EstimateError(f"{path}:{number}: capacitance not understood: {fields[3]}") from None
        if farads < 0:
            raise EstimateError(f"{path}:{number}: negative capacitance {fields[3]}")
        first, second = ("vss" if net.startswith("net_") else net for net in fields[1:3])
        if first != second:
            pairs[tuple(sorted((first, second)))] += farads
    if not inside:
        raise EstimateError(f"{path}: no subcircuit")
    if not pairs:
        raise EstimateError(f"{path}: no capacitors")
    return dict(pairs)


def drop(pairs, nets):
    return {pair: farads for pair, farads in pairs.items() if not set(pair) & nets}


def rename(pairs, names):
    moved = defaultdict(float)
    for (first, second), farads in pairs.items():
        first, second = names.get(first, first), names.get(second, second)
        if first != second:
            moved[tuple(sorted((first, second)))] += farads
    return dict(moved)


def estimate(pairs, kept=None):
    """Capacitors standing for the wiring: every coupling of a tank-side net, or
    of the nets in kept, with those under SMALLEST added to the net's own to vss."""
    def wanted(net):
        return net not in QUIET if kept is None else net in kept

    chosen = defaultdict(float)
    for (first, second), farads in pairs.items():
        if not (wanted(first) or wanted(second)):
            continue
        if farads >= SMALLEST or "vss" in (first, second):
            chosen[(first, second)] += farads
            continue
        for net in (first, second):
            if wanted(net):
                chosen[tuple(sorted((net, "vss")))] += farads
    return dict(chosen)


def node_totals(capacitors):
    totals = defaultdict(float)
    for (first, second), farads in capacitors.items():
        totals[first] += farads
        totals[second] += farads
    return dict(totals)


def spice_lines(capacitors):
    def order(item):
        (first, second), _ = item
        return (first == "vss" or second == "vss", first, second)

    lines = []
    for (first, second), farads in sorted(capacitors.items(), key=order):
        if second == "vss" or first == "vss":
            first, second = (second, first) if first == "vss" else (first, second)
        lines.append(f"cwire_{first}_{second} {first} {second} {farads * 1e15:.2f}f")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="wire estimates for the VCO from the drawn divider")
    parser.add_argument("cell", choices=["bank", "core"])
    parser.add_argument("netlist")
    options = parser.parse_args(arguments)
    try:
        pairs = read_capacitors(options.netlist)
        if options.cell == "core":
            missing = CORE_NETS - {net for pair in pairs for net in pair}
            if missing:
                raise EstimateError(f"{options.netlist}: no wiring on {', '.join(sorted(missing))}")
            capacitors = estimate(rename(drop(pairs, CORE_DROPPED), CORE_RENAME), CORE_NETS)
            unknown = {net for pair in capacitors for net in pair} - CORE_PORTS
            if unknown:
                raise EstimateError(f"{options.netlist}: tank wiring to {', '.join(sorted(unknown))}, "
                                    "which vco_core lacks")
        else:
            capacitors = estimate(pairs)
    except EstimateError as problem:
        print(f"wire_estimate: {problem}", file=sys.stderr)
        return 1
    print("\n".join(spice_lines(capacitors)))
    totals = node_totals(capacitors)
    for net in sorted(totals):
        if options.cell == "bank" and net in QUIET or options.cell == "core" and net not in CORE_NETS:
            continue
        print(f"* {net} {totals[net] * 1e15:.2f}f in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
