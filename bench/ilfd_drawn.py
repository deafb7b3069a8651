import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

import ilfd
import measure
import measure_ilfd as lock
from measure_vco import MeasureError
import ngspice

ROOT = Path(os.getcwd())
PARENTS = ["analog/coil.spice", "analog/ilfd.spice"]

# The VCO tank's differential resistance at its resonance, code 8 and 0.6 V:
# AC of analog/vco.spice with vco_core disabled (en and nbias at 0), schematic
# at adf56e5. Over codes 0 to 15 it spans 367 to 607 ohm at slow.
TANK_OHMS = {"typical": 483.0, "slow": 442.0, "fast": 522.0}

# The corner's least VCO swing, half the peak-to-peak of outp - outn with the
# VCO driving the divider: bench ilfd hold at adf56e5 on the extracted divider
# as drawn then, least over codes 0, 8 and 15 at 0.35, 0.6 and 0.85 V. That
# divider held every point at typical and slow and none at fast, where the
# swing is the VCO's beside the divider running free.
LEAST_SWING = {"typical": 0.8303, "slow": 0.5087, "fast": 1.0158}
SWING_TOLERANCE = 0.02

# The buffer's input a side, AC at 2 GHz on the schematic c2c. Its wire is not
# loaded, as in bench ilfd, whose buffer sits on the tank.
BUFFER_INPUT = {"typical": 7.9e-15, "slow": 6.0e-15, "fast": 11.7e-15}

CODES = list(range(16))
MIDDLE = 0.6
ENDS = (0.35, 0.85)
END_CODES = (0, 8, 15)
DETUNINGS = (0.005, -0.005)

# the survey and calibration run at 50 steps a cycle of a drive faster than
# any corner's, and the holds at the same step, so that each drive's detuning
# from the surveyed frequency is exact in the simulation
STEP = ilfd.FIRST_STEP

# survey
SURVEY_START = 4e-9
SURVEY_SETTLE = 1.5e-9
SURVEY_MEASURE = 2.5e-9

# drive calibration
CALIBRATION_FREQUENCIES = np.linspace(4.8e9, 7.2e9, 13)
CALIBRATION_GAIN = 0.75
CALIBRATION_START = 6e-9
CALIBRATION_SETTLE = 2e-9
CALIBRATION_MEASURE = 1e-9
CALIBRATION_CODE = 8

PAD = 0.5e-9

VECTORS = ["v(drivep)", "v(driven)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]


def constants(env):
    corner = env.get("SIGNOFF_CORNER", "")
    if corner not in TANK_OHMS or corner not in LEAST_SWING or corner not in BUFFER_INPUT:
        raise MeasureError(f"no drive constants for corner '{corner}'")
    if LEAST_SWING[corner] <= 0:
        raise MeasureError(f"no least VCO swing for corner '{corner}'")
    return {"tank": TANK_OHMS[corner], "swing": LEAST_SWING[corner], "buffer": BUFFER_INPUT[corner]}


def points():
    """(code, vtune) of every point, in an order whose every step moves the
    divider's tank by about a band or less: a step to the next code at a
    higher control voltage nearly keeps its frequency."""
    path = [(0, ENDS[1]), (0, MIDDLE), (0, ENDS[0])]
    for code in CODES[1:]:
        if code in END_CODES:
            path += [(code, ENDS[1]), (code, MIDDLE), (code, ENDS[0])]
        else:
            path.append((code, MIDDLE))
    return path


def drives():
    """(code, vtune, detuning) of every hold in two sweeps, one a drive, the
    second back along the first, so that each step keeps the detuning and
    moves the drive and the tank together, as a code step of the VCO does."""
    first, second = DETUNINGS
    return [(*p, first) for p in points()] + [(*p, second) for p in reversed(points())]


def phase_pwl(segments):
    """PWL text of the drive's phase in cycles over segments of (length,
    frequency), continuous at every boundary, and the end time."""
    time, phase = 0.0, 0.0
    words = ["0 0"]
    for length, frequency in segments:
        if not length > 0 or not frequency >= 0:
            raise MeasureError("a drive segment needs a positive length and a frequency of 0 or more")
        time += length
        phase += length * frequency
        words.append(f"{time:.9e} {phase:.9f}")
    return " ".join(words), time


def tone_amplitude(time, signal, frequency, stop, cycles):
    """Amplitude of the component of signal at frequency over the whole
    cycles before stop, by projection on a sine and a cosine."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal 1-d arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    if not frequency > 0 or cycles < 1:
        raise MeasureError("a tone needs a positive frequency and a cycle or more")
    begin = stop - cycles / frequency
    if begin < time[0] or stop > time[-1]:
        raise MeasureError(f"{cycles} cycles before {stop:.4g} s lie outside the record")
    inside = (time > begin) & (time < stop)
    t = np.concatenate([[begin], time[inside], [stop]])
    v = np.interp(t, time, signal)
    angle = 2 * math.pi * frequency * t
    cosine = np.trapezoid(v * np.cos(angle), t)
    sine = np.trapezoid(v * np.sin(angle), t)
    return 2 * math.hypot(cosine, sine) / (stop - begin)


def drive_amplitude(frequency, gains, target):
    """Open-circuit amplitude that gives target at the inputs at frequency,
    from gains, a list of (frequency, input amplitude over open-circuit
    amplitude), interpolated linearly."""
    gains = sorted(gains)
    frequencies = np.array([f for f, _ in gains])
    values = np.array([g for _, g in gains])
    if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0) or not np.all(values > 0):
        raise MeasureError("drive gains need two or more frequencies with positive gains")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"a drive at {frequency / 1e9:.4f} GHz lies outside the calibrated "
                           f"{frequencies[0] / 1e9:.2f} to {frequencies[-1] / 1e9:.2f} GHz")
    return target / float(np.interp(frequency, frequencies, values))


def swing_misses(swings, target, tolerance):
    """Holds whose swing lies further than tolerance, a share, from target."""
    if not target > 0 or not tolerance > 0:
        raise MeasureError("the swing check needs a positive target and tolerance")
    if not swings:
        raise MeasureError("no swings to check")
    return {key: swing for key, swing in swings.items()
            if not math.isfinite(swing) or abs(swing / target - 1) > tolerance}


def summary(results):
    """Figures of the holds, keyed by (code, vtune, detuning): locked_bands
    counts the codes held at every control voltage and drive they ran at."""
    if not results:
        raise MeasureError("no holds")
    codes, pairs = {}, {}
    for (code, vtune, _), result in results.items():
        codes[code] = codes.get(code, True) and bool(result["held"])
        pairs[(code, vtune)] = pairs.get((code, vtune), True) and bool(result["held"])
    swings = [r["swing"] for r in results.values()]
    return {
        "locked_bands": sum(codes.values()),
        "held_points": sum(pairs.values()),
        "held_drives": sum(bool(r["held"]) for r in results.values()),
        "swing_min_v": min(swings),
        "swing_max_v": max(swings),
    }


def deck(env, name, segments, enable, fixed):
    """Divider driven through segments of (length, code, vtune, frequency,
    amplitude). The band code, vtune and amplitude step over EDGE at each
    boundary, and the drive's phase stays continuous. The last segment runs
    on by PAD, since the .tran line rounds the stop time."""
    segments = list(segments) + [(PAD, *segments[-1][1:])]
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"']
    lines += [f'.include "{ROOT / part}"' for part in PARENTS]
    lines += ["", f"vsupply vdd 0 {vdd}", f"venable en 0 {vdd if enable else 0}"]
    for bit in range(4):
        source, _ = ilfd.pwl(segments, lambda s, bit=bit: vdd if s[1] >> bit & 1 else 0.0)
        lines.append(f"vband{bit} band{bit} 0 pwl({source})")
    source, _ = ilfd.pwl(segments, lambda s: s[2])
    lines.append(f"vtune vtune 0 pwl({source})")
    source, _ = ilfd.pwl(segments, lambda s: s[4])
    lines.append(f"vamplitude amplitude 0 pwl({source})")
    source, stop = phase_pwl([(s[0], s[3]) for s in segments])
    lines.append(f"vphase phase 0 pwl({source})")
    lines += [
        "",
        "* tail bias",
        "* The bias block's 50 uA oscillator diode (xdioilfd), fed with the 50 uA of its",
        "* vdd/R branch (xsrcilfd).",
        "itail vdd nbias 50u",
        "xtaildiode nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u ; as xdioilfd",
        "",
        "* injection gate bias",
        "* The bias block's replica finger, follower and level shift, fed with what its",
        "* mirrors of the 50 uA diode give them: 25 uA into the replica's drain (xsrcinj),",
        "* 10 uA into vinj (xpullinj) and 15 uA out of the shifted node (xdropinj).",
        "ireplica vdd lift 25u",
        "ipull vdd vinj 10u",
        "idrop shift 0 15u",
        "xreplica lift vinj 0 0 sg13_lv_nmos w=2u l=0.13u ; as xreplica, one injection finger",
        "xfollow vdd lift shift 0 sg13_lv_nmos w=8u l=0.13u ng=4 ; as xfollow",
        "xshift vinj shift 0 rppd w=0.5u l=38.5u ; as xshiftinj",
        "xcaplift lift 0 cap_cmim w=14u l=14u ; as xcaplift",
        "",
        "* VCO at its tank's resonance, a sine behind the tank's resistance",
        f"bdrivep drivep 0 v = {vdd} + 0.5 * v(amplitude) * sin(6.283185307179586 * v(phase))",
        f"bdriven driven 0 v = {vdd} - 0.5 * v(amplitude) * sin(6.283185307179586 * v(phase))",
        f"rdrivep drivep inp {fixed['tank'] / 2:.6g}",
        f"rdriven driven inn {fixed['tank'] / 2:.6g}",
        "",
        "xdivider vdd 0 inp inn outp outn vtune band0 band1 band2 band3 nbias vinj en ilfd",
        "",
        "* buffer input",
        f"cbufferp outp 0 {fixed['buffer']:.4e}",
        f"cbuffern outn 0 {fixed['buffer']:.4e}",
        "ikick outp outn pwl(0 0 0.1n 0 0.15n 4m 0.2n 0)",
    ]
    text = "\n".join([f"drawn divider bench, {name}"] + lines + ilfd.transient(STEP, stop, VECTORS, name)) + "\n"
    return ilfd.simulate(env, name, text, VECTORS)


def calibrate(env, fixed):
    """Input amplitude over open-circuit amplitude at each calibration
    frequency, with the divider's tail off so that its tank stays quiet."""
    amplitude = fixed["swing"] / CALIBRATION_GAIN
    segments = [(CALIBRATION_SETTLE + CALIBRATION_MEASURE, CALIBRATION_CODE, MIDDLE, f, amplitude)
                for f in CALIBRATION_FREQUENCIES]
    segments[0] = (CALIBRATION_START + segments[0][0], *segments[0][1:])
    vectors, cpu = deck(env, "calibration", segments, False, fixed)
    difference = vectors["v(inp)"] - vectors["v(inn)"]
    gains = []
    for segment, end in zip(segments, ilfd.segment_ends(segments)):
        cycles = math.floor(CALIBRATION_MEASURE * segment[3])
        gains.append((segment[3], tone_amplitude(vectors["time"], difference, segment[3], end, cycles) / amplitude))
    return gains, cpu


def survey(env, fixed):
    """Free-running frequency and swing of the divider at every point, its
    inputs at the drive's resistance with no drive."""
    path = points()
    segments = [(SURVEY_START + SURVEY_SETTLE + SURVEY_MEASURE, *path[0], 0.0, 0.0)]
    segments += [(SURVEY_SETTLE + SURVEY_MEASURE, *p, 0.0, 0.0) for p in path[1:]]
    vectors, cpu = deck(env, "survey", segments, True, fixed)
    edges = ilfd.differential_edges(vectors, "v(outp)", "v(outn)", "survey")
    time = vectors["time"]
    found = {}
    for segment, end in zip(segments, ilfd.segment_ends(segments)):
        inside = edges[(edges >= end - SURVEY_MEASURE) & (edges <= end)]
        if inside.size < 3:
            raise MeasureError(f"survey: code {segment[1]} at {segment[2]} V does not oscillate")
        tail = (time >= end - SURVEY_MEASURE) & (time <= end)
        found[segment[1:3]] = {
            "f": lock.frequency(inside),
            "swing": lock.peak_swing(vectors["v(outp)"][tail] - vectors["v(outn)"][tail]),
        }
    return found, cpu


def hold_run(env, name, wanted, entries, free, gains, fixed):
    """Holds of wanted (code, vtune, detuning) in one transient, each entered
    after its entry time and held for the rule's window."""
    frequencies = [3 * free[w[:2]]["f"] * (1 + w[2]) for w in wanted]
    window = ilfd.rule_window(min(3 * p["f"] * (1 + min(DETUNINGS)) for p in free.values()))
    segments = [(entry + window, *w[:2], f, drive_amplitude(f, gains, fixed["swing"]))
                for w, entry, f in zip(wanted, entries, frequencies)]
    vectors, cpu = deck(env, name, segments, True, fixed)
    time = vectors["time"]
    drive = lock.rising_crossings(time, vectors["v(drivep)"] - vectors["v(driven)"], ilfd.HYSTERESIS)
    divider = ilfd.differential_edges(vectors, "v(outp)", "v(outn)", name)
    ilfd.write_trace(Path(env["SIGNOFF_DIR"]) / f"{name}_trace.csv", {"vco": drive, "divider": divider})
    inputs = vectors["v(inp)"] - vectors["v(inn)"]
    outputs = vectors["v(outp)"] - vectors["v(outn)"]
    found = {}
    for key, segment, end in zip(wanted, segments, ilfd.segment_ends(segments)):
        held, phase, movement = lock.hold(drive, divider, end, lock.HOLD_CYCLES, lock.HOLD_DRIFT)
        cycles = 3 * lock.HOLD_CYCLES
        tail = (time >= end - cycles / segment[3]) & (time <= end)
        found[key] = {
            "held": held,
            "phase": phase,
            "movement": movement,
            "f_drive": segment[3],
            "amplitude": segment[4],
            "swing": tone_amplitude(time, inputs, segment[3], end, cycles),
            "swing_peak": lock.peak_swing(inputs[tail]),
            "swing_divider": lock.peak_swing(outputs[tail]),
            "retested": name == "retest",
        }
    return found, cpu


def hold_test(env, free, gains, fixed):
    """Every drive in one transient, each after HOLD_SETTLE, and the first of
    each sweep after HOLD_START. A drive that does not hold runs again in a
    second transient, each entered with HOLD_START, so that a slow settling
    near an edge is not called a slip."""
    wanted = drives()
    entries = [ilfd.HOLD_START if index in (0, len(wanted) // 2) else ilfd.HOLD_SETTLE
               for index in range(len(wanted))]
    results, total = hold_run(env, "hold", wanted, entries, free, gains, fixed)
    again = [w for w in wanted if not results[w]["held"]]
    if again:
        found, cpu = hold_run(env, "retest", again, [ilfd.HOLD_START] * len(again), free, gains, fixed)
        results.update(found)
        total += cpu
    return results, total


def write_table(path, free, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune", "detuning_pct", "f_free_ghz", "f_drive_ghz", "amplitude_v", "held",
                         "retested", "phase_cycles", "movement_cycles", "swing_v", "swing_peak_v",
                         "swing_divider_v", "swing_free_v"])
        for (code, vtune, detuning), r in results.items():
            writer.writerow([code, f"{vtune:.2f}", f"{100 * detuning:+.2f}", f"{free[(code, vtune)]['f'] / 1e9:.5f}",
                             f"{r['f_drive'] / 1e9:.5f}", f"{r['amplitude']:.4f}", int(r["held"]), int(r["retested"]),
                             f"{r['phase']:.5f}", f"{r['movement']:.5f}", f"{r['swing']:.4f}", f"{r['swing_peak']:.4f}",
                             f"{r['swing_divider']:.4f}", f"{free[(code, vtune)]['swing']:.4f}"])


def report(results):
    for (code, vtune, detuning), r in results.items():
        print(f"# code {code:2d} {vtune:.2f} V, drive {100 * detuning:+.1f} %: {'held' if r['held'] else 'not held'}"
              f"{' on the retest' if r['retested'] else ''}, phase {r['phase']:.4f}, movement {r['movement']:.4f}, "
              f"swing {r['swing']:.4f} V (peak {r['swing_peak']:.4f}), divider {r['swing_divider']:.3f} V",
              file=sys.stderr, flush=True)


def run(env):
    if sys.argv[1:]:
        raise MeasureError(f"the drawn divider's bench takes no arguments, not {' '.join(sys.argv[1:])}")
    env = dict(env, SIGNOFF_CORNER=os.environ.get("SIGNOFF_CORNER", ""))
    fixed = constants(env)
    gains, total = calibrate(env, fixed)
    free, cpu = survey(env, fixed)
    total += cpu
    results, cpu = hold_test(env, free, gains, fixed)
    total += cpu
    report(results)
    write_table(Path(env["SIGNOFF_DIR"]) / "ilfd_drawn.csv", free, results)
    misses = swing_misses({key: r["swing"] for key, r in results.items()}, fixed["swing"], SWING_TOLERANCE)
    if misses:
        listed = ", ".join(f"code {c} {v:.2f} V {100 * d:+.1f} %: {s:.4f} V" for (c, v, d), s in misses.items())
        raise MeasureError(f"swing at the inputs off {fixed['swing']:.4f} V by more than "
                           f"{100 * SWING_TOLERANCE:.0f} %: {listed}")
    figures = summary(results)
    figures.update({
        "swing_set_v": fixed["swing"],
        "f_free_min_ghz": min(p["f"] for p in free.values()) / 1e9,
        "f_free_max_ghz": max(p["f"] for p in free.values()) / 1e9,
        "cpu_s": total,
    })
    ngspice.print_figures(figures)


if __name__ == "__main__":
    sys.exit(ngspice.main("ilfd", run, (MeasureError, measure.MeasureError)))
