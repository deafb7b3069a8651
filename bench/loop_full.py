import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import measure
from measure import MeasureError
import ngspice
from ngspice import BenchError, OperatingPointError, environment
import loop_runs
from loop_runs import (CODES, EDGE, F_REF, FIRST_SHARE, KICKS, PARENTS, PERIOD, RATIO, SETTLE_CYCLES, SETTLE_SHARE,
                       STATIC_LIMIT, STEP, comparisons, includes, tie)

SEARCH_TIME = 12e-9
START = 1e-9
HOLD_CYCLES = 5
CLOSED_TIME = 0.9e-6
# the reference moves by the step a quarter period before one of its rises, while the
# source sits low, so the altered pulse neither jumps nor loses an edge
STEP_CYCLES = 40
STEP_PHASE = 0.75
STEPS_PER_CYCLE = 50
PROBES = {
    "ref": "v(ref)",
    "fb": "v(xdut.fb)",
    "vco_p": "v(xdut.vco_p)",
    "vco_n": "v(xdut.vco_n)",
    "ilfd_p": "v(xdut.ilfd_p)",
    "ilfd_n": "v(xdut.ilfd_n)",
    "vtune": "v(vtune)",
    "preset": "v(preset)",
    "supply": "i(vsupply)",
    "trim": "v(xdut.xcp.trim)",
    "rep": "v(xdut.xcp.rep)",
    "zero": "v(xdut.xlpf.zero)",
}


def oscillator_deck(env, name, code, vtune, stop, kick):
    """The oscillator, divider and buffer alone, loaded as in the loop, for the band search."""
    vdd = float(env["SIGNOFF_VDD"])
    bits = [(code >> bit) & 1 for bit in range(4)]
    probes = [PROBES["vco_p"], PROBES["vco_n"]]
    lines = [
        f"rudil band search {name}",
        *includes(env, PARENTS[:3]),
        "",
        f"vsupply vdd 0 {vdd}",
        f"vbench vddb 0 {vdd}",
        tie("en", 1),
        *[tie(f"band{bit}", value) for bit, value in enumerate(bits)],
        "",
        "xdut vdd 0 en vtune band0 band1 band2 band3 oscillator",
        "",
        ".subckt oscillator vdd vss en vtune band0 band1 band2 band3",
        "xbias vdd vss en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias",
        "xvco vdd vss vco_p vco_n vtune band0 band1 band2 band3 nbias_vco en vco",
        "xilfd vdd vss vco_p vco_n ilfd_p ilfd_n vtune band0 band1 band2 band3 nbias_ilfd vinj en ilfd",
        "xc2c vdd vss ilfd_p ilfd_n clk2g clk2gb en c2c",
        "xdiv2 vdd vss clk2g clk1g clk1gb div2",
        "xcp_stand iref_cp iref_cp vss vss sg13_lv_nmos w=8u l=1u",
        "cwire_vtune vtune vss 30f",
        "cwire_vco_p vco_p vss 15f",
        "cwire_vco_n vco_n vss 15f",
        ".ends oscillator",
        "",
        f"vhold vtune_src 0 {vtune:.4f}",
        "rhold vtune_src vtune 1k",
        f".ic v(xdut.vco_p)={vdd + kick:.3f}",
        f".tran 1p {stop:.6e} 0 {1 / (RATIO * F_REF * STEPS_PER_CYCLE):.4e}",
        ".save " + " ".join(probes),
        ".control",
        "set filetype=binary",
        "run",
        f"write {name}.raw " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def closed_deck(env, name, code, icp, kick):
    """The whole transistor deck on preset, closed by the release of preset alone.

    The run stops after the start-up, reads the feedback phase and moves the reference so that
    its first compared edge leads a feedback edge by the step. CLOSED_TIME after closing it
    stops again and moves the reference earlier by the step, in lock."""
    vdd = float(env["SIGNOFF_VDD"])
    half = vdd / 2
    high = PERIOD / 2 - EDGE
    bits = [(code >> bit) & 1 for bit in range(4)]
    hold = START + (HOLD_CYCLES + 0.75) * PERIOD
    release = hold + 0.2e-9
    span = 3.1 * PERIOD
    stopped = hold + 3 * PERIOD + CLOSED_TIME
    stop = stopped + (STEP_CYCLES + 1) * PERIOD
    lines = [
        f"rudil closed loop {name}, band {code}",
        *includes(env, PARENTS),
        "",
        f"vsupply vdd 0 {vdd}",
        f"vbench vddb 0 {vdd}",
        "",
        f"vref ref_src 0 pulse(0 {vdd} {START:.6e} {EDGE:.6e} {EDGE:.6e} {high:.6e} {PERIOD:.6e})",
        "xrefbuf ref ref_src vddb 0 sg13g2_buf_2",
        f"vpreset preset_src 0 pulse({vdd} 0 {release:.6e} {EDGE:.6e} {EDGE:.6e} 1 2)",
        "xpresetbuf preset preset_src vddb 0 sg13g2_buf_1",
        tie("en", 1),
        tie("chop", 0),
        tie("icp0", icp & 1),
        tie("icp1", icp >> 1),
        *[tie(f"band{bit}", value) for bit, value in enumerate(bits)],
        *[tie(f"trim{bit}", (32 >> bit) & 1) for bit in range(6)],
        "",
        "xdut vdd 0 ref en preset band0 band1 band2 band3 icp0 icp1 "
        "trim0 trim1 trim2 trim3 trim4 trim5 chop clk_out clk_outb clk_ref100 clk_fb100 vlow vhigh hi vtune rudil",
        "xload clk_tree clk_out vddb 0 sg13g2_buf_16",
        "cwire clk_out 0 50f",
        "",
        f".ic v(xdut.vco_p)={vdd + kick:.3f}",
        "* 1 gohm from every node keeps the operating point well posed at 1 na, far below the pump's current",
        ".option rshunt=1e9",
        f".tran 1p {stop:.6e} 0 {1 / (RATIO * F_REF * STEPS_PER_CYCLE):.4e}",
        ".save " + " ".join(PROBES.values()) + " v(ref_src)",
        ".control",
        "set filetype=binary",
        "set numdgt=12",
        f"stop when time > {hold:.6e}",
        "run",
        f"meas tran buffer_delay trig v(ref_src) val={half:.4f} rise=1 targ v(ref) val={half:.4f} rise=1",
        f"meas tran fb_first when v(xdut.fb)={half:.4f} rise=1 td={hold - span:.6e}",
        f"meas tran fb_last when v(xdut.fb)={half:.4f} rise=3 td={hold - span:.6e}",
        "let fb_period = (fb_last - fb_first) / 2",
        f"let fb_next = fb_last + fb_period * ceil(({hold + 2 * PERIOD:.6e} - fb_last) / fb_period)",
        f"let closing = fb_next - {STEP:.6e} - buffer_delay - {EDGE / 2:.6e}",
        "let reference = vector(7) * 0",
        f"let reference[1] = {vdd}",
        f"let reference[2] = closing - {PERIOD:.6e}",
        f"let reference[3] = {EDGE:.4e}",
        f"let reference[4] = {EDGE:.4e}",
        f"let reference[5] = {high:.6e}",
        f"let reference[6] = {PERIOD:.6e}",
        "alter @vref[pulse] = reference",
        "echo closing $&closing",
        f"let step_at = closing + {PERIOD:.6e} * (ceil(({stopped:.6e} - closing) / {PERIOD:.6e}) - {1 - STEP_PHASE})",
        "echo step_at $&step_at",
        "delete all",
        "stop when time > $&step_at",
        "resume",
        f"let reference[2] = closing - {PERIOD + STEP:.6e}",
        "alter @vref[pulse] = reference",
        "delete all",
        "resume",
        f"write {name}.raw " + " ".join(PROBES.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", hold


def simulate(env, name, text, probes=PROBES):
    folder = Path(env["SIGNOFF_DIR"])
    log, cpu = ngspice.run(folder, name, text)
    vectors = measure.read_raw(folder / f"{name}.raw", [probe.lower() for probe in probes.values()])
    print(f"# {name}: {cpu:.0f} s cpu, {len(vectors['time'])} points", file=sys.stderr)
    return {key: vectors[probe.lower()] for key, probe in probes.items()} | {"time": vectors["time"], "log": log}


def differential_edges(wave, positive, negative):
    return measure.crossings(wave["time"], wave[positive] - wave[negative], 0.0)


def nearest_code(frequency_of, target=RATIO * F_REF):
    """Binary search for the code nearest target, for a frequency that falls as the code rises."""
    low, high = 0, CODES - 1
    while low < high:
        middle = (low + high) // 2
        if frequency_of(middle) > target:
            low = middle + 1
        else:
            high = middle
    candidates = [code for code in (low - 1, low) if 0 <= code < CODES]
    return min(candidates, key=lambda one: abs(frequency_of(one) - target))


def search_band(env, preset_v):
    measured = {}

    def at(code):
        if code not in measured:
            name = f"search_{code}"
            probes = {key: PROBES[key] for key in ("vco_p", "vco_n")}
            wave = simulate(env, name, oscillator_deck(env, name, code, preset_v, SEARCH_TIME, KICKS[0]), probes)
            measured[code] = measure.frequency(differential_edges(wave, "vco_p", "vco_n"), SEARCH_TIME / 2)
        return measured[code]

    code = nearest_code(at)
    return code, at(code)


def model_comparison(env, code, icp, errors, vtune_start, step_errors, before):
    """The model's response from the same start, and its response to the step in lock, fitted
    to block runs at this corner with the pump's replica servo as in the loop bench's comparison.
    Both responses in lock are taken from their own balance, the run's being the mean of the
    comparisons before the step."""
    import loop as benches
    from loop_model import Loop

    parameters = benches.measure_parameters(env, [], servo=True)
    preset = loop_runs.model_error(Loop(parameters, f_ref_hz=F_REF), code, icp, {"errors": errors,
                                                                               "vtune_start": vtune_start})
    return preset, step_error(parameters, code, icp, step_errors, before)


def step_error(parameters, code, icp, errors, before):
    """Largest difference of the model's answer to the step in lock from the run's, as a share
    of the step, each less its balance before the step."""
    from loop_model import Loop

    before = np.asarray(before, dtype=float)
    if len(before) < SETTLE_CYCLES or not np.all(np.isfinite(before)):
        raise MeasureError(f"{len(before)} comparisons before the step, {SETTLE_CYCLES} needed")
    responses = []
    for step, cycles in ((STEP, len(errors)), (0.0, SETTLE_CYCLES)):
        model = Loop(parameters, f_ref_hz=F_REF)
        model.band = code
        model.icp = icp
        responses.append(model.step_response(step, cycles, start="lock")[1])
    answer = np.asarray(errors, dtype=float) - before.mean()
    return measure.largest_difference(answer, responses[0] - np.mean(responses[1]), least=SETTLE_CYCLES) / STEP


def split_at_step(times, errors, step_at):
    """Comparisons before the step in lock and from it on, the later starting with the step."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    inside = times < step_at
    if not inside.any() or inside.all() or np.any(np.diff(inside.astype(int)) > 0):
        raise MeasureError("no comparison on one side of the step in lock")
    return (times[inside], errors[inside]), (times[~inside], errors[~inside])


def main():
    env = environment(["SIGNOFF_CORNER"])
    vdd = float(env["SIGNOFF_VDD"])
    icp = 1
    code, preset_frequency = search_band(env, vdd / 2)
    print(f"# band {code}, {preset_frequency / 1e9:.4f} GHz at the preset level", file=sys.stderr)

    for kick in KICKS:
        text, hold = closed_deck(env, "closed", code, icp, kick)
        try:
            wave = simulate(env, "closed", text)
            break
        except OperatingPointError as error:
            print(f"# {error}; trying another start", file=sys.stderr)
    else:
        raise BenchError(f"no operating point for the whole deck from {len(KICKS)} starts")
    grid = wave["time"]
    step_at = loop_runs.logged(wave["log"], "step_at")
    ref = comparisons(grid, wave["ref"], wave["preset"], vdd, hold)
    fb = measure.crossings(grid, wave["fb"], vdd / 2)
    every_time, every_error = measure.phase_errors(ref, fb, PERIOD)
    if len(every_error) < SETTLE_CYCLES + 5 or every_time[0] != ref[0]:
        raise BenchError(f"only {len(every_error)} comparisons after the release, or the first is lost")
    (times, errors), (step_times, step_errors) = split_at_step(every_time, every_error, step_at)
    if len(errors) < 2 * SETTLE_CYCLES or len(step_errors) < STEP_CYCLES - 1:
        raise BenchError(f"{len(errors)} comparisons before the step in lock and {len(step_errors)} after it")

    vco = differential_edges(wave, "vco_p", "vco_n")
    ilfd = differential_edges(wave, "ilfd_p", "ilfd_n")
    closing = times[0] - PERIOD
    ilfd_held, _ = measure.ratio_by_phase(vco, ilfd[(ilfd > closing) & (ilfd < vco[-1])], 3)
    fb_held, _ = measure.ratio_by_phase(vco, fb[(fb > closing) & (fb < vco[-1])], RATIO)
    step_applied = abs(errors[0] - STEP) < FIRST_SHARE * STEP
    settled = measure.settled(errors, STEP, SETTLE_CYCLES, SETTLE_SHARE, STATIC_LIMIT)
    locked = int(step_applied and settled and ilfd_held and fb_held)

    last = times[-SETTLE_CYCLES]
    power = measure.average_power(grid, wave["supply"], vdd, last - PERIOD / 2, times[-1])
    vtune_start = float(np.interp(closing, grid, wave["vtune"]))
    folder = Path(env["SIGNOFF_DIR"])
    np.savetxt(folder / "phase_error.csv", np.column_stack([every_time, every_error]),
               delimiter=",", header="time_s,phase_error_s", comments="")
    # the pump's servo and the filter half a period before each comparison
    sampled = every_time - PERIOD / 2
    np.savetxt(folder / "servo.csv", np.column_stack([sampled] + [np.interp(sampled, grid, wave[key])
                                                                  for key in ("vtune", "zero", "trim", "rep")]),
               delimiter=",", header="time_s,vtune_v,zero_v,trim_v,rep_v", comments="")
    before = errors[-SETTLE_CYCLES:]
    agreement, step_agreement = model_comparison(env, code, icp, errors, vtune_start, step_errors, before)
    rep_offset = np.interp(sampled, grid, wave["rep"] - wave["vtune"])

    ngspice.print_figures({
        "locked": locked,
        "power_mw": power * 1e3,
        "band_code": code,
        "preset_error_mhz": (preset_frequency - RATIO * F_REF) / 1e6,
        "vtune_start_v": vtune_start,
        "vtune_end_v": float(np.mean(np.interp(times[-SETTLE_CYCLES:] - PERIOD / 2, grid, wave["vtune"]))),
        "initial_error_ps": errors[0] * 1e12,
        "static_error_ps": float(np.mean(before)) * 1e12,
        "peak_error_ps": measure.peak_after_first(errors) * 1e12,
        "settling_ns": measure.settling_time(times, errors, times[0], STEP, SETTLE_CYCLES, SETTLE_SHARE) * 1e9,
        "ilfd_ratio_held": int(ilfd_held),
        "fb_ratio_held": int(fb_held),
        "model_error_pct": agreement * 100,
        "step_first_error_ps": (step_errors[0] - np.mean(before)) * 1e12,
        "step_end_error_ps": float(np.mean(step_errors[-SETTLE_CYCLES:]) - np.mean(before)) * 1e12,
        "step_model_error_pct": step_agreement * 100,
        "rep_offset_max_mv": float(np.max(np.abs(rep_offset))) * 1e3,
        "rep_offset_end_mv": float(np.mean(rep_offset[len(errors) - SETTLE_CYCLES:len(errors)])) * 1e3,
        "cpu_minutes": loop_runs.cpu_seconds() / 60,
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ValueError) as error:
        print(f"loop_full bench failed: {error}", file=sys.stderr)
        sys.exit(1)
