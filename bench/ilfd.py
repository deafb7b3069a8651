import csv
import json
import math
import os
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

CODES = range(16)
VOLTAGES = tuple(float(v) for v in os.environ.get("ILFD_VOLTAGES", "0.35 0.6 0.85").split())
REFERENCE = (8, 0.6)

# Each code runs at 50 steps a cycle of the fastest VCO cycle of the code
# before it. The free-running divider runs at three times that step, and its
# frequencies are carried over to the locked run's step.
FIRST_STEP = 1 / (6.9e9 * 50)
CYCLE_STEPS = 50
HYSTERESIS = 0.02

# The detuning is chosen to move the injection phase by about a twelfth of a
# VCO cycle, enough to see the curvature of the lock characteristic.
FIRST_OFFSET = 0.06
EXCURSION = 0.08
OFFSETS = (0.03, 0.3)

START = 3e-9
FREE_SETTLE = 3e-9
FREE_MEASURE = 2e-9
SKIP = 1e-9
USABLE_SIGMA = 0.03
SIGMA_FLOOR = 1e-6
FIRST_SLOPE = 0.01
SHORTEST = 5e-9
LONGEST = 12e-9
WATCH = 0.5e-6
WATCH_START = 20e-9

CHECK_VTUNE = 0.6
CHECK_REACH = 0.6
CHECK_ROUNDS = 3
CHECK_BRACKET = 0.004
TRIAL = 60e-9
CHECK_WATCH = 30e-9
CHECK_DRIFT = 0.01
CHECK_LOW_ROUNDS = 4


def sequence(offsets):
    """(VCO vtune, divider vtune) of each settling window of a locked run.

    The offsets run in a snake so that the VCO's vtune steps with the
    divider's offset unchanged."""
    steps = []
    for index, vtune in enumerate(VOLTAGES):
        order = (-offsets[vtune], 0.0, offsets[vtune])
        for offset in (order if index % 2 == 0 else order[::-1]):
            steps.append((vtune, round(vtune + offset, 4)))
    return steps


def staircase(levels, first, hold):
    """PWL text holding each level, the first for first seconds and the rest for hold."""
    points = [(0.0, levels[0])]
    time = first
    for level in levels[1:]:
        points += [(time, points[-1][1]), (time + 10e-12, level)]
        time += hold
    return " ".join(f"{t:.5g} {v:.4g}" for t, v in points), time


def common_lines(env, code):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"']
    lines += [f'.include "{ROOT / part}"' for part in PARENTS]
    lines += [
        "",
        f"vsupply vdd 0 {vdd}",
        f"venable en 0 {vdd}",
        *[f"vband{bit} band{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4)],
        "xbias vdd 0 en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias",
        "xpumpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u",
        "",
        "* buffer load, with a wire estimate to the corrector and divide-by-2",
        "xload vdd 0 ilfd_p ilfd_n load_out load_outb en c2c",
        "cload_out load_out 0 20f",
        "cload_outb load_outb 0 20f",
    ]
    return lines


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


def free_deck(env, name, code, levels, step):
    """Divider alone with its inputs at the VCO tank's DC level, its vtune
    stepping through levels."""
    source, stop = staircase(levels, START + FREE_MEASURE, FREE_SETTLE + FREE_MEASURE)
    lines = [f"ilfd bench, free-running divider at code {code}"] + common_lines(env, code)
    lines += [
        f"vtuned vtuned 0 pwl({source})",
        "xdivider vdd 0 vdd vdd ilfd_p ilfd_n vtuned band0 band1 band2 band3 nbias_ilfd vinj en ilfd",
        "ikick ilfd_p ilfd_n pwl(0 0 0.1n 0 0.15n 4m 0.2n 0)",
    ]
    return "\n".join(lines + transient(step, stop, ["v(ilfd_p)", "v(ilfd_n)"], name)) + "\n"


def locked_deck(env, name, code, steps, first, hold, step):
    """VCO driving the divider, each with its own vtune."""
    vco_source, stop = staircase([vco for vco, _ in steps], first, hold)
    divider_source, _ = staircase([divider for _, divider in steps], first, hold)
    lines = [f"ilfd bench, VCO and divide-by-3 at code {code}"] + common_lines(env, code)
    lines += [
        f"vtune vtune 0 pwl({vco_source})",
        f"vtuned vtuned 0 pwl({divider_source})",
        "xvco vdd 0 vco_p vco_n vtune band0 band1 band2 band3 nbias_vco en vco",
        "xdivider vdd 0 vco_p vco_n ilfd_p ilfd_n vtuned band0 band1 band2 band3 nbias_ilfd vinj en ilfd",
        "* wire estimate between the tanks",
        "cwire_vco_p vco_p 0 15f",
        "cwire_vco_n vco_n 0 15f",
        "ikick_vco vco_p vco_n pwl(0 0 0.1n 0 0.15n 4m 0.2n 0)",
        "ikick_divider ilfd_p ilfd_n pwl(0 0 0.1n 0 0.15n 4m 0.2n 0)",
    ]
    return "\n".join(lines + transient(step, stop, LOCKED_VECTORS, name)) + "\n"


LOCKED_VECTORS = ["v(vco_p)", "v(vco_n)", "v(ilfd_p)", "v(ilfd_n)", "v(load_out)"]


def simulate(env, name, text, names):
    folder = Path(env["SIGNOFF_DIR"])
    _, cpu = ngspice.run(folder, name, text)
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


def frequency_sigma(edges):
    """Uncertainty of the mean frequency of a run of edges, from the scatter of
    its periods, which only the end edges carry into the mean."""
    periods = np.diff(edges)
    if periods.size < 2:
        raise MeasureError("too few periods for a frequency uncertainty")
    return float(periods.size * np.std(periods) / (edges[-1] - edges[0]) ** 2)


def free_run(env, code, levels, step):
    """Free-running divider frequency and its uncertainty at each vtune level,
    as a run at step would give it.

    The divider alone needs 50 steps a cycle of 2 GHz only, so it runs at
    three times step and its frequencies are carried over to step by the
    trapezoidal rule's known slowing of a resonator."""
    name = f"free{code:02d}"
    free_step = 3 * step
    vectors, cpu = simulate(env, name, free_deck(env, name, code, levels, free_step), ["v(ilfd_p)", "v(ilfd_n)"])
    edges = differential_edges(vectors, "v(ilfd_p)", "v(ilfd_n)", name)
    found = {}
    end = START + FREE_MEASURE
    for level in levels:
        inside = edges[(edges >= end - FREE_MEASURE) & (edges <= end)]
        simulated = lock.frequency(inside)
        carried = measure_vco.trap_simulated_frequency(measure_vco.trap_true_frequency(simulated, free_step), step)
        found[level] = (carried, frequency_sigma(inside) * carried / simulated)
        end += FREE_SETTLE + FREE_MEASURE
    return found, cpu


def window_points(env, code, steps, first, hold, step):
    """Settled injection phase, VCO frequency and swings in each window of a locked run."""
    name = f"locked{code:02d}"
    vectors, cpu = simulate(env, name, locked_deck(env, name, code, steps, first, hold, step), LOCKED_VECTORS)
    time = vectors["time"]
    vco = differential_edges(vectors, "v(vco_p)", "v(vco_n)", name)
    divider = differential_edges(vectors, "v(ilfd_p)", "v(ilfd_n)", name)
    divider = divider[(divider > vco[0]) & (divider < vco[-1])]
    buffered = buffer_edges(vectors, float(env["SIGNOFF_VDD"]))
    points = []
    begin, end = START, first
    for vtune, divider_vtune in steps:
        fast = vco[(vco >= begin) & (vco <= end + 1e-9)]
        if fast.size < 10:
            raise MeasureError(f"{name}: the VCO stops between {begin:.3g} and {end:.3g} s")
        inside = divider[(divider >= max(begin + SKIP, fast[0])) & (divider <= min(end, fast[-1]))]
        output = buffered[(buffered >= max(begin + SKIP, fast[0])) & (buffered <= min(end, fast[-1]))]
        three = output.size >= 3 and bool(np.all(lock.cycles_per_period(fast, output) == 3))
        if inside.size < 6:
            raise MeasureError(f"{name}: the divider stops between {begin:.3g} and {end:.3g} s")
        phase = lock.injection_phase(fast, inside)
        final, tau, sigma = lock.settled_value(inside, phase)
        tail = (time >= end - 1.5e-9) & (time <= end)
        late_vco = vco[(vco >= end - 2e-9) & (vco <= end)]
        points.append({
            "vtune": vtune,
            "divider_vtune": divider_vtune,
            "three": three,
            "phase": final % 1.0,
            "phase_sigma": sigma,
            "tau": tau,
            "span": float(np.ptp(phase)),
            "drift": float((phase[-1] - phase[0]) / (inside[-1] - inside[0])),
            "f_vco": lock.frequency(late_vco),
            "f_vco_sigma": frequency_sigma(late_vco),
            "swing_vco": lock.peak_swing(vectors["v(vco_p)"][tail] - vectors["v(vco_n)"][tail]),
            "swing_divider": lock.peak_swing(vectors["v(ilfd_p)"][tail] - vectors["v(ilfd_n)"][tail]),
        })
        begin, end = end, end + hold
    return points, cpu


def warp(f_vco, f_divider, step):
    """Ratio error of the circuit less that of its simulation at step."""
    simulated = f_divider / f_vco
    true = measure_vco.trap_true_frequency(f_divider, step) / measure_vco.trap_true_frequency(f_vco, step)
    return 3 * (true - simulated)


def shared_fit(points, order):
    """Lock fit over the usable windows of one code, with the control voltages
    it covers in the given order; no fit when too few windows are usable."""
    usable = [p for p in points if p["usable"]]
    voltages = [v for v in order if any(p["vtune"] == v for p in usable)]
    if len(usable) < len(voltages) + 2 or not voltages:
        return None, voltages
    groups = [voltages.index(p["vtune"]) for p in usable]
    errors = np.array([p["error"] for p in usable])
    phases = np.array([p["phase"] for p in usable])
    phases = phases[0] + (phases - phases[0] + 0.5) % 1.0 - 0.5
    slopes = np.full(len(usable), FIRST_SLOPE)
    for _ in range(2):
        sigmas = np.hypot([p["error_sigma"] for p in usable],
                          2 * math.pi * slopes * np.array([p["phase_sigma"] for p in usable]))
        fit = lock.lock_fit(errors, phases, groups, np.maximum(sigmas, SIGMA_FLOOR))
        angle = 2 * math.pi * phases
        slopes = np.abs(fit["sine"] * np.cos(angle) - fit["cosine"] * np.sin(angle))
    return fit, voltages


def voltage_margin(fit, group, true_error, error_sigma):
    value, sigma = lock.group_margin(fit, group, true_error, error_sigma, scatter=False)
    _, scatter = lock.group_margin(fit, group, true_error, error_sigma)
    return {"fit": fit, "centre": fit["centres"][group], "half": fit["half"], "margin": value, "sigma": sigma,
            "scatter": scatter}


def fit_code(points, free, step):
    """Lock fits at every control voltage of one code from its settled windows.

    The three control voltages share the half width and the centre phase of
    the lock characteristic and have their own centres. The fit runs on
    simulated ratio errors; the circuit's nominal error, from which the margin
    is taken, adds the integration error of the step."""
    for p in points:
        f_free, sigma = free[p["divider_vtune"]]
        p["error"] = 3 * f_free / p["f_vco"] - 1
        p["error_sigma"] = math.hypot(p["f_vco_sigma"] / p["f_vco"], sigma / f_free)
        p["usable"] = bool(p["three"] and p["phase_sigma"] < USABLE_SIGMA and p["span"] < 0.5)
    fit, voltages = shared_fit(points, VOLTAGES)
    results = []
    for vtune in VOLTAGES:
        chosen = [p for p in points if p["vtune"] == vtune]
        nominal = [p for p in chosen if p["divider_vtune"] == vtune][0]
        shift = warp(nominal["f_vco"], free[vtune][0], step)
        result = {"vtune": vtune, "nominal": nominal, "points": chosen, "shift": shift,
                  "true_error": nominal["error"] + shift, "three": nominal["three"], "fit": None}
        if fit is not None and vtune in voltages:
            result.update(voltage_margin(fit, voltages.index(vtune), result["true_error"], nominal["error_sigma"]))
        elif not nominal["three"] or nominal["span"] >= 0.5:
            # out of lock the margin is reported as minus the beat, as a share
            # of the VCO frequency
            result.update(margin=-abs(nominal["drift"]) / nominal["f_vco"], sigma=0.0, scatter=0.0)
        else:
            raise MeasureError(f"code at {vtune} V holds three VCO cycles a cycle but never settles")
        results.append(result)
    return results


def next_hold(points):
    """Window for the next code: twice the typical settling time after the skip.
    A window that does not settle leaves a wide phase uncertainty and little
    weight in the fit."""
    taus = [p["tau"] for p in points if p["usable"]]
    return min(LONGEST, max(SHORTEST, SKIP + 2 * float(np.median(taus)) if taus else LONGEST))


def next_offsets(results, free, offsets):
    """Divider vtune offsets for the next code, from this code's slopes."""
    chosen = {}
    for result in results:
        vtune = result["vtune"]
        if result["fit"] is None:
            chosen[vtune] = offsets[vtune]
            continue
        low, high = round(vtune - offsets[vtune], 4), round(vtune + offsets[vtune], 4)
        gain = (free[high][0] - free[low][0]) / (free[vtune][0] * (high - low))
        nominal = result["nominal"]
        slope = abs(result["fit"]["sine"] * math.cos(2 * math.pi * nominal["phase"])
                    - result["fit"]["cosine"] * math.sin(2 * math.pi * nominal["phase"]))
        wanted = 2 * math.pi * EXCURSION * slope / gain
        chosen[vtune] = round(min(OFFSETS[1], max(OFFSETS[0], wanted)), 3)
    return chosen


def slip_watch(env, code, vtune, step):
    """Long run at one point: slips and the injection phase wander after settling."""
    name = f"watch{code:02d}"
    steps = [(vtune, vtune)]
    vectors, cpu = simulate(env, name, locked_deck(env, name, code, steps, WATCH, WATCH, step), LOCKED_VECTORS)
    vco = differential_edges(vectors, "v(vco_p)", "v(vco_n)", name)
    output = buffer_edges(vectors, float(env["SIGNOFF_VDD"]))
    output = output[(output > WATCH_START) & (output < vco[-1])]
    phase = lock.injection_phase(vco, output)
    wrong = int(np.count_nonzero(lock.cycles_per_period(vco, output) != 3))
    return lock.slips(vco, output) + wrong, float(np.ptp(phase)), cpu


def trial_held(vco, output, end):
    """Whether a drive trial that ran until end held lock over its last
    CHECK_WATCH: three VCO cycles in every buffer cycle, buffer edges over the
    whole watch, and the injection phase moving less than CHECK_DRIFT between
    the middle and the end of the watch."""
    vco = np.asarray(vco, dtype=float)
    output = np.asarray(output, dtype=float)
    if vco.ndim != 1 or output.ndim != 1 or not (np.all(np.isfinite(vco)) and np.all(np.isfinite(output))):
        raise MeasureError("drive trial record is garbled")
    start = end - CHECK_WATCH
    watched = vco[vco >= start]
    if watched.size < 10 or np.any(np.diff(vco) <= 0) or np.any(np.diff(output) <= 0):
        raise MeasureError("drive trial record holds too few or unordered VCO edges")
    period = (watched[-1] - watched[0]) / (watched.size - 1)
    if vco[0] > start or watched[-1] < end - 2 * period:
        raise MeasureError("the VCO edges of the drive trial do not span its watch")
    output = output[(output > start) & (output < vco[-1])]
    if output.size < 4 or output[0] - start > 4 * period or vco[-1] - output[-1] > 4 * period:
        return False
    if not np.all(lock.cycles_per_period(vco, output) == 3):
        return False
    phase = lock.injection_phase(vco, output)
    return bool(abs(phase[-1] - phase[len(phase) // 2]) < CHECK_DRIFT)


def drive_trial(env, code, vco_vtune, step, f_free, divider_vtune=CHECK_VTUNE):
    """Divider at divider_vtune, free-running at f_free, driven by the VCO at
    vco_vtune for TRIAL seconds: whether it holds lock, and its ratio error."""
    name = f"drive{code:02d}_{round(vco_vtune * 1e4):05d}_{round(divider_vtune * 1e4):05d}"
    steps = [(vco_vtune, divider_vtune)]
    vectors, cpu = simulate(env, name, locked_deck(env, name, code, steps, TRIAL, TRIAL, step), LOCKED_VECTORS)
    vco = differential_edges(vectors, "v(vco_p)", "v(vco_n)", name)
    held = trial_held(vco, buffer_edges(vectors, float(env["SIGNOFF_VDD"])), TRIAL)
    late = vco[vco > TRIAL - CHECK_WATCH / 2]
    return held, 3 * f_free / lock.frequency(late) - 1, cpu


def low_setting(fraction, vdd):
    """(VCO vtune, divider vtune) at a fraction of the low side's path, along
    which the ratio error falls: the divider's vtune from CHECK_VTUNE down to
    0, then the VCO's from CHECK_VTUNE up to vdd."""
    if fraction <= 0.5:
        return CHECK_VTUNE, round(CHECK_VTUNE * (1 - 2 * fraction), 4)
    return round(CHECK_VTUNE + (vdd - CHECK_VTUNE) * (2 * fraction - 1), 4), 0.0


def low_trial(env, code, fraction, step, f_free):
    """Drive trial at a fraction of the low side's path, with the divider's own
    free-running frequency at its vtune."""
    vco_vtune, divider_vtune = low_setting(fraction, float(env["SIGNOFF_VDD"]))
    cpu = 0.0
    if divider_vtune != CHECK_VTUNE:
        free, cpu = free_run(env, code, [CHECK_VTUNE, divider_vtune], step)
        f_free = free[divider_vtune][0]
    held, error, trial_cpu = drive_trial(env, code, vco_vtune, step, f_free, divider_vtune)
    return held, error, cpu + trial_cpu


def edge_by_drive(trial, inside, outside, rounds=CHECK_ROUNDS):
    """Bisect a trial's setting between a locked and an unlocked one; returns
    the ratio errors of the last locked and first unlocked trials."""
    total = 0.0
    held, e_inside, cpu = trial(inside)
    total += cpu
    if not held:
        return None, None, total
    held, e_outside, cpu = trial(outside)
    total += cpu
    if held:
        return e_outside, None, total
    for _ in range(rounds):
        middle = round((inside + outside) / 2, 4)
        held, e_middle, cpu = trial(middle)
        total += cpu
        if held:
            inside, e_inside = middle, e_middle
        else:
            outside, e_outside = middle, e_middle
    return e_inside, e_outside, total


def check(env, codes):
    """Lock edges found by drive trials, beside the fitted edges at the same
    code and control voltage: the high edge by stepping the VCO's vtune with
    the divider's held, the low edge along low_setting's path."""
    vdd = float(env["SIGNOFF_VDD"])
    total = 0.0
    for code in codes:
        results, steps_used, cpu = measure_codes(env, [code])
        total += cpu
        by_vtune = {r["vtune"]: r for r in results}
        fitted = by_vtune[CHECK_VTUNE]
        step = steps_used[code]
        f_free = fitted["nominal"]["f_vco"] * (1 + fitted["nominal"]["error"]) / 3
        # fractional VCO gain; a higher VCO vtune lowers the ratio error
        gain = ((by_vtune[0.85]["nominal"]["f_vco"] - by_vtune[0.35]["nominal"]["f_vco"])
                / (0.5 * fitted["nominal"]["f_vco"]))
        nominal = fitted["nominal"]["error"]
        for side, sign in (("low", -1), ("high", 1)):
            if side not in os.environ.get("ILFD_SIDES", "low high").split():
                continue
            by_vco = lambda vtune: drive_trial(env, code, vtune, step, f_free)
            if fitted["fit"] is None:
                fit_edge = math.nan
                inside, outside = CHECK_VTUNE, CHECK_VTUNE - sign * CHECK_REACH
            else:
                fit_edge = fitted["centre"] + sign * fitted["half"]
                inside = CHECK_VTUNE + (nominal - (fit_edge - sign * CHECK_BRACKET)) / gain
                outside = CHECK_VTUNE + (nominal - (fit_edge + sign * CHECK_BRACKET)) / gain
            inside, outside = (round(min(vdd, max(0.0, v)), 4) for v in (inside, outside))
            if side == "low" and fitted["fit"] is not None:
                # above 0.6 v the vco tunes by about 1%, short of the low edge, so
                # the low side first lowers the divider's vtune and then raises
                # the vco's, from the nominal setting on
                by_path = lambda fraction: low_trial(env, code, fraction, step, f_free)
                e_in, e_out, cpu = edge_by_drive(by_path, 0.0, 1.0, CHECK_LOW_ROUNDS)
                total += cpu
            else:
                e_in, e_out, cpu = edge_by_drive(by_vco, inside, outside)
                total += cpu
                if e_in is None and fitted["fit"] is not None:
                    e_in, e_out, cpu = edge_by_drive(by_vco, CHECK_VTUNE, inside)
                    total += cpu
            found = "not bracketed" if e_in is None or e_out is None else \
                f"between {100 * e_in:+.3f} and {100 * e_out:+.3f} %"
            print(f"# code {code:2d} {side} edge: fitted {100 * fit_edge:+.3f} +- {100 * fitted['sigma']:.3f} %, "
                  f"stepped drive {found}", file=sys.stderr, flush=True)
            if e_in is not None and e_out is not None:
                key = f"check_code{code}_{side}"
                ngspice.print_figures({f"{key}_fitted_pct": 100 * fit_edge,
                                       f"{key}_stepped_pct": 50 * (e_in + e_out),
                                       f"{key}_resolution_pct": 50 * abs(e_in - e_out)})
    ngspice.print_figures({"cpu_s": total})


def measure_codes(env, codes, report=None):
    """Lock fits at every code and control voltage, with the step each code ran at."""
    offsets = {vtune: FIRST_OFFSET for vtune in VOLTAGES}
    step = FIRST_STEP
    hold = SHORTEST + 2e-9
    results, steps_used, total_cpu = [], {}, 0.0
    # the first code runs twice, the second time with offsets from its own slopes
    for index, code in enumerate([codes[0]] + list(codes)):
        steps = sequence(offsets)
        levels = sorted({divider for _, divider in steps})
        free, cpu = free_run(env, code, levels, step)
        total_cpu += cpu
        points, cpu = window_points(env, code, steps, START + hold, hold, step)
        total_cpu += cpu
        steps_used[code] = step
        mine = fit_code(points, free, step)
        if index == 0:
            offsets = next_offsets(mine, free, offsets)
            hold = next_hold(points)
            continue
        for result in mine:
            result["code"] = code
            result["offset"] = offsets[result["vtune"]]
            if report:
                report(result)
        results += mine
        hold = next_hold(points)
        offsets = next_offsets(mine, free, offsets)
        step = max(step, 1 / (CYCLE_STEPS * max(p["f_vco"] for p in points)))
    return results, steps_used, total_cpu


def describe(result):
    nominal = result["nominal"]
    if result["fit"] is None:
        shape = "out of lock"
    else:
        shape = f"range {100 * (result['centre'] - result['half']):+.3f} to {100 * (result['centre'] + result['half']):+.3f} %"
    print(f"# code {result['code']:2d} vtune {result['vtune']:.2f}: error {100 * result['true_error']:+.3f} %, "
          f"{shape}, margin {100 * result['margin']:.3f} +- {100 * result['sigma']:.3f} "
          f"(with misfit {100 * result['scatter']:.3f}) %, "
          f"offset {result['offset']:.3f} V, swings {nominal['swing_vco']:.3f} {nominal['swing_divider']:.3f} V, "
          f"tau {1e9 * max(p['tau'] for p in result['points']):.1f} ns", file=sys.stderr, flush=True)
    if os.environ.get("ILFD_DEBUG"):
        if result["fit"] is not None:
            fit = result["fit"]
            print(f"#   fit chi-square {fit['chi_square']:.2f} over {fit['freedom']} degrees of freedom",
                  file=sys.stderr)
        for p in result["points"]:
            print(f"#   divider {p['divider_vtune']:.3f} V: error {100 * p['error']:+.4f} +- {100 * p['error_sigma']:.4f} %, "
                  f"phase {p['phase']:.5f} +- {p['phase_sigma']:.5f}, tau {1e9 * p['tau']:.1f} ns, "
                  f"span {p['span']:.3f}, {'used' if p['usable'] else 'not used'}", file=sys.stderr)


def write_table(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune", "f_vco_ghz", "ratio_error_pct", "lock_low_pct", "lock_high_pct",
                         "margin_pct", "sigma_pct", "scatter_pct", "swing_vco_v", "swing_ilfd_v"])
        for r in results:
            low = high = ""
            if r["fit"] is not None:
                low, high = f"{100 * (r['centre'] - r['half']):.4f}", f"{100 * (r['centre'] + r['half']):.4f}"
            writer.writerow([r["code"], f"{r['vtune']:.2f}", f"{r['nominal']['f_vco'] / 1e9:.5f}",
                             f"{100 * r['true_error']:.4f}", low, high, f"{100 * r['margin']:.4f}",
                             f"{100 * r['sigma']:.4f}", f"{100 * r['scatter']:.4f}", f"{r['nominal']['swing_vco']:.4f}",
                             f"{r['nominal']['swing_divider']:.4f}"])


def write_points(path, results):
    """Every settled window of every code, for refitting without simulating again."""
    rows = []
    for r in results:
        for p in r["points"]:
            rows.append({"code": r["code"], "vtune": p["vtune"], "divider_vtune": p["divider_vtune"],
                         "error": p["error"], "error_sigma": p["error_sigma"], "phase": p["phase"],
                         "phase_sigma": p["phase_sigma"], "tau": p["tau"], "usable": bool(p["usable"]),
                         "three": bool(p["three"]), "true_error": r["true_error"] if p is r["nominal"] else None})
    path.write_text(json.dumps(rows, indent=1) + "\n")


POINT_KEYS = ("code", "vtune", "divider_vtune", "error", "error_sigma", "phase", "phase_sigma", "usable")


def read_points(path):
    """Windows of a points.json, checked for every field the refit uses."""
    try:
        rows = json.loads(Path(path).read_text())
    except (OSError, ValueError) as problem:
        raise MeasureError(f"{path}: {problem}")
    if not isinstance(rows, list) or not rows:
        raise MeasureError(f"{path}: no windows")
    for index, row in enumerate(rows):
        if not isinstance(row, dict) or any(key not in row for key in POINT_KEYS):
            raise MeasureError(f"{path}: window {index} lacks a field")
        numbers = [row[key] for key in POINT_KEYS if key not in ("code", "usable")]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers) \
                or not isinstance(row["code"], int) or not isinstance(row["usable"], bool):
            raise MeasureError(f"{path}: window {index} holds a garbled value")
    return rows


def refit(rows, kept=None):
    """Lock fits of every code from settled windows as points.json holds them,
    using every nominal window and only the detuned windows named in kept, as
    (control voltage, sign of the detuning) pairs, or every window when kept
    is None. Returns one row a code and control voltage, with no fit where too
    few windows are usable."""
    order = sorted({row["vtune"] for row in rows})
    if kept is not None:
        unknown = [vtune for vtune, _ in kept if vtune not in order]
        if unknown:
            raise MeasureError(f"no windows at {unknown[0]} V to keep")
    found = []
    for code in sorted({row["code"] for row in rows}):
        points = [row for row in rows if row["code"] == code]
        nominals = {}
        for vtune in order:
            matching = [p for p in points if p["vtune"] == vtune and p["divider_vtune"] == vtune]
            if len(matching) != 1 or not isinstance(matching[0].get("true_error"), (int, float)) \
                    or not math.isfinite(matching[0]["true_error"]):
                raise MeasureError(f"code {code} has no single nominal window with its error at {vtune} V")
            nominals[vtune] = matching[0]
        chosen = [p for p in points if p is nominals[p["vtune"]] or kept is None
                  or (p["vtune"], math.copysign(1, p["divider_vtune"] - p["vtune"])) in kept]
        fit, voltages = shared_fit(chosen, order)
        for vtune in order:
            row = {"code": code, "vtune": vtune, "windows": sum(p["vtune"] == vtune for p in chosen), "fit": None}
            if fit is not None and vtune in voltages:
                nominal = nominals[vtune]
                row.update(voltage_margin(fit, voltages.index(vtune), nominal["true_error"], nominal["error_sigma"]))
            found.append(row)
    return found


def refit_main(arguments):
    """python3 bench/ilfd.py refit POINTS [VTUNE:SIGN ...], for example 0.6:- 0.6:+"""
    if not arguments:
        print("ilfd refit: no points file given", file=sys.stderr)
        return 1
    try:
        rows = read_points(arguments[0])
        kept = None
        if len(arguments) > 1:
            kept = set()
            for word in arguments[1:]:
                vtune, _, sign = word.partition(":")
                if sign not in ("-", "+"):
                    raise MeasureError(f"window {word} is not VTUNE:- or VTUNE:+")
                kept.add((float(vtune), -1.0 if sign == "-" else 1.0))
        found = refit(rows, kept)
    except (MeasureError, ValueError) as problem:
        print(f"ilfd refit: {problem}", file=sys.stderr)
        return 1
    for row in found:
        if row["fit"] is None:
            print(f"code {row['code']:2d} vtune {row['vtune']:.2f}: no fit from {row['windows']} windows")
        else:
            print(f"code {row['code']:2d} vtune {row['vtune']:.2f}: margin {100 * row['margin']:.3f} "
                  f"+- {100 * row['sigma']:.3f} (with misfit {100 * row['scatter']:.3f}) %, "
                  f"range {100 * (row['centre'] - row['half']):+.3f} to {100 * (row['centre'] + row['half']):+.3f} %")
    fitted = [row for row in found if row["fit"] is not None]
    if len(fitted) < len(found):
        print("ilfd refit: some codes have no fit", file=sys.stderr)
        return 1
    worst = min(fitted, key=lambda row: row["margin"])
    print(f"least margin {100 * worst['margin']:.3f} % at code {worst['code']} and {worst['vtune']:.2f} V")
    return 0


def run(env):
    codes = [int(code) for code in os.environ.get("ILFD_CODES", "").split()] or list(CODES)
    if os.environ.get("ILFD_MODE") == "check":
        check(env, [int(code) for code in os.environ.get("ILFD_CODES", "0 8 15").split()])
        return
    results, steps_used, total_cpu = measure_codes(env, codes, describe)
    write_table(Path(env["SIGNOFF_DIR"]) / "ilfd.csv", results)
    write_points(Path(env["SIGNOFF_DIR"]) / "points.json", results)

    worst = min(results, key=lambda r: r["margin"])
    watch_slips, wander = 0, 0.0
    if os.environ.get("ILFD_WATCH", "1") != "0":
        watch_slips, wander, cpu = slip_watch(env, worst["code"], worst["vtune"], steps_used[worst["code"]])
        total_cpu += cpu
        print(f"# slip watch at code {worst['code']} vtune {worst['vtune']:.2f}: {watch_slips} slips, "
              f"phase wander {wander:.4f} cycle, {cpu:.0f} s cpu", file=sys.stderr)

    locked = 0
    for code in codes:
        held = all(r["three"] and r["margin"] > 0 for r in results if r["code"] == code)
        locked += held and not (code == worst["code"] and watch_slips)
    errors = [r["true_error"] for r in results]
    reference = [r for r in results if (r["code"], r["vtune"]) == REFERENCE] or [results[len(results) // 2]]
    reference = reference[0]["nominal"]
    figures = {
        "locked_bands": locked,
        "margin_pct": 100 * worst["margin"],
        "margin_sigma_pct": 100 * worst["sigma"],
        "margin_scatter_pct": 100 * worst["scatter"],
        "margin_code": worst["code"],
        "margin_vtune_v": worst["vtune"],
        "slips": watch_slips,
        "watch_wander_cycles": wander,
        "ratio_error_pct": 100 * max(abs(e) for e in errors),
        "ratio_error_min_pct": 100 * min(errors),
        "ratio_error_max_pct": 100 * max(errors),
        "swing_vco_v": reference["swing_vco"],
        "swing_ilfd_v": reference["swing_divider"],
        "swing_vco_min_v": min(r["nominal"]["swing_vco"] for r in results),
        "swing_ilfd_min_v": min(r["nominal"]["swing_divider"] for r in results),
        "cpu_s": total_cpu,
    }
    ngspice.print_figures(figures)


if __name__ == "__main__":
    if sys.argv[1:2] == ["refit"]:
        sys.exit(refit_main(sys.argv[2:]))
    sys.exit(ngspice.main("ilfd", run, (MeasureError, measure.MeasureError)))
