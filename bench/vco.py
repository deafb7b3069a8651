import csv
import os
import sys
from pathlib import Path

import numpy as np

import measure
import measure_vco
from measure_vco import MeasureError
import ngspice
from ngspice import BenchError

ROOT = Path(os.getcwd())
PARENTS = ["analog/coil.spice", "analog/vco.spice"]

CODES = range(16)
LEVELS = tuple(float(v) for v in os.environ.get("VCO_LEVELS", "0.35 0.475 0.6 0.725 0.85").split())
WINDOW = (0.35, 0.85)
MIDDLE = 0.6
TARGET = 6.0e9

# 50 steps a cycle at 6.9 GHz, above the fastest band at the fast corner;
# each later code runs at 50 steps a cycle of the code before it, which is faster
STEP = 1 / (6.9e9 * 50)
CYCLE_STEPS = 50
START = 2.5e-9
SETTLE = 1.5e-9
MEASURE = 1.4e-9


def level_times():
    """(begin, end) of the measurement window at each control voltage."""
    spans = []
    begin = START + SETTLE
    for _ in LEVELS:
        spans.append((begin, begin + MEASURE))
        begin += MEASURE + SETTLE
    return spans


def vtune_source():
    """Staircase that enters every level by the same step, the first from
    below the window, so that every level lags its step alike."""
    spacing = LEVELS[1] - LEVELS[0]
    points = [(0.0, LEVELS[0] - spacing)]
    for (begin, _), level in zip(level_times(), LEVELS):
        points += [(begin - SETTLE, points[-1][1]), (begin - SETTLE + 10e-12, level)]
    return " ".join(f"{t:.5g} {v:.4g}" for t, v in points)


def deck(env, name, code, step):
    vdd = float(env["SIGNOFF_VDD"])
    includes = [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"']
    includes += [f'.include "{ROOT / part}"' for part in PARENTS]
    bands = [f"vband{bit} band{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(4)]
    stop = level_times()[-1][1]
    lines = [
        f"vco code {code}",
        *includes,
        "",
        f"vsupply vdd 0 {vdd}",
        f"vbench vddb 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vtune vtune 0 pwl({vtune_source()})",
        *bands,
        "",
        "xbias vddb 0 en nbias nbias_ilfd vinj nbias_c2c iref_cp bias",
        "xpumpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdut vdd 0 outp outn vtune band0 band1 band2 band3 nbias en vco",
        "* the divider's core, disabled with its tank at the supply, as the VCO's load: its injection input as drawn",
        "xinput vddb 0 outp outn vddb vddb nbias_ilfd vinj 0 ilfd_core",
        "",
        "ikick outp outn pwl(0 0 0.1n 0 0.15n 4m 0.2n 0)",
        "",
        "* 1 pS on every node keeps the first operating-point matrix regular; some band",
        "* codes otherwise start with a singular matrix that only gmin stepping resolves",
        ".option rshunt=1e12",
        f".tran {step / 5:.4e} {stop:.4e} 0 {step:.4e}",
        ".control",
        "save v(outp) v(outn) i(vsupply)",
        "run",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_code(env, code, step):
    folder = Path(env["SIGNOFF_DIR"])
    name = f"code{code:02d}"
    _, cpu = ngspice.run(folder, name, deck(env, name, code, step))
    raw = folder / f"{name}.raw"
    vectors = measure.read_raw(raw, ["time", "v(outp)", "v(outn)", "i(vsupply)"])
    raw.unlink()
    time = vectors["time"]
    differential = vectors["v(outp)"] - vectors["v(outn)"]
    if time[-1] < 0.999 * level_times()[-1][1]:
        raise MeasureError(f"{name}: the transient stops at {time[-1]:.3g} s")
    edges = measure_vco.rising_crossings(time, differential)
    points = {}
    for vtune, (begin, end) in zip(LEVELS, level_times()):
        simulated = measure_vco.edges_frequency(edges, begin, end)
        inside = (time >= begin) & (time <= end)
        swing = measure_vco.peak_swing(time[inside], differential[inside], begin)
        if swing < 0.05:
            raise MeasureError(f"{name} at {vtune} V: differential swing of {swing:.3f} V is no oscillation")
        current = -np.trapezoid(vectors["i(vsupply)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
        points[vtune] = (measure_vco.trap_true_frequency(simulated, step), simulated, swing, current)
    return points, cpu


def middle_gain(table, code):
    """Gain between the nearest control voltages on either side of MIDDLE."""
    below = max(v for v in LEVELS if v < MIDDLE)
    above = min(v for v in LEVELS if v > MIDDLE)
    return (table[(code, above)] - table[(code, below)]) / (above - below)


def run(env):
    table, swings, currents = {}, {}, {}
    total_cpu = 0.0
    step = STEP
    steps = {}
    for code in CODES:
        points, cpu = measure_code(env, code, step)
        steps[code] = step
        step = max(step, 1 / (CYCLE_STEPS * points[LEVELS[-1]][1]))
        total_cpu += cpu
        for vtune, (true, simulated, swing, current) in points.items():
            table[(code, vtune)] = true
            swings[(code, vtune)] = swing
            currents[(code, vtune)] = current
        print(f"# code {code:2d}: " + ", ".join(f"{points[v][0] / 1e9:.4f}" for v in LEVELS)
              + f" GHz, swing {min(p[2] for p in points.values()):.3f} V, {cpu:.1f} s cpu", file=sys.stderr)

    try:
        measure_vco.check_polarity(table)
    except MeasureError as problem:
        raise BenchError(f"wrong tuning polarity: {problem}") from None

    with open(Path(env["SIGNOFF_DIR"]) / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune", "f_ghz"])
        for (code, vtune), f in sorted(table.items()):
            writer.writerow([code, f"{vtune:.3f}", f"{f / 1e9:.5f}"])

    low, high = WINDOW
    fmin, fmax = measure_vco.window_range(table, low, high)
    centre = measure_vco.nearest_code(table, TARGET, MIDDLE)
    slopes = [slope for _, slope in measure_vco.local_gains(table, centre)]
    every = [slope for code in CODES for _, slope in measure_vco.local_gains(table, code)]
    figures = {
        "fmin_ghz": fmin / 1e9,
        "fmax_ghz": fmax / 1e9,
        "overlap_pct": measure_vco.least_overlap(table, low, high, MIDDLE),
        "kvco_mhz_per_v": middle_gain(table, centre) / 1e6,
        "kvco_min_mhz_per_v": min(slopes) / 1e6,
        "kvco_max_mhz_per_v": max(slopes) / 1e6,
        "kvco_code": centre,
        "kvco_all_min_mhz_per_v": min(every) / 1e6,
        "kvco_all_max_mhz_per_v": max(every) / 1e6,
        "swing_v": swings[(centre, MIDDLE)],
        "swing_min_v": min(swings.values()),
        "current_ma": currents[(centre, MIDDLE)] * 1e3,
        "trap_correction_pct": 100 * (table[(centre, MIDDLE)] / measure_vco.trap_simulated_frequency(
            table[(centre, MIDDLE)], steps[centre]) - 1),
        "cpu_s": total_cpu,
    }
    ngspice.print_figures(figures)


def read_tuning(path):
    table = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                table[(int(row["code"]), float(row["vtune"]))] = float(row["f_ghz"]) * 1e9
    except (OSError, KeyError, TypeError, ValueError) as problem:
        raise MeasureError(f"{path}: not a tuning table ({problem})") from None
    if not table:
        raise MeasureError(f"{path}: no tuning rows")
    return table


# the band search compares adjacent codes by sums counted over 384 cycles of clk_ref100 with a phase
# error below one count, so offsets from the target whose sum lies within 1/192 may go either way
KEEP_RESOLUTION = 1 / 192
HELD_RANGE = (0.25, 0.95)
REFERENCE_TARGETS = tuple(5.85e9 + 5e6 * step for step in range(61))


def frequency_at(table, code, vtune):
    points = sorted((v, f) for (c, v), f in table.items() if c == code)
    if len(points) < 2 or not points[0][0] <= vtune <= points[-1][0]:
        raise MeasureError(f"code {code} is not measured on both sides of {vtune} V")
    volts, frequencies = zip(*points)
    return float(np.interp(vtune, volts, frequencies))


def kept_codes(table, preset, target=TARGET, resolution=KEEP_RESOLUTION):
    """Codes that the band search can keep for target with vtune preset: the code nearest the target,
    and a neighbour whose offset sums with the nearest one's to less than resolution."""
    codes = sorted({code for code, _ in table})
    offsets = {code: frequency_at(table, code, preset) / target - 1 for code in codes}
    nearest = min(codes, key=lambda code: abs(offsets[code]))
    kept = [nearest]
    for other in (nearest - 1, nearest + 1):
        if other in offsets and abs(offsets[nearest] + offsets[other]) < resolution:
            kept.append(other)
    return sorted(kept)


def targets_out(first, second, preset, targets=REFERENCE_TARGETS, resolution=KEEP_RESOLUTION):
    """Targets for which a code that the band search can keep at the first temperature
    needs vtune outside HELD_RANGE, or outside the measured range, at either end."""
    out = 0
    for target in targets:
        for code in kept_codes(first, preset, target, resolution):
            ends = [measure_vco.vtune_for(table, code, target) for table in (first, second)]
            if any(end is None or not HELD_RANGE[0] <= end <= HELD_RANGE[1] for end in ends):
                out += 1
                break
    return out


def held_vtunes(first, second, preset=None, resolution=KEEP_RESOLUTION):
    """(code, vtune at the first temperature, vtune at the second) that holds TARGET, for every
    code that reaches TARGET inside the window at the first temperature, or with preset for the
    codes that the band search keeps at the first temperature with vtune held at preset."""
    low, high = WINDOW
    codes = sorted({code for code, _ in first}) if preset is None else kept_codes(first, preset, resolution=resolution)
    moved = []
    for code in codes:
        start = measure_vco.vtune_for(first, code, TARGET)
        if start is None and preset is not None:
            raise MeasureError(f"kept code {code} does not reach the target at the first temperature")
        if start is None or (preset is None and not low <= start <= high):
            continue
        moved.append((code, start, measure_vco.vtune_for(second, code, TARGET)))
    if not moved:
        raise MeasureError("no code reaches the target inside the window")
    return moved


def drift(first_path, second_path, preset=None, resolution=KEEP_RESOLUTION):
    first, second = read_tuning(first_path), read_tuning(second_path)
    moved = held_vtunes(first, second, preset, resolution)
    for code, start, end in moved:
        where = "outside the measured range" if end is None else f"{end:.3f} V"
        print(f"# code {code:2d}: {start:.3f} V, then {where}", file=sys.stderr)
    if any(end is None for _, _, end in moved):
        raise MeasureError("a held code leaves the measured vtune range")
    levels = [vtune for _, start, end in moved for vtune in (start, end)]
    figures = {"drift_vtune_min_v": min(levels), "drift_vtune_max_v": max(levels), "drift_codes": len(moved)}
    if preset is not None:
        figures["drift_targets"] = len(REFERENCE_TARGETS)
        figures["drift_targets_out"] = targets_out(first, second, preset, resolution=resolution)
    ngspice.print_figures(figures)


if __name__ == "__main__":
    if sys.argv[1:2] == ["drift"] and len(sys.argv) in (4, 5, 6):
        # drift FIRST SECOND [PRESET [RESOLUTION_PCT]]
        try:
            preset = float(sys.argv[4]) if len(sys.argv) > 4 else None
            resolution = float(sys.argv[5]) / 100 if len(sys.argv) > 5 else KEEP_RESOLUTION
            if not 0 <= resolution < 0.1:
                raise MeasureError(f"resolution {sys.argv[5]}% is not a share of a band step")
            drift(sys.argv[2], sys.argv[3], preset, resolution)
        except (MeasureError, ValueError) as problem:
            print(f"vco drift: {problem}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    sys.exit(ngspice.main("vco", run, (MeasureError, measure.MeasureError)))
