"""Write an extracted netlist with each set of parallel transistor fingers as
one device.

    python3 layout/netlist/merge_fingers.py EXTRACTED.spice MERGED.spice

Magic writes one device for each gate finger. Fingers with the same model,
gate, bulk and pair of source and drain nets, and the same width, length and
other parameters, are one device with m equal to their count. Their drain
and source areas and perimeters are averaged, which keeps each sum, since the
kit's junction charges and currents are linear in them and m multiplies
them. A finger drawn the other way round has its drain and source swapped,
with its areas and perimeters, before it is compared. A finger whose areas
are zero keeps them, since the kit's model then computes its own, and merges
only with fingers of the same values. Every other line (capacitors,
resistors, MIM capacitors) is written as it was, in its order.
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(sg13_lv_nmos|sg13_lv_pmos|sg13_hv_nmos|sg13_hv_pmos)$")
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def logical_lines(text):
    """Lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def transistor(line):
    """(name, d, g, s, b, model, params) of a transistor line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx" or not MOS.match(words[5]):
        return None
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: parameter without a value: {word}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{words[0]}: no {key}")
        value(params[key])
    for key in AREAS:
        value(params.get(key, "0"))
    if "m" in params and value(params["m"]) != 1:
        raise NetlistError(f"{words[0]}: already has m={params['m']}")
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def oriented(d, s, params):
    """Drain and source in name order, with their areas and perimeters."""
    params = OrderedDict(params)
    if s < d:
        d, s = s, d
        for a, b in (("ad", "as"), ("pd", "ps")):
            params[a], params[b] = params.get(b, "0"), params.get(a, "0")
    return d, s, params


def merge(text):
    """The netlist text with parallel fingers merged, and the counts of
    transistors before and after."""
    lines = logical_lines(text)
    groups = OrderedDict()
    order = []
    before = 0
    for line in lines:
        found = transistor(line)
        if found is None:
            order.append(("line", line))
            continue
        before += 1
        name, d, g, s, b, model, params = found
        d, s, params = oriented(d, s, params)
        given = all(value(params.get(key, "0")) > 0 for key in AREAS)
        rest = tuple((k, v) for k, v in params.items() if not (given and k in AREAS))
        key = (model, d, g, s, b, given, rest)
        if key not in groups:
            groups[key] = []
            order.append(("group", key))
        groups[key].append((name, params))
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        model, d, g, s, b, given, _ = item
        members = groups[item]
        name, params = members[0]
        params = OrderedDict(params)
        if given:
            for key in AREAS:
                mean = sum(value(p[key]) for _, p in members) / len(members)
                params[key] = f"{mean:.6g}"
        words = [name, d, g, s, b, model] + [f"{k}={v}" for k, v in params.items()]
        if len(members) > 1:
            words.append(f"m={len(members)}")
        out.append(" ".join(words))
    if before == 0:
        raise NetlistError("no transistor in the netlist")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    return "\n".join(out) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as handle:
        text = handle.read()
    try:
        merged, before, after = merge(text)
    except NetlistError as error:
        raise SystemExit(f"{argv[1]}: {error}")
    header = f"* {argv[1]} with its parallel fingers merged by layout/netlist/merge_fingers.py: {before} transistors as {after}\n"
    with open(argv[2], "w") as handle:
        handle.write(header + merged)
    print(f"{argv[2]}: {before} transistors as {after}")


if __name__ == "__main__":
    main(sys.argv)
