import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import measure
import measure_ilfd as lock
import measure_vco
from measure_vco import MeasureError
import ngspice

ROOT = Path(os.getcwd())
PARENTS = ["analog/coil.spice", "analog/vco.spice", "analog/ilfd.spice"]

CODES = list(range(16))
VOLTAGES = (0.35, 0.6, 0.85)

# the first survey runs at 50 steps a cycle of a VCO faster than any corner's
CYCLE_STEPS = 50
FIRST_STEP = 1 / (7.2e9 * CYCLE_STEPS)
DIVIDER_STEP_RATIO = 3
EDGE = 20e-12
HYSTERESIS = 0.02

# survey
SURVEY_START = 4e-9
SURVEY_SETTLE = 1.5e-9
SURVEY_MEASURE = 1.5e-9
DIVIDER_SETTLE = 1.5e-9
DIVIDER_MEASURE = 2.5e-9

# hold and margin tests
HOLD_START = 40e-9
HOLD_SETTLE = 5e-9
PROBE_SETTLE = 20e-9
PROBE_ENTRY = 10e-9
SKIP = 1e-9
PHASE_DISTANCE = 0.002
DETUNINGS_DOWN = (0.005, 0.004, 0.003, 0.002, 0.001)
DETUNINGS_UP = ()

# watches of make ilfd-check
WATCH = 1e-6

# budget probes of make ilfd-budget, toward both edges from the operating point
BUDGET_FIRST = 0.01
BUDGET_DOWN = (0.0075, 0.005, 0.0025)
BUDGET_UP = (0.015,)

# supply step of make ilfd-step
STEP_EDGE = 1e-9
STEP_HOLD = 200e-9
STEP_RETURN = 100e-9

LOCKED_VECTORS = ["v(vco_p)", "v(vco_n)", "v(ilfd_p)", "v(ilfd_n)", "v(load_out)", "i(vdivider)"]


def coil(part):
    """Inductance of each side's coil in a parent cell."""
    text = (ROOT / part).read_text()
    found = re.search(r"^xcoilp\s.*\bl=([0-9.]+)n\b", text, re.M)
    if not found:
        raise MeasureError(f"{part}: no coil inductance on xcoilp")
    return float(found.group(1)) * 1e-9


def order():
    """(code, vtune) of every point in a snake, so that a code step keeps vtune."""
    points = []
    for index, code in enumerate(codes()):
        points += [(code, v) for v in (VOLTAGES if index % 2 == 0 else VOLTAGES[::-1])]
    return points


def codes():
    if os.environ.get("ILFD_MODE") == "watch":
        return sorted({int(word.split(":")[0]) for word in os.environ.get("ILFD_WATCHES", "").split()})
    return [int(code) for code in os.environ.get("ILFD_CODES", "").split()] or CODES


def pwl(segments, value):
    """PWL text of value(segment) over segments of (length, ...), stepping at
    each boundary over EDGE."""
    points = [(0.0, value(segments[0]))]
    time = 0.0
    for before, after in zip(segments, segments[1:]):
        time += before[0]
        if value(after) != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, value(after))]
    return " ".join(f"{t:.6g} {v:.5g}" for t, v in points), time + segments[-1][0]


def supply_lines(env, segments, supply=None):
    """Supply, enable, bias and the band and vtune sources stepped by segments
    of (length, code, vtune, ...). supply, if given, is the supply's PWL text."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"']
    lines += [f'.include "{ROOT / part}"' for part in PARENTS]
    lines += ["", f"vsupply vdd 0 {vdd}" if supply is None else f"vsupply vdd 0 pwl({supply})", f"venable en 0 {vdd}"]
    for bit in range(4):
        source, _ = pwl(segments, lambda s, bit=bit: vdd if s[1] >> bit & 1 else 0.0)
        lines.append(f"vband{bit} band{bit} 0 pwl({source})")
    source, stop = pwl(segments, lambda s: s[2])
    lines += [
        f"vtune vtune 0 pwl({source})",
        "xbias vdd 0 en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias",
        "xpumpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u",
    ]
    return lines, stop


def buffer_lines():
    return [
        "* buffer load, with a wire estimate to the corrector and divide-by-2",
        "xload vdd 0 ilfd_p ilfd_n load_out load_outb en c2c",
        "cload_out load_out 0 20f",
        "cload_outb load_outb 0 20f",
    ]


def transient(step, stop, vectors, name):
    return [
        "",
        "* 1 pS on every node keeps the first operating-point matrix regular. The first",
        "* step is a fifth of the largest, because some step lengths stopped the run at",
        "* its first point with a time step too small on the varactor node.",
        ".option rshunt=1e12",
        f".tran {step / 5:.4e} {stop:.4e} 0 {step:.4e}",
        ".control",
        "save " + " ".join(vectors),
        "run",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]


# A run that stops on a time step too small within its first picosecond runs
# once more with a first step of a seventh of the largest.
START_FAILURE = re.compile(r"timestep too small; time = ([0-9.eE+-]+)", re.I)
FIRST_STEP_AGAIN = 7


def failed_at_start(log):
    """True when ngspice stopped on a time step too small before 1 ps."""
    found = START_FAILURE.search(log)
    return bool(found) and float(found.group(1)) < 1e-12


def first_step_again(text):
    """The deck with the first step of its .tran a FIRST_STEP_AGAIN-th of the largest."""
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if line.startswith(".tran ")]
    if len(found) != 1:
        raise MeasureError("the deck has no single .tran line")
    words = lines[found[0]].split()
    if len(words) != 5:
        raise MeasureError(f"unexpected .tran line: {lines[found[0]]}")
    words[1] = f"{float(words[4]) / FIRST_STEP_AGAIN:.4e}"
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def simulate(env, name, text, names):
    folder = Path(env["SIGNOFF_DIR"])
    try:
        _, cpu = ngspice.run(folder, name, text)
    except ngspice.BenchError:
        log = (folder / f"{name}.log").read_text()
        if not failed_at_start(log):
            raise
        print(f"# {name}: time step too small at the start, run again with a first step of a "
              f"{FIRST_STEP_AGAIN}th", file=sys.stderr, flush=True)
        (folder / f"{name}.log").rename(folder / f"{name}.first.log")
        _, cpu = ngspice.run(folder, name, first_step_again(text))
    print(f"# {name}: {cpu:.0f} cpu_s", file=sys.stderr, flush=True)
    raw = folder / f"{name}.raw"
    vectors = measure.read_raw(raw, ["time"] + names)
    raw.unlink()
    return vectors, cpu


def differential_edges(vectors, plus, minus, name):
    edges = lock.rising_crossings(vectors["time"], vectors[plus] - vectors[minus], HYSTERESIS)
    if edges.size < 10:
        raise MeasureError(f"{name}: {plus} - {minus} does not oscillate")
    return edges


def buffer_edges(vectors, vdd):
    """Rising edges of the buffer's output, the clock that the next stage counts."""
    return lock.rising_crossings(vectors["time"], vectors["v(load_out)"] - vdd / 2, 0.1 * vdd)


def segment_ends(segments):
    return np.cumsum([s[0] for s in segments])


def survey(env, tank, step):
    """Free-running frequency and swing of one tank at every point, true to the
    circuit (the trapezoidal rule's slowing taken out).

    The VCO runs loaded by the divider's input at its bias: the divider's core
    with its tail off and its outputs at the supply, as its tank holds them. The divider runs with its inputs at the VCO tank's supply level
    and the buffer on its outputs."""
    points = order()
    if tank == "vco":
        segments = [(SURVEY_START + SURVEY_SETTLE + SURVEY_MEASURE, *points[0])]
        segments += [(SURVEY_SETTLE + SURVEY_MEASURE, *p) for p in points[1:]]
        measured = SURVEY_MEASURE
    else:
        segments = [(SURVEY_START + DIVIDER_SETTLE + DIVIDER_MEASURE, *points[0])]
        segments += [(DIVIDER_SETTLE + DIVIDER_MEASURE, *p) for p in points[1:]]
        measured = DIVIDER_MEASURE
    name = f"survey_{tank}"
    lines, stop = supply_lines(env, segments)
    if tank == "vco":
        plus, minus = "v(vco_p)", "v(vco_n)"
        lines += [
            "xvco vdd 0 vco_p vco_n vtune band0 band1 band2 band3 nbias_vco en vco",
            "* the divider's core alone, disabled, with its tank at the supply",
            "xinput vdd 0 vco_p vco_n vdd vdd nbias_ilfd vinj 0 ilfd_core",
            "* wire estimate between the tanks",
            "cwire_vco_p vco_p 0 15f",
            "cwire_vco_n vco_n 0 15f",
            "ikick vco_p vco_n pwl(0 0 0.1n 0 0.15n 4m 0.2n 0)",
        ]
    else:
        plus, minus = "v(ilfd_p)", "v(ilfd_n)"
        lines += [
            "xdivider vdd 0 vdd vdd ilfd_p ilfd_n vtune band0 band1 band2 band3 nbias_ilfd vinj en ilfd",
            "ikick ilfd_p ilfd_n pwl(0 0 0.1n 0 0.15n 4m 0.2n 0)",
        ] + buffer_lines()
    text = "\n".join([f"ilfd bench, {tank} survey"] + lines + transient(step, stop, [plus, minus], name)) + "\n"
    vectors, cpu = simulate(env, name, text, [plus, minus])
    edges = differential_edges(vectors, plus, minus, name)
    time = vectors["time"]
    found = {}
    for (_, code, vtune), end in zip(segments, segment_ends(segments)):
        inside = edges[(edges >= end - measured) & (edges <= end)]
        tail = (time >= end - measured) & (time <= end)
        if inside.size < 3:
            raise MeasureError(f"{name}: code {code} at {vtune} V does not oscillate")
        found[(code, vtune)] = {
            "f": measure_vco.trap_true_frequency(lock.frequency(inside), step),
            "swing": lock.peak_swing(vectors[plus][tail] - vectors[minus][tail]),
        }
    return found, cpu


def locked_deck(env, name, segments, probes, step, supply=None):
    """VCO driving the divider on one vtune through segments of (length, code,
    vtune, probe). Each probe is (tank, capacitance) and is switched onto its
    tank during the segments that name it."""
    lines, stop = supply_lines(env, segments, supply)
    lines += [
        "xvco vdd 0 vco_p vco_n vtune band0 band1 band2 band3 nbias_vco en vco",
        "vdivider vdd vdd_divider 0",
        "xdivider vdd_divider 0 vco_p vco_n ilfd_p ilfd_n vtune band0 band1 band2 band3 nbias_ilfd vinj en ilfd",
        "* wire estimate between the tanks",
        "cwire_vco_p vco_p 0 15f",
        "cwire_vco_n vco_n 0 15f",
        "ikick_vco vco_p vco_n pwl(0 0 0.1n 0 0.15n 4m 0.2n 0)",
        "ikick_divider ilfd_p ilfd_n pwl(0 0 0.1n 0 0.15n 4m 0.2n 0)",
    ] + buffer_lines()
    if probes:
        lines += [
            "",
            "* bench detuning capacitors, each on an ideal switch, held at the tank's",
            "* supply level while open so that closing one kicks the tank least",
            ".model probeswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12",
        ]
    for index, (tank, capacitance) in enumerate(probes):
        source, _ = pwl(segments, lambda s, index=index: 1.0 if s[3] == index else 0.0)
        lines.append(f"vprobe{index} probe{index} 0 pwl({source})")
        for side in "pn":
            node = f"{tank}_{side}"
            lines += [
                f"sprobe{index}{side} {node} plate{index}{side} probe{index} 0 probeswitch",
                f"cprobe{index}{side} plate{index}{side} 0 {capacitance:.5e}",
                f"rprobe{index}{side} plate{index}{side} vdd 1meg",
            ]
    text = "\n".join([f"ilfd bench, {name}"] + lines + transient(step, stop, LOCKED_VECTORS, name)) + "\n"
    vectors, cpu = simulate(env, name, text, LOCKED_VECTORS)
    record = {
        "vectors": vectors,
        "vco": differential_edges(vectors, "v(vco_p)", "v(vco_n)", name),
        "divider": differential_edges(vectors, "v(ilfd_p)", "v(ilfd_n)", name),
        "output": buffer_edges(vectors, float(env["SIGNOFF_VDD"])),
    }
    return record, cpu


def judge(record, begin, end):
    """Hold rule at the end of a segment, with the segment's settled phase,
    its settling time and the VCO frequency and swings at its end.

    The phase is taken at the divider's tank, since the buffer's delay is a
    share of the VCO cycle that changes with the band. The buffer's output
    must carry three VCO cycles in every one of the rule's cycles as well,
    because the next stage counts it, but its phase is not bounded: its
    self-biased inputs settle for some nanoseconds after a code step and
    move its delay by more than the drift bound."""
    vectors, vco, divider = record["vectors"], record["vco"], record["divider"]
    counted, _, _ = lock.hold(vco, record["output"], end, lock.HOLD_CYCLES, math.inf)
    held, phase, movement = lock.hold(vco, divider, end, lock.HOLD_CYCLES, lock.HOLD_DRIFT)
    held = held and counted
    late = vco[(vco >= end - 2e-9) & (vco <= end)]
    time = vectors["time"]
    tail = (time >= end - 1e-9) & (time <= end)
    point = {
        "held": held,
        "phase": phase,
        "movement": movement,
        "f_vco": lock.frequency(late),
        "swing_vco": lock.peak_swing(vectors["v(vco_p)"][tail] - vectors["v(vco_n)"][tail]),
        "swing_divider": lock.peak_swing(vectors["v(ilfd_p)"][tail] - vectors["v(ilfd_n)"][tail]),
        "divider_ma": 1e3 * lock.time_mean(time[tail], vectors["i(vdivider)"][tail]),
        "tau": math.nan,
    }
    inside = divider[(divider >= begin + SKIP) & (divider <= end) & (divider > vco[0]) & (divider < vco[-1])]
    if held and inside.size >= 6:
        trace = lock.injection_phase(vco, inside)
        trace = phase + (trace - phase + 0.5) % 1.0 - 0.5
        _, point["tau"], _ = lock.settled_value(inside, trace)
    return point


def rule_window(f_slowest):
    return (lock.HOLD_CYCLES + 2) * 3 / f_slowest


def hold_test(env, step, f_slowest):
    """Every point in one transient, both tanks on the one vtune. A point that
    does not hold runs again in a second transient, entered from its
    neighbour by the longer PROBE_ENTRY, because a code step that switches
    every bit disturbs both tanks for longer than HOLD_SETTLE. A retested
    point entered by a jump of more than one code gets HOLD_START, as a probe
    does."""
    window = rule_window(f_slowest)
    results, total = {}, 0.0
    points = order()
    for name, settle in (("hold", HOLD_SETTLE), ("retest", PROBE_ENTRY)):
        if not points:
            break
        segments = [(HOLD_START + window, *points[0], None)]
        for before, point in zip(points, points[1:]):
            entry = HOLD_START if name == "retest" and abs(point[0] - before[0]) > 1 else settle
            segments.append((entry + window, *point, None))
        record, cpu = locked_deck(env, name, segments, [], step)
        total += cpu
        write_trace(Path(env["SIGNOFF_DIR"]) / f"{name}_trace.csv", record)
        begin = 0.0
        for segment, end in zip(segments, segment_ends(segments)):
            results[segment[1:3]] = judge(record, begin, end)
            results[segment[1:3]]["retested"] = name == "retest"
            begin = end
        points = [p for p in points if not results[p]["held"]]
    return results, total


def write_trace(path, record):
    """Injection phase at every divider edge of a locked run, for the run folder."""
    vco, divider = record["vco"], record["divider"]
    inside = divider[(divider > vco[0]) & (divider < vco[-1])]
    phase = lock.injection_phase(vco, inside)
    with open(path, "w") as handle:
        handle.write("time_s,phase_cycles\n")
        handle.writelines(f"{t:.6e},{p:.6f}\n" for t, p in zip(inside, phase))


def warp(f_vco, f_divider, step):
    """Simulated ratio error less the circuit's at step, from true frequencies."""
    simulated = measure_vco.trap_simulated_frequency(f_divider, step) / measure_vco.trap_simulated_frequency(f_vco, step)
    return 3 * (simulated - f_divider / f_vco)


def detuning_capacitor(tanks, point, side, detuning, step):
    """(tank, capacitance) that detunes a point toward the low edge (side +1,
    on the divider) or the high edge (side -1, on the VCO).

    The capacitor is sized for the detuning in the circuit, so it carries the
    integration rule's shift of the ratio error as well. Toward the high edge
    a detuning within that shift is the simulated nominal point itself, so it
    gets a token capacitor."""
    vco, divider = tanks["vco"][point]["f"], tanks["divider"][point]["f"]
    simulated = max(1e-5, detuning + side * warp(vco, divider, step))
    if side > 0:
        return "ilfd", lock.probe_capacitance(divider, tanks["divider_coil"], simulated)
    return "vco", lock.probe_capacitance(vco, tanks["vco_coil"], simulated)


def probe_round(env, number, trials, tanks, step, f_slowest, captures=()):
    """One transient over trials of (point, side, detuning): each point's
    nominal setting, which must hold again, then its probe. A trial whose
    (code, vtune, side) is in captures is entered with HOLD_START, because its
    nominal point did not hold again after the probe before it slipped."""
    window = rule_window(f_slowest)
    segments, probes = [], []
    for index, (point, side, detuning) in enumerate(trials):
        probes.append(detuning_capacitor(tanks, point, side, detuning, step))
        # a jump of several codes needs a capture, not only a re-lock
        capture = index == 0 or abs(point[0] - trials[index - 1][0][0]) > 1 or (*point, side) in captures
        entry = HOLD_START if capture else PROBE_ENTRY
        segments += [(entry + window, *point, None), (PROBE_SETTLE + window, *point, index)]
    record, cpu = locked_deck(env, f"probe{number}", segments, probes, step)
    ends = segment_ends(segments)
    found = []
    for index in range(len(trials)):
        nominal = judge(record, ends[2 * index] - segments[2 * index][0], ends[2 * index])
        probe = judge(record, ends[2 * index], ends[2 * index + 1])
        found.append((nominal, probe))
    return found, cpu


def margin_test(env, held, tanks, step, f_slowest):
    """Stepped search of the detuning each probed point holds toward its
    nearer edge. Returns the trials of every probe, keyed by (code, vtune,
    side), and the CPU seconds."""
    return stepped_probes(env, probe_points(held), DETUNINGS_DOWN[0], tanks, step, f_slowest,
                          lambda trials: lock.next_detunings(trials, DETUNINGS_DOWN, DETUNINGS_UP))


def budget_test(env, held, tanks, step, f_slowest):
    """Detuning held toward each edge at every point, each point stepped on
    its own from BUDGET_FIRST."""
    chosen = [(*point, side) for point in held for side in (1, -1)]
    return stepped_probes(env, chosen, BUDGET_FIRST, tanks, step, f_slowest,
                          lambda trials: lock.ladder_steps(trials, BUDGET_DOWN, BUDGET_UP))


def stepped_probes(env, chosen, first, tanks, step, f_slowest, following):
    """Rounds of probes at the keys chosen, (code, vtune, side), from the
    detuning first, each round's detunings given by following(trials)."""
    trials = {key: [] for key in chosen}
    pending = {key: first for key in chosen}
    repeated = set()
    total, number = 0.0, 0
    while pending:
        # in the snake's order, so that each entry is a small step
        sequence = order()
        keys = sorted(pending, key=lambda key: (sequence.index(key[:2]), key[2]))
        round_trials = [(key[:2], key[2], pending[key]) for key in keys]
        found, cpu = probe_round(env, number, round_trials, tanks, step, f_slowest, repeated)
        total += cpu
        number += 1
        again = {}
        for (point, side, detuning), (nominal, probe) in zip(round_trials, found):
            print(f"# probe code {point[0]:2d} {point[1]:.2f} V toward the {'low' if side > 0 else 'high'} "
                  f"edge {100 * detuning:.2f} %: {'held' if probe['held'] else 'slipped'}, phase "
                  f"{nominal['phase']:.4f} to {probe['phase']:.4f}, movement {probe['movement']:.4f}"
                  f"{'' if nominal['held'] else ', nominal not held again'}", file=sys.stderr, flush=True)
            # a probe counts only when its nominal point held just before it
            key = (*point, side)
            if not nominal["held"]:
                if key in repeated:
                    raise MeasureError(f"code {point[0]} at {point[1]} V twice did not hold again before its probe")
                repeated.add(key)
                again[key] = detuning
                continue
            trials[key].append((detuning, probe["held"]))
        pending = following({p: t for p, t in trials.items() if t and p not in again})
        pending.update(again)
    return trials, total


def probe_points(held):
    """Probes as (code, vtune, side), side +1 toward the low edge and -1
    toward the high: the points within PHASE_DISTANCE of the most extreme
    settled phase on each side, and both ends of the control range at the
    first and last code, each toward the edge its settled phase lies nearer."""
    points = [p for p, r in held.items() if r["held"]]
    phases = np.array([held[p]["phase"] for p in points])
    sides, _ = lock.probe_sides(phases, PHASE_DISTANCE)
    chosen = [(*p, int(s)) for p, s in zip(points, sides) if s]
    ends = [(code, v) for code in (codes()[0], codes()[-1]) for v in (VOLTAGES[0], VOLTAGES[-1])]
    for point in ends:
        if point in points and not any(c[:2] == point for c in chosen):
            chosen.append((*point, lock.nearer_side(held[point]["phase"], phases)))
    return chosen


def write_table(path, held, tanks, trials):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune", "f_vco_ghz", "ratio_error_pct", "held", "phase_cycles", "movement_cycles",
                         "tau_ns", "swing_vco_v", "swing_ilfd_v", "low_held_pct", "low_slipped_pct",
                         "high_held_pct", "high_slipped_pct"])
        for point, r in held.items():
            error = 3 * tanks["divider"][point]["f"] / tanks["vco"][point]["f"] - 1
            probed = []
            for side in (1, -1):
                key = (*point, side)
                if key in trials and trials[key]:
                    _, largest, slipped = lock.least_held({key: trials[key]})
                    probed += [f"{100 * largest:.2f}", "" if slipped is None else f"{100 * slipped:.2f}"]
                else:
                    probed += ["", ""]
            writer.writerow([point[0], f"{point[1]:.2f}", f"{r['f_vco'] / 1e9:.5f}", f"{100 * error:.4f}",
                             int(r["held"]), f"{r['phase']:.5f}", f"{r['movement']:.5f}", f"{1e9 * r['tau']:.2f}",
                             f"{r['swing_vco']:.4f}", f"{r['swing_divider']:.4f}", *probed])


def survey_all(env):
    """Both tanks alone at every point, and the step of the locked runs."""
    tanks = {"vco_coil": coil("analog/vco.spice"), "divider_coil": coil("analog/ilfd.spice")}
    tanks["vco"], total = survey(env, "vco", FIRST_STEP)
    step = 1 / (CYCLE_STEPS * max(p["f"] for p in tanks["vco"].values()))
    tanks["divider"], cpu = survey(env, "divider", DIVIDER_STEP_RATIO * step)
    return tanks, step, total + cpu


def survey_and_hold(env):
    tanks, step, total = survey_all(env)
    for point in tanks["vco"]:
        error = 3 * tanks["divider"][point]["f"] / tanks["vco"][point]["f"] - 1
        print(f"# survey code {point[0]:2d} {point[1]:.2f} V: error {100 * error:+.3f} %", file=sys.stderr, flush=True)
    f_slowest = min(p["f"] for p in tanks["vco"].values())
    held, cpu = hold_test(env, step, f_slowest)
    report_points(tanks, held)
    return tanks, held, step, f_slowest, total + cpu


def measure_all(env):
    """Survey, hold test and margin test at one setting."""
    tanks, held, step, f_slowest, total = survey_and_hold(env)
    trials = {}
    if all(r["held"] for r in held.values()):
        trials, cpu = margin_test(env, held, tanks, step, f_slowest)
        total += cpu
    return tanks, held, trials, step, total


def report_points(tanks, held):
    for (code, vtune), r in held.items():
        error = 3 * tanks["divider"][(code, vtune)]["f"] / tanks["vco"][(code, vtune)]["f"] - 1
        print(f"# code {code:2d} {vtune:.2f} V: error {100 * error:+.3f} %, {'held' if r['held'] else 'not held'}"
              f"{' on the retest' if r['retested'] else ''}, "
              f"phase {r['phase']:.4f}, movement {r['movement']:.4f}, tau {1e9 * r['tau']:.1f} ns, swings "
              f"{r['swing_vco']:.3f} {r['swing_divider']:.3f} V", file=sys.stderr, flush=True)


def run_hold(env):
    """Tracking survey and hold test only, for the drawn divider's row."""
    tanks, held, _, _, total = survey_and_hold(env)
    write_table(Path(env["SIGNOFF_DIR"]) / "ilfd.csv", held, tanks, {})
    errors = [3 * tanks["divider"][p]["f"] / tanks["vco"][p]["f"] - 1 for p in held]
    ngspice.print_figures({
        "locked_bands": sum(all(held[(code, v)]["held"] for v in VOLTAGES) for code in codes()),
        "held_points": sum(r["held"] for r in held.values()),
        "ratio_error_min_pct": 100 * min(errors),
        "ratio_error_max_pct": 100 * max(errors),
        "divider_power_mw": held.get((8, 0.6), next(iter(held.values())))["divider_ma"] * float(env["SIGNOFF_VDD"]),
        "cpu_s": total,
    })


def run(env):
    if sys.argv[1:] == ["hold"]:
        run_hold(env)
        return
    if sys.argv[1:]:
        raise MeasureError(f"unknown mode {' '.join(sys.argv[1:])}: the only mode is hold")
    if os.environ.get("ILFD_MODE") == "survey":
        run_survey(env)
        return
    if os.environ.get("ILFD_MODE") == "budget":
        run_budget(env)
        return
    if os.environ.get("ILFD_MODE") == "step":
        run_step(env)
        return
    if os.environ.get("ILFD_MODE") == "watch":
        tanks, step, total = survey_all(env)
        total += check(env, tanks, {}, step)
        ngspice.print_figures({"cpu_s": total})
        return
    tanks, held, trials, step, total = measure_all(env)
    write_table(Path(env["SIGNOFF_DIR"]) / "ilfd.csv", held, tanks, trials)
    figures = summary(tanks, held, trials)
    if os.environ.get("ILFD_MODE") == "check":
        total += check(env, tanks, trials, step)
    figures["cpu_s"] = total
    ngspice.print_figures(figures)


def run_survey(env):
    """Tracking survey alone: the ratio error and both swings at every point."""
    tanks, _, total = survey_all(env)
    errors = []
    for point in tanks["vco"]:
        vco, divider = tanks["vco"][point], tanks["divider"][point]
        errors.append(3 * divider["f"] / vco["f"] - 1)
        print(f"# survey code {point[0]:2d} {point[1]:.2f} V: error {100 * errors[-1]:+.3f} %, swings "
              f"{vco['swing']:.3f} {divider['swing']:.3f} V", file=sys.stderr, flush=True)
    ngspice.print_figures({"ratio_error_min_pct": 100 * min(errors), "ratio_error_max_pct": 100 * max(errors),
                           "cpu_s": total})


def run_budget(env):
    """Survey, hold test and the detuning held toward each edge at every point."""
    tanks, held, step, f_slowest, total = survey_and_hold(env)
    if not all(r["held"] for r in held.values()):
        raise MeasureError("a point does not hold, so it has no budget to probe")
    trials, cpu = budget_test(env, held, tanks, step, f_slowest)
    write_table(Path(env["SIGNOFF_DIR"]) / "ilfd.csv", held, tanks, trials)
    figures = {}
    for side, edge in ((1, "low"), (-1, "high")):
        key, largest, slipped = lock.least_held({k: v for k, v in trials.items() if k[2] == side})
        figures.update({f"budget_{edge}_pct": 100 * largest, f"budget_{edge}_code": key[0],
                        f"budget_{edge}_vtune_v": key[1],
                        f"budget_{edge}_slipped_pct": 100 * slipped if slipped is not None else math.nan})
    reference = held.get((8, 0.6), next(iter(held.values())))
    figures["divider_power_mw"] = reference["divider_ma"] * float(env["SIGNOFF_VDD"])
    figures["cpu_s"] = total + cpu
    ngspice.print_figures(figures)


def step_supply(vdd, change, start):
    """PWL text of a supply stepped by change over STEP_EDGE at start, held for
    STEP_HOLD and stepped back."""
    back = start + STEP_EDGE + STEP_HOLD
    points = [(0, vdd), (start, vdd), (start + STEP_EDGE, vdd + change), (back, vdd + change),
              (back + STEP_EDGE, vdd)]
    return " ".join(f"{t:.6g} {v:.5g}" for t, v in points)


def run_step(env):
    """The point ILFD_STEP (code:vtune:millivolts) held nominal, through a step
    of the supply and after its return: the hold rule before, at the end of the
    step and after the return, and how far the injection phase came back."""
    words = os.environ.get("ILFD_STEP", "").split(":")
    if len(words) != 3:
        raise MeasureError("ILFD_STEP must be code:vtune:millivolts")
    point, change = (int(words[0]), float(words[1])), float(words[2]) / 1e3
    tanks, step, total = survey_all(env)
    window = rule_window(min(p["f"] for p in tanks["vco"].values()))
    segments = [(HOLD_START + window, *point, None), (STEP_EDGE + STEP_HOLD, *point, None),
                (STEP_EDGE + STEP_RETURN + window, *point, None)]
    ends = segment_ends(segments)
    supply = step_supply(float(env["SIGNOFF_VDD"]), change, ends[0])
    record, cpu = locked_deck(env, "step", segments, [], step, supply)
    write_trace(Path(env["SIGNOFF_DIR"]) / "step_trace.csv", record)
    before, during, after = (judge(record, end - segment[0], end) for segment, end in zip(segments, ends))
    held = before["held"] and during["held"] and after["held"]
    figures = {
        "step_held": int(held),
        "step_held_during": int(during["held"]),
        "step_held_after": int(after["held"]),
        "step_phase_shift_cycles": lock.phase_return(before["phase"], during["phase"]) if held else math.nan,
        "step_phase_return_cycles": lock.phase_return(before["phase"], after["phase"]) if held else math.nan,
        "cpu_s": total + cpu,
    }
    ngspice.print_figures(figures)


def summary(tanks, held, trials):
    locked = sum(all(held[(code, v)]["held"] for v in VOLTAGES) for code in codes())
    failed = [p for p, r in held.items() if not r["held"]]
    if failed:
        # a point that does not hold at its nominal setting has no margin
        key, margin, slipped = (*failed[0], 0), 0.0, None
    else:
        key, margin, slipped = lock.least_held(trials)
    errors = [3 * tanks["divider"][p]["f"] / tanks["vco"][p]["f"] - 1 for p in held]
    reference = held.get((8, 0.6), next(iter(held.values())))
    return {
        "locked_bands": locked,
        "margin_pct": 100 * margin,
        "margin_slipped_pct": 100 * slipped if slipped is not None else math.nan,
        "margin_code": key[0],
        "margin_vtune_v": key[1],
        "margin_edge": key[2],
        "probes": sum(len(t) for t in trials.values()),
        "probed_points": len(trials),
        "ratio_error_pct": 100 * max(abs(e) for e in errors),
        "ratio_error_min_pct": 100 * min(errors),
        "ratio_error_max_pct": 100 * max(errors),
        "swing_vco_v": reference["swing_vco"],
        "swing_ilfd_v": reference["swing_divider"],
        "swing_vco_min_v": min(r["swing_vco"] for r in held.values()),
        "swing_ilfd_min_v": min(r["swing_divider"] for r in held.values()),
    }


def watch(env, name, point, side, detuning, tanks, step, f_slowest):
    """A point entered from start-up and held nominal, then detuned for WATCH:
    whether the hold rule at the bench's window called it held, and whether it
    slipped within the watch."""
    window = rule_window(f_slowest)
    segments = [(HOLD_START + window, *point, None), (WATCH, *point, 0 if detuning else None)]
    probes = [detuning_capacitor(tanks, point, side, detuning, step)] if detuning else []
    record, cpu = locked_deck(env, name, segments, probes, step)
    vco = record["vco"]
    switched = segments[0][0]
    rule = judge(record, switched, switched + PROBE_SETTLE + window)
    output = record["output"][(record["output"] > switched) & (record["output"] < vco[-1])]
    watched = record["divider"][(record["divider"] > switched) & (record["divider"] < vco[-1])]
    counts = lock.cycles_per_period(vco, output)
    phase = lock.injection_phase(vco, watched)
    with open(Path(env["SIGNOFF_DIR"]) / f"{name}.csv", "w") as handle:
        handle.write("time_s,phase_cycles\n")
        handle.writelines(f"{t:.6e},{p:.6f}\n" for t, p in zip(watched - switched, phase))
    slipped = bool(np.any(counts != 3)) or np.ptp(phase) > 0.5
    late = lock.hold(vco, record["divider"], switched + WATCH - 2 * window, lock.HOLD_CYCLES, lock.HOLD_DRIFT)
    return {"rule": rule["held"], "slipped": slipped, "wander": float(np.ptp(phase)),
            "late_movement": late[2], "movement": rule["movement"]}, cpu


def check(env, tanks, trials, step):
    """Watches at the least-margin point at its largest held detuning and at
    the first one it slipped at, and at the points named in ILFD_WATCHES
    (code:vtune:edge:percent, edge low or high)."""
    f_slowest = min(p["f"] for p in tanks["vco"].values())
    wanted = []
    if trials:
        key, margin, slipped = lock.least_held(trials)
        wanted.append((key[:2], key[2], margin, "must hold"))
        if slipped is not None:
            wanted.append((key[:2], key[2], slipped, "must slip"))
    for word in os.environ.get("ILFD_WATCHES", "").split():
        code, vtune, edge, percent = word.split(":")
        wanted.append(((int(code), float(vtune)), 1 if edge == "low" else -1, float(percent) / 100, "named"))
    total = 0.0
    for index, (where, side, detuning, expected) in enumerate(wanted):
        found, cpu = watch(env, f"watch{index}", where, side, detuning, tanks, step, f_slowest)
        total += cpu
        agrees = found["rule"] == (not found["slipped"])
        print(f"# watch code {where[0]} {where[1]:.2f} V, {100 * detuning:.2f} % toward the "
              f"{'low' if side > 0 else 'high'} edge ({expected}): watch {'slipped' if found['slipped'] else 'held'} "
              f"(wander {found['wander']:.3f} cycle, late movement {found['late_movement']:.4f}), rule "
              f"{'held' if found['rule'] else 'slipped'} (movement {found['movement']:.4f}), "
              f"{'agrees' if agrees else 'DISAGREES'}, {cpu:.0f} cpu_s", file=sys.stderr, flush=True)
        ngspice.print_figures({f"watch{index}_agrees": int(agrees), f"watch{index}_slipped": int(found["slipped"])})
    return total


if __name__ == "__main__":
    sys.exit(ngspice.main("ilfd", run, (MeasureError, measure.MeasureError)))
