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
# at adf56e5. From code 15 to code 0 it spans 367 to 607 ohm at slow.
TANK_OHMS = {"typical": 483.0, "slow": 442.0, "fast": 522.0}

# The corner's least VCO swing, half the peak-to-peak of outp - outn with the
# VCO driving the divider: swing_vco_min_v of bench ilfd on the extracted
# divider, development runs of 8bd6481, over all 48 points.
LEAST_SWING = {"typical": 0.8663, "slow": 0.5326, "fast": 1.0535}
SWING_TOLERANCE = 0.03

# The bias block's currents in uA: into the divider's 58 uA diode (xsrcilfd),
# into the injection replica's drain (xsrcinj), into vinj (xpullinj) and out of
# the shifted node (xdropinj). The first is bench bias's nbias_ilfd_ua and the
# others are the whole-unit shares (1/5, 4/25 and 9/25) of its iref_cp_ua, a
# copy of the reference that feeds them (commit 8bd6481, schematic).
BIAS_CURRENTS = {"typical": (55.23, 5.076, 4.061, 9.137), "slow": (45.68, 4.238, 3.390, 7.628),
                 "fast": (66.71, 6.088, 4.870, 10.96)}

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

# drive calibration at every point, with no bench tank and the divider's tail
# off, near the corner's swing at the inputs
CALIBRATION_GAIN = 0.75
CALIBRATION_START = 10e-9
CALIBRATION_SETTLE = 2e-9
CALIBRATION_MEASURE = 1e-9
CALIBRATION_REACH = 0.02

# While the drive is off the bench coil is tuned alone to this frequency. The
# divider's tones meet nearly the same impedance at any tuning near 6 GHz.
SURVEY_TANK_FREQUENCY = 6e9

PAD = 0.5e-9

VECTORS = ["v(drivep)", "v(driven)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]


def constants(env):
    corner = env.get("SIGNOFF_CORNER", "")
    if not all(corner in table for table in (TANK_OHMS, LEAST_SWING, BIAS_CURRENTS, BUFFER_INPUT)):
        raise MeasureError(f"no drive constants for corner '{corner}'")
    return {"tank": TANK_OHMS[corner], "swing": LEAST_SWING[corner], "bias": BIAS_CURRENTS[corner],
            "buffer": BUFFER_INPUT[corner], "coil": ilfd.coil("analog/vco.spice")}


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
    frequency), continuous at every boundary, and the end time. Inner
    boundaries fall on the times that ilfd.pwl writes, because a corner a
    picosecond from a band step stopped a run on a time step too small."""
    time, phase, boundary = 0.0, 0.0, 0.0
    words = ["0 0"]
    for index, (length, frequency) in enumerate(segments):
        if not length > 0 or not frequency >= 0:
            raise MeasureError("a drive segment needs a positive length and a frequency of 0 or more")
        time += length
        last = index == len(segments) - 1
        following = time if last else float(f"{time:.6g}")
        phase += (following - boundary) * frequency
        boundary = following
        words.append(f"{boundary:.9e} {phase:.9f}" if last else f"{boundary:.6g} {phase:.9f}")
    return " ".join(words), time


def tone(time, signal, frequency, stop, cycles):
    """Complex amplitude of the component of signal at frequency over the
    whole cycles before stop, so that a cos(2 pi f t + p) gives a exp(j p)."""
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
    return 2 * np.trapezoid(v * np.exp(-2j * math.pi * frequency * t), t) / (stop - begin)


def input_admittance(gain, resistance):
    """Differential admittance at the inputs from the gain of a source behind
    resistance: inputs over open-circuit voltage, both as complex tones."""
    if not (np.isfinite(gain) and resistance > 0) or abs(1 - gain) < 1e-6 or abs(gain) < 1e-6:
        raise MeasureError(f"no input admittance from a gain of {gain:.4g}")
    return (1 - gain) / (resistance * gain)


def tank_setting(frequency, calibrated, inductance, resistance, target):
    """Capacitor a side that tunes a tank of inductance a side to frequency
    with the inputs' capacitance on it, and the open-circuit amplitude that
    then gives target at the inputs. calibrated is (frequency, differential
    input admittance) of the point, measured within CALIBRATION_REACH."""
    measured, admittance = calibrated
    if not (measured > 0 and np.isfinite(admittance)):
        raise MeasureError("the input admittance needs a positive frequency and a finite value")
    if abs(frequency / measured - 1) > CALIBRATION_REACH:
        raise MeasureError(f"a drive at {frequency / 1e9:.4f} GHz lies too far from its calibration at "
                           f"{measured / 1e9:.4f} GHz")
    conductance = admittance.real
    capacitance = admittance.imag / (2 * math.pi * measured)
    side = 1 / ((2 * math.pi * frequency) ** 2 * inductance) - 2 * capacitance
    if not side > 0 or conductance < 0:
        raise MeasureError(f"no tank setting at {frequency / 1e9:.4f} GHz: input {conductance * 1e3:.3f} mS "
                           f"and {capacitance * 1e15:.1f} fF")
    return side, target * (1 + resistance * conductance)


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


def deck(env, name, segments, enable, fixed, tank=True):
    """Divider driven through segments of (length, code, vtune, frequency,
    amplitude, tank capacitor a side). The band code, vtune, amplitude and
    tank step over EDGE at each boundary, and the drive's phase stays
    continuous. The last segment runs on by PAD, since the .tran line
    rounds the stop time."""
    segments = list(segments) + [(PAD, *segments[-1][1:])]
    vdd = float(env["SIGNOFF_VDD"])
    diode, replica, pull, drop = fixed["bias"]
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
        "* tail bias, the bias block's 58 uA diode fed as xsrcilfd feeds it",
        f"itail vdd nbias {diode:.5g}u",
        "xtaildiode nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u ; as xdioilfd",
        "",
        "* injection gate bias, the bias block's replica finger, follower and level",
        "* shift fed as xsrcinj, xpullinj and xdropinj feed them",
        f"ireplica vdd lift {replica:.5g}u",
        f"ipull vdd vinj {pull:.5g}u",
        f"idrop shift 0 {drop:.5g}u",
        "xreplica lift vinj 0 0 sg13_lv_nmos w=2u l=0.13u ; as xreplica, one injection finger",
        "xfollow vdd lift shift 0 sg13_lv_nmos w=8u l=0.13u ng=4 ; as xfollow",
        "xshift vinj shift 0 rppd w=0.5u l=48u ; as xshiftinj",
        "xcaplift lift 0 cap_cmim w=14u l=14u ; as xcaplift",
        "",
        "* VCO at its tank's resonance, a sine behind the tank's resistance",
        f"bdrivep drivep 0 v = {vdd} + 0.5 * v(amplitude) * sin(6.283185307179586 * v(phase))",
        f"bdriven driven 0 v = {vdd} - 0.5 * v(amplitude) * sin(6.283185307179586 * v(phase))",
        f"rdrivep drivep inp {fixed['tank'] / 2:.6g}",
        f"rdriven driven inn {fixed['tank'] / 2:.6g}",
    ]
    if tank:
        source, _ = ilfd.pwl(segments, lambda s: s[5] * 1e15)
        lines += [
            "",
            "* VCO tank's coil and capacitance",
            "* The capacitor tunes the coil to each drive with the inputs on it, so that the",
            "* drive sees the tank's resistance alone, while the divider's own tones at the",
            "* inputs meet the coil's low impedance, as in the VCO. Behind a resistance alone",
            "* the divider ran 3.6% slower (typical, code 8, 0.6 V).",
            f"vtank tank 0 pwl({source})",
            f"ltankp inp vdd {fixed['coil']:.6g}",
            f"ltankn inn vdd {fixed['coil']:.6g}",
            "ctankp inp vdd c='1e-15 * v(tank)'",
            "ctankn inn vdd c='1e-15 * v(tank)'",
        ]
    lines += [
        "",
        "xdivider vdd 0 inp inn outp outn vtune band0 band1 band2 band3 nbias vinj en ilfd",
        "",
        "* buffer input",
        f"cbufferp outp 0 {fixed['buffer']:.4e}",
        f"cbuffern outn 0 {fixed['buffer']:.4e}",
        "ikick outp outn pwl(0 0 0.1n 0 0.15n 4m 0.2n 0)",
    ]
    text = "\n".join([f"drawn divider bench, {name}"] + lines + ilfd.transient(STEP, stop, VECTORS, name)) + "\n"
    vectors, cpu = ilfd.simulate(env, name, text, VECTORS)
    return increasing(vectors), cpu


def increasing(vectors):
    """Vectors without the samples that repeat the time before them, which
    ngspice writes now and then at a breakpoint. Time running back fails."""
    time = np.asarray(vectors["time"], dtype=float)
    steps = np.diff(time)
    if time.size < 2 or np.any(steps < 0):
        raise MeasureError("time runs back or the record is empty")
    keep = np.concatenate([steps > 0, [True]])
    return {name: np.asarray(values)[keep] for name, values in vectors.items()}


def survey(env, fixed):
    """Free-running frequency and swing of the divider at every point, its
    inputs on the bench tank with no drive."""
    capacitor = 1 / ((2 * math.pi * SURVEY_TANK_FREQUENCY) ** 2 * fixed["coil"])
    path = points()
    segments = [(SURVEY_START + SURVEY_SETTLE + SURVEY_MEASURE, *path[0], 0.0, 0.0, capacitor)]
    segments += [(SURVEY_SETTLE + SURVEY_MEASURE, *p, 0.0, 0.0, capacitor) for p in path[1:]]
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


def calibrate(env, fixed, free):
    """Differential input admittance at every point at three times its
    free-running frequency, with no bench tank and the divider's tail off, so
    that its tank stays quiet. The band code stays, because the divider's
    tank reaches the inputs through the injection pair: at typical the input
    conductance was 0.316 mS at code 0 and 0.250 mS at code 15."""
    amplitude = fixed["swing"] / CALIBRATION_GAIN
    path = points()
    segments = [(CALIBRATION_SETTLE + CALIBRATION_MEASURE, *p, 3 * free[p]["f"], amplitude, 0.0) for p in path]
    segments[0] = (CALIBRATION_START + segments[0][0], *segments[0][1:])
    vectors, cpu = deck(env, "calibration", segments, False, fixed, tank=False)
    time = vectors["time"]
    inputs = vectors["v(inp)"] - vectors["v(inn)"]
    drive = vectors["v(drivep)"] - vectors["v(driven)"]
    found = {}
    for point, segment, end in zip(path, segments, ilfd.segment_ends(segments)):
        frequency = segment[3]
        cycles = math.floor(CALIBRATION_MEASURE * frequency)
        gain = tone(time, inputs, frequency, end, cycles) / tone(time, drive, frequency, end, cycles)
        found[point] = (frequency, input_admittance(gain, fixed["tank"]))
    return found, cpu


def hold_run(env, name, wanted, entries, free, calibrated, fixed):
    """Holds of wanted (code, vtune, detuning) in one transient, each entered
    after its entry time and held for the rule's window."""
    window = ilfd.rule_window(min(3 * p["f"] * (1 + min(DETUNINGS)) for p in free.values()))
    segments = []
    for key, entry in zip(wanted, entries):
        frequency = 3 * free[key[:2]]["f"] * (1 + key[2])
        capacitor, amplitude = tank_setting(frequency, calibrated[key[:2]], fixed["coil"], fixed["tank"],
                                            fixed["swing"])
        segments.append((entry + window, *key[:2], frequency, amplitude, capacitor))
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
            "capacitor": segment[5],
            "swing": abs(tone(time, inputs, segment[3], end, cycles)),
            "swing_peak": lock.peak_swing(inputs[tail]),
            "swing_divider": lock.peak_swing(outputs[tail]),
            "retested": name.startswith("retest"),
        }
    return found, cpu


def hold_test(env, free, calibrated, fixed):
    """Every drive in one transient, each after HOLD_SETTLE, and the first of
    each sweep after HOLD_START. A drive that does not hold runs again in a
    second transient, each entered with HOLD_START, so that a slow settling
    near an edge is not called a slip."""
    wanted = drives()
    entries = [ilfd.HOLD_START if index in (0, len(wanted) // 2) else ilfd.HOLD_SETTLE
               for index in range(len(wanted))]
    results, total = hold_run(env, "hold", wanted, entries, free, calibrated, fixed)
    again = [w for w in wanted if not results[w]["held"]]
    if again:
        try:
            found, cpu = hold_run(env, "retest", again, [ilfd.HOLD_START] * len(again), free, calibrated, fixed)
        except ngspice.BenchError:
            # A long retest stopped once on a time step too small at a jump of
            # codes, so each drive then runs again in a transient of its own.
            print("# retest stopped, each drive runs again alone", file=sys.stderr, flush=True)
            found, cpu = {}, 0.0
            for index, drive in enumerate(again):
                alone, seconds = hold_run(env, f"retest{index}", [drive], [ilfd.HOLD_START], free, calibrated, fixed)
                found.update(alone)
                cpu += seconds
        results.update(found)
        total += cpu
    return results, total


def write_table(path, free, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune", "detuning_pct", "f_free_ghz", "f_drive_ghz", "amplitude_v", "tank_ff",
                         "held", "retested", "phase_cycles", "movement_cycles", "swing_v", "swing_peak_v",
                         "swing_divider_v", "swing_free_v"])
        for (code, vtune, detuning), r in results.items():
            writer.writerow([code, f"{vtune:.2f}", f"{100 * detuning:+.2f}", f"{free[(code, vtune)]['f'] / 1e9:.5f}",
                             f"{r['f_drive'] / 1e9:.5f}", f"{r['amplitude']:.4f}", f"{r['capacitor'] * 1e15:.1f}",
                             int(r["held"]), int(r["retested"]), f"{r['phase']:.5f}", f"{r['movement']:.5f}",
                             f"{r['swing']:.4f}", f"{r['swing_peak']:.4f}", f"{r['swing_divider']:.4f}",
                             f"{free[(code, vtune)]['swing']:.4f}"])


def report(calibrated, results):
    for (code, vtune), (frequency, admittance) in calibrated.items():
        print(f"# input at code {code:2d} {vtune:.2f} V, {frequency / 1e9:.4f} GHz: {admittance.real * 1e3:.4f} mS, "
              f"{admittance.imag / (2 * math.pi * frequency) * 1e15:.2f} fF differential", file=sys.stderr)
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
    free, total = survey(env, fixed)
    calibrated, cpu = calibrate(env, fixed, free)
    total += cpu
    results, cpu = hold_test(env, free, calibrated, fixed)
    total += cpu
    report(calibrated, results)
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
