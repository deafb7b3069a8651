import re
import resource
import sys
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError
import ngspice
from ngspice import BenchError, OperatingPointError, kit_cells
from loop_model import Loop

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ["analog/coil.spice", "analog/vco.spice", "analog/ilfd.spice", "analog/rudil.spice"]

F_REF = 200e6
PERIOD = 1 / F_REF
RATIO = 30
EDGE = 30e-12
CODES = 16

STEP = 200e-12
FIRST_SHARE = 0.2
SETTLE_CYCLES = 20
SETTLE_SHARE = 0.05
STATIC_LIMIT = 40e-12

SETTLING_START = 1e-9
SETTLING_HOLD_CYCLES = 3
SETTLING_CYCLES = 400
SETTLING_MAX_STEP = 1e-9
LEAD = 2e-9
SETTLING_RELTOL = 3e-4
SETTLED_SPREAD = 9e-12
SETTLED_STATIC = 39e-12
BANK_LEVELS = 5
BANK_FREQUENCY = 10e6

STARTUP = 7.5e-9
OFFSET = 60e-12
LEAST_OFFSET = 10e-12
CYCLES = 10
# run after the start of the last compared reference edge, which covers its feedback edge,
# the detector's reset and the oscillator edges around them
CYCLES_TAIL = 1.2e-9
WHOLE_DECK_STEPS = 40
PERIOD_TOLERANCE = 1e-3
KICKS = (0.02, -0.02, 0.005, -0.005)
VTUNE_SAMPLE = 0.5e-9
START_WINDOW = 2e-9
START_PERIODS = 10
LARGEST_START_ERROR = 5e-3
# both loop decks' operating points fail dynamic and true gmin stepping at every corner and
# are found by source stepping, so gmin stepping is skipped
SOURCE_STEPPING = ["* straight to source stepping when the first newton solve fails", ".option gminsteps=0"]
SETTLING_PROBES = ["v(ref)", "v(fb)", "v(vtune)", "v(up)", "v(dn)", "v(preset)", "v(xlpf.zero)", "v(xcp.trim)",
                   "v(xcp.rep)"]
CYCLES_PROBES = ["v(ref)", "v(xdut.fb)", "v(xdut.vco_p)", "v(xdut.vco_n)", "v(xdut.ilfd_p)", "v(xdut.ilfd_n)",
                 "v(vtune)", "v(xdut.xlpf.zero)", "v(xdut.up)", "v(xdut.dn)", "v(preset)", "i(vsupply)"]


def tie(node, level):
    cell = "sg13g2_tiehi" if level else "sg13g2_tielo"
    return f"xtie_{node} {node} vddb 0 {cell}"


def includes(env, parents=()):
    # the kit's cells come after the netlist, whose own copies ngspice keeps as the first definitions
    lines = [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"', f'.include "{kit_cells()}"']
    return lines + [f'.include "{ROOT / part}"' for part in parents]


def tuning_curve(parameters, code):
    volts = np.asarray(parameters["vco"]["vtune_v"], dtype=float)
    return volts, np.asarray(parameters["vco"]["f_hz"][code], dtype=float)


def choose_band(model, preset_v):
    """The code nearest the target at the preset level, as the band search leaves it."""
    errors = [abs(model.frequency(code, preset_v) - RATIO * F_REF) for code in range(CODES)]
    code = int(np.argmin(errors))
    ramped = model.parameters["vco"].get("ramped_codes")
    if ramped is not None and code not in ramped:
        raise BenchError(f"band {code} is nearest the target at the preset level, but its tuning curve was not measured")
    return code


def divider_held(model, code, vtune):
    """Whether the divide-by-3 stays inside its lock range over the span of a vtune trajectory."""
    vtune = np.asarray(vtune, dtype=float)
    if len(vtune) == 0 or not np.all(np.isfinite(vtune)):
        raise MeasureError("no vtune trajectory to check the divider on")
    span = np.linspace(vtune.min(), vtune.max(), 101)
    return all(model.divider_rate(code, float(level))[1] for level in span)


def lock_level(model, code):
    """vtune at which the fitted tuning curve of the band meets the target."""
    volts = np.asarray(model.parameters["vco"]["vtune_v"], dtype=float)
    levels = np.linspace(volts.min(), volts.max(), 801)
    errors = [abs(model.frequency(code, float(level)) - RATIO * F_REF) for level in levels]
    return float(levels[int(np.argmin(errors))])


def bank_deck(env, code, levels):
    vdd = float(env["SIGNOFF_VDD"])
    bits = [(code >> bit) & 1 for bit in range(4)]
    return "\n".join([
        f"rudil bank load on vtune, band {code}",
        *includes(env),
        "",
        f"vsupply vdd 0 {vdd}",
        f"vbench vddb 0 {vdd}",
        "vdrive vtune 0 dc 0 ac 1",
        *[tie(f"band{bit}", value) for bit, value in enumerate(bits)],
        "xvcobank vdd vdd vtune band0 band1 band2 band3 vdd 0 vco_bank",
        "xilfdbank vdd vdd vtune band0 band1 band2 band3 vdd 0 ilfd_bank",
        "",
        ".control",
        "foreach level " + " ".join(f"{level:.5f}" for level in levels),
        "alter vdrive dc = $level",
        f"ac lin 1 {BANK_FREQUENCY:g} {BANK_FREQUENCY:g}",
        f"let load = abs(imag(i(vdrive))) / (2 * pi * {BANK_FREQUENCY:g})",
        "echo bank_load $level $&load",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def read_bank_load(log, levels):
    """Capacitance of both banks on vtune at each level, from the lines the deck echoes."""
    found = re.findall(r"^bank_load (\S+) (\S+)\s*$", log, re.M)
    if len(found) != len(levels):
        raise BenchError(f"the bank deck reported {len(found)} loads for {len(levels)} levels")
    loads = []
    for (level, load), expected in zip(found, levels):
        try:
            level, load = float(level), float(load)
        except ValueError:
            raise BenchError(f"unreadable bank load line: {level} {load}") from None
        if abs(level - expected) > 1e-4:
            raise BenchError(f"bank load reported at {level} V where {expected:.5f} V was asked")
        if not 10e-15 < load < 10e-12:
            raise BenchError(f"bank load {load:.3g} F at {level} V is implausible")
        loads.append(load)
    return np.array(loads)


def bank_load(env, model, code):
    """Both banks' capacitance on vtune, measured between the preset level and the lock level."""
    ends = (float(env["SIGNOFF_VDD"]) / 2, lock_level(model, code))
    levels = np.linspace(min(ends), max(ends), BANK_LEVELS)
    log, cpu = ngspice.run(env["SIGNOFF_DIR"], "banks", bank_deck(env, code, levels))
    loads = read_bank_load(log, levels)
    print(f"# banks: {cpu:.1f} s cpu, {np.round(loads * 1e15, 1).tolist()} fF from {levels[0]:.3f} "
          f"to {levels[-1]:.3f} V", file=sys.stderr)
    return float(np.mean(loads)), float(np.max(loads) - np.min(loads))


def settling_control(vdd, delay, hold, name, probes):
    """Control loop of the settling run.

    At each stop, two nanoseconds before the next feedback edge, the edge is computed
    from the phase node and placed as the corner of a pulse, and the comparison of the edge
    before is measured. The run ends two cycles after the measured error meets the lock rule
    with a margin of 1 ps and is no farther from zero than 20 cycles before, or after its
    last cycle."""
    half = vdd / 2
    high = PERIOD / 2 - EDGE
    edges = hold + 4 + SETTLING_CYCLES
    return [
        ".control",
        "set filetype=binary",
        "set numdgt=12",
        f"let lead = {LEAD:.4e}",
        "let next_stop = 1n",
        "let count = 0",
        "let closing = 0",
        "let ending = 0",
        "let previous = 0",
        f"let errors = vector({SETTLING_CYCLES + 4}) * 0",
        "let feedback = vector(7) * 0",
        f"let feedback[1] = {vdd}",
        f"let feedback[3] = {EDGE:.4e}",
        f"let feedback[4] = {EDGE:.4e}",
        f"let feedback[5] = {high:.6e}",
        "let reference = feedback",
        f"let reference[6] = {PERIOD:.6e}",
        f"while count < {edges}",
        "stop when time > $&next_stop",
        "if count = 0",
        "run",
        "else",
        "resume",
        "end",
        "delete all",
        "let last = length(time) - 1",
        f"let cycles = v(phase)[last] - {delay:.6f}",
        "let rate_now = v(rate)[last] * 1e9",
        "let edge = time[last] + (ceil(cycles) - cycles) / rate_now",
        "let feedback[2] = edge",
        "let feedback[6] = 1 / rate_now - lead / 2",
        "alter @vfb[pulse] = feedback",
        f"if count = {hold}",
        f"meas tran ref_delay trig v(ref_src) val={half:.4f} rise=1 targ v(ref) val={half:.4f} rise=1",
        f"meas tran fb_delay trig v(fb_src) val={half:.4f} rise=2 targ v(fb) val={half:.4f} rise=2",
        f"let closing = edge + 3 / rate_now + fb_delay - {STEP:.6e} - ref_delay",
        f"let reference[2] = closing - {PERIOD:.6e}",
        "alter @vref[pulse] = reference",
        "echo buffer_delay $&ref_delay",
        "end",
        "if closing > 0",
        f"if previous > closing - {PERIOD / 2:.6e}",
        f"let index = floor((previous - closing) / {PERIOD:.6e} + 0.5)",
        "let fb_from = previous - 1n",
        f"let ref_from = closing + {PERIOD:.6e} * index - 1n",
        f"meas tran fb_seen when v(fb)={half:.4f} rise=1 td=$&fb_from",
        f"meas tran ref_seen when v(ref)={half:.4f} rise=1 td=$&ref_from",
        "let errors[index] = fb_seen - ref_seen",
        f"if index >= {2 * SETTLE_CYCLES - 1}",
        f"let recent = errors[index - {SETTLE_CYCLES - 1}, index]",
        f"let before = errors[index - {2 * SETTLE_CYCLES - 1}, index - {SETTLE_CYCLES}]",
        "let centre = mean(recent)",
        f"if vecmax(recent) - centre < {SETTLED_SPREAD:.4e}",
        f"if centre - vecmin(recent) < {SETTLED_SPREAD:.4e}",
        f"if abs(centre) < {SETTLED_STATIC:.4e}",
        "if abs(centre) <= abs(mean(before))",
        "if ending = 0",
        "let ending = count + 2",
        "end",
        "end",
        "end",
        "end",
        "end",
        "end",
        "end",
        "end",
        "if ending > 0",
        "if count >= ending",
        "break",
        "end",
        "end",
        "let next_stop = edge + 1 / rate_now - lead",
        "let previous = edge",
        "let count = count + 1",
        "end",
        "if ending = 0",
        "let feedback[6] = 1",
        "alter @vfb[pulse] = feedback",
        "resume",
        "end",
        f"write {name}.raw " + " ".join(probes),
        ".endc",
    ]


def settling_deck(env, parameters, code, name, load):
    vdd = float(env["SIGNOFF_VDD"])
    volts, freqs = tuning_curve(parameters, code)
    rate = ", ".join(f"{volt:.5f}, {freq / RATIO:.8e}" for volt, freq in zip(volts, freqs))
    scaled = ", ".join(f"{volt:.5f}, {freq / RATIO * 1e-9:.10f}" for volt, freq in zip(volts, freqs))
    delay = float(parameters["dividers"]["delay_s"]) * F_REF
    icp = int(parameters["pump"]["code"])
    bits = [(code >> bit) & 1 for bit in range(4)]
    high = PERIOD / 2 - EDGE
    place = SETTLING_START + SETTLING_HOLD_CYCLES * PERIOD
    release = place + 2 * PERIOD
    stop = place + (SETTLING_CYCLES + 4.5) * PERIOD
    probes = SETTLING_PROBES
    lines = [
        f"rudil settling run, band {code}",
        *includes(env),
        "",
        f"vsupply vdd 0 {vdd}",
        f"vbench vddb 0 {vdd}",
        "",
        f"vref ref_src 0 pulse(0 {vdd} {SETTLING_START:.6e} {EDGE:.6e} {EDGE:.6e} {high:.6e} {PERIOD:.6e})",
        "xrefbuf ref ref_src vddb 0 sg13g2_buf_2",
        f"vpreset preset_src 0 pulse({vdd} 0 {release:.6e} {EDGE:.6e} {EDGE:.6e} 1 2)",
        "xpresetbuf preset preset_src vddb 0 sg13g2_buf_1",
        tie("en", 1),
        tie("icp0", icp & 1),
        tie("icp1", icp >> 1),
        *[tie(f"band{bit}", value) for bit, value in enumerate(bits)],
        "",
        "* oscillator and dividers",
        "* phase counts feedback cycles, so its current is the vco frequency over 30",
        f"bphase 0 phase i = pwl(v(vtune), {rate})",
        "cphase phase 0 1",
        f"brate rate 0 v = pwl(v(vtune), {scaled})",
        "* every feedback edge is the corner of a pulse placed by the control loop, because",
        "* a corner is a breakpoint and an edge computed from phase alone would be stepped over",
        f"vfb fb_src 0 pulse(0 0 1.5n {EDGE:.6e} {EDGE:.6e} {high:.6e} 1)",
        "* the detector's balance follows the edge rate at its inputs, so both are driven and",
        "* loaded as in rudil",
        "xfbbuf fb fb_src vddb 0 sg13g2_buf_2",
        "",
        "* detector, pump, filter, window and bias",
        "xbias vdd 0 en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias",
        "xpfd vdd 0 ref fb preset up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb vtune iref_cp icp0 icp1 en cp",
        "xlpf vdd 0 vtune preset vtap_lo vtap_hi lpf",
        "xvwin vdd 0 vtune vtap_lo vtap_hi vlow vhigh en vwin",
        "",
        "* loads of the loop, with both banks as their measured capacitance on vtune",
        f"cbanks vtune 0 {load:.5e}",
        "xdivref vdd 0 ref clk_ref100 clk_ref100b div2",
        "xdivfb vdd 0 fb clk_fb100 clk_fb100b div2",
        "cwire_vtune vtune 0 30f",
        "cwire_ref ref 0 10f",
        "cwire_fb fb 0 10f",
        "",
        ".ic v(phase)=0",
        "* the pump's charge in a cycle is a small difference of two large ones, and the default",
        "* tolerance leaves about 5 fc a cycle of error in it, worth 15 ps of static phase error",
        f".option reltol={SETTLING_RELTOL:g}",
        *SOURCE_STEPPING,
        f".tran 1p {stop:.6e} 0 {SETTLING_MAX_STEP:.4e}",
        ".save " + " ".join(probes) + " v(ref_src) v(fb_src) v(phase) v(rate)",
        *settling_control(vdd, delay, SETTLING_HOLD_CYCLES, name, probes),
        ".end",
    ]
    return "\n".join(lines) + "\n", place


def cycles_control(vdd, target, buffer_delay, name, probes):
    """Control lines that read the oscillator's period at the end of the start-up, run the
    reference at a thirtieth of its frequency, place it so that its first compared edge
    leads a feedback edge by target, and stop the run just after the last compared edge."""
    half = vdd / 2
    window = STARTUP - START_WINDOW
    earliest = STARTUP + PERIOD / 2 + 0.4e-9
    return [
        ".control",
        "set filetype=binary",
        "set numdgt=12",
        f"stop when time > {STARTUP:.6e}",
        "run",
        f"meas tran vco_first when v(xdut.vco_p)=v(xdut.vco_n) rise=1 td={window:.6e}",
        f"meas tran vco_last when v(xdut.vco_p)=v(xdut.vco_n) rise={START_PERIODS + 1} td={window:.6e}",
        f"meas tran fb_seen when v(xdut.fb)={half:.4f} rise=1 td={STARTUP - 1.1 * PERIOD:.6e}",
        f"let reference_period = {RATIO} * (vco_last - vco_first) / {START_PERIODS}",
        f"let fb_next = fb_seen + reference_period * ceil(({earliest:.6e} - fb_seen) / reference_period)",
        f"let closing = fb_next - {target:.6e} - {buffer_delay + EDGE / 2:.6e}",
        # the reference sits high through the start-up, so its first edge is the fall that
        # releases the detector, and the rise half a period later is the first comparison
        "let reference = vector(7) * 0",
        f"let reference[0] = {vdd}",
        "let reference[2] = closing - reference_period / 2",
        f"let reference[3] = {EDGE:.4e}",
        f"let reference[4] = {EDGE:.4e}",
        f"let reference[5] = reference_period / 2 - {EDGE:.4e}",
        "let reference[6] = reference_period",
        "alter @vref[pulse] = reference",
        f"let finish = closing + {CYCLES - 1} * reference_period + {CYCLES_TAIL:.4e}",
        "echo reference_period $&reference_period",
        "delete all",
        "stop when time > $&finish",
        "resume",
        f"write {name}.raw " + " ".join(probes),
        ".endc",
    ]


def cycles_deck(env, code, icp, vtune, kick, control, stop, probes):
    vdd = float(env["SIGNOFF_VDD"])
    bits = [(code >> bit) & 1 for bit in range(4)]
    lines = [
        f"rudil ten cycles in lock, band {code}",
        *includes(env, PARENTS),
        "",
        f"vsupply vdd 0 {vdd}",
        f"vbench vddb 0 {vdd}",
        "",
        "* the reference stays high until the stop, so the detector stays held after preset falls",
        f"vref ref_src 0 pulse({vdd} {vdd} {STARTUP + 0.1e-9:.6e} {EDGE:.6e} {EDGE:.6e} 1n {PERIOD:.6e})",
        "xrefbuf ref ref_src vddb 0 sg13g2_buf_2",
        f"vpreset preset_src 0 pulse({vdd} 0 20p {EDGE:.6e} {EDGE:.6e} 1 2)",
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
        "* filter at the settled vtune, oscillator kicked",
        f".ic v(vtune)={vtune:.5f} v(xdut.xlpf.zero)={vtune:.5f} v(xdut.vco_p)={vdd + kick:.3f}",
        "* 1 gohm from every node keeps the operating point well posed at 1 na, far below the pump's current",
        ".option rshunt=1e9",
        *SOURCE_STEPPING,
        f".tran 1p {stop:.6e} 0 {1 / (RATIO * F_REF * WHOLE_DECK_STEPS):.4e}",
        ".save " + " ".join(probes),
        *control,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(env, name, text, probes):
    folder = Path(env["SIGNOFF_DIR"])
    log, cpu = ngspice.run(folder, name, text)
    vectors = measure.read_raw(folder / f"{name}.raw", probes)
    print(f"# {name}: {cpu:.0f} s cpu, {len(vectors['time'])} points", file=sys.stderr)
    return vectors, log, cpu


def comparisons(grid, ref, preset, vdd, after):
    """Reference edges that the detector compares: those after the first falling reference
    edge that follows the fall of preset."""
    half = vdd / 2
    released = measure.crossings(grid, preset, half, rising=False)
    released = released[released > after]
    if len(released) == 0:
        raise MeasureError("preset never falls")
    falls = measure.crossings(grid, ref, half, rising=False)
    falls = falls[falls > released[0]]
    if len(falls) == 0:
        raise MeasureError("no falling reference edge after preset")
    rises = measure.crossings(grid, ref, half)
    return rises[rises > falls[0]]


def logged(log, name):
    found = [line.split()[-1] for line in log.splitlines() if line.startswith(name + " ")]
    if len(found) != 1:
        raise BenchError(f"the run reported {name} {len(found)} times")
    return float(found[0])


def settling_run(env, parameters, model, code):
    vdd = float(env["SIGNOFF_VDD"])
    load, load_spread = bank_load(env, model, code)
    text, place = settling_deck(env, parameters, code, "settling", load)
    wave, log, cpu = simulate(env, "settling", text, SETTLING_PROBES)
    grid = wave["time"]
    buffer_delay = logged(log, "buffer_delay")
    if not 5e-12 < buffer_delay < 300e-12:
        raise BenchError(f"reference buffer delay {buffer_delay * 1e12:.1f} ps is implausible")

    ref = comparisons(grid, wave["v(ref)"], wave["v(preset)"], vdd, place)
    fb = measure.crossings(grid, wave["v(fb)"], vdd / 2)
    times, errors = measure.phase_errors(ref, fb, PERIOD)
    if len(errors) < 2 * SETTLE_CYCLES or times[0] != ref[0]:
        raise BenchError(f"the settling run gave {len(errors)} comparisons, or lost the first")
    up = measure.pulses(grid, wave["v(up)"], vdd / 2)
    down = measure.pulses(grid, wave["v(dn)"], vdd / 2)
    widths = measure.width_difference(times[-SETTLE_CYCLES:], up, down, PERIOD)

    vtune = wave["v(vtune)"]
    result = {
        "times": times,
        "errors": errors,
        "first": float(errors[0]),
        "static": float(np.mean(errors[-SETTLE_CYCLES:])),
        "width_equilibrium": float(np.mean(widths)),
        "peak": measure.peak_after_first(errors),
        "settling": measure.settling_time(times, errors, times[0], STEP, SETTLE_CYCLES, SETTLE_SHARE),
        "vtune_start": float(np.interp(times[0] - PERIOD, grid, vtune)),
        "vtune_end": float(np.mean(np.interp(times[-SETTLE_CYCLES:] - PERIOD / 2, grid, vtune))),
        "buffer_delay": buffer_delay,
        "bank_load": load,
        "bank_load_spread": load_spread,
        "held": divider_held(model, code, vtune[grid >= times[0] - PERIOD]),
        "cpu": cpu,
    }
    result["step_applied"] = abs(result["first"] - STEP) < FIRST_SHARE * STEP
    result["settled"] = measure.settled(errors, STEP, SETTLE_CYCLES, SETTLE_SHARE, STATIC_LIMIT)
    result["passed"] = bool(result["step_applied"] and result["settled"] and result["held"])
    return result


def failed_start(log_path, error):
    """Whether a run failed while the oscillator was starting, where another kick may get past."""
    if isinstance(error, OperatingPointError):
        return True
    try:
        found = re.search(r"timestep too small; time = ([^,\s]+),", Path(log_path).read_text(), re.I)
    except OSError:
        return False
    return found is not None and float(found.group(1)) < STARTUP


def whole_deck(env, code, icp, vtune, name, control, stop, probes, kicks):
    """Run the whole deck from the first kick that gets the oscillator started."""
    for kick in kicks:
        text = cycles_deck(env, code, icp, vtune, kick, control, stop, probes)
        try:
            wave, log, cpu = simulate(env, name, text, probes)
            return kick, wave, log, cpu
        except BenchError as error:
            if not failed_start(Path(env["SIGNOFF_DIR"]) / f"{name}.log", error):
                raise
            print(f"# {error}; trying another start", file=sys.stderr)
    raise BenchError(f"the whole deck did not start from {len(kicks)} kicks")


def reference_frequency(ref_edges):
    """Frequency of the reference from its compared edges, which must lie within 0.5% of 200 MHz."""
    frequency = 1 / measure.mean_period(ref_edges)
    if abs(frequency / F_REF - 1) > LARGEST_START_ERROR:
        raise MeasureError(f"the whole deck runs at {frequency * RATIO / 1e9:.5f} GHz at the settled vtune, "
                           f"over {LARGEST_START_ERROR:.1%} from the target")
    return frequency


def lock_balance(model, code, icp, cycles=20):
    """Phase error that the model fitted at this corner holds in lock on band code: the
    balance that the ten cycles' offset is counted from. The settling run may stop on
    the loop's slow tail up to SETTLED_STATIC away from it, on either side."""
    model.band = code
    model.icp = icp
    _, errors = model.step_response(0.0, cycles, start="lock")
    errors = np.asarray(errors, dtype=float)
    if errors.size != cycles or not np.all(np.isfinite(errors)):
        raise MeasureError("the model gave no balance in lock")
    return float(np.mean(errors))


def cycles_run(env, code, icp, settled, balance):
    """Ten reference cycles on the whole deck from the settled vtune, with the reference
    placed OFFSET from the balance."""
    vdd = float(env["SIGNOFF_VDD"])
    target = balance + OFFSET
    control = cycles_control(vdd, target, settled["buffer_delay"], "cycles", CYCLES_PROBES)
    stop = STARTUP + (CYCLES + 0.5) * PERIOD * (1 + LARGEST_START_ERROR) + 0.4e-9 + 2 * CYCLES_TAIL
    _, wave, _, cpu = whole_deck(env, code, icp, settled["vtune_end"], "cycles", control, stop, CYCLES_PROBES, KICKS)
    grid = wave["time"]

    ref = comparisons(grid, wave["v(ref)"], wave["v(preset)"], vdd, 0.0)
    fb = measure.crossings(grid, wave["v(xdut.fb)"], vdd / 2)
    times, errors = measure.phase_errors(ref, fb, PERIOD)
    if len(errors) < CYCLES or times[0] != ref[0]:
        raise BenchError(f"the transistor run gave {len(errors)} comparisons, or lost the first")
    times, errors = times[:CYCLES], errors[:CYCLES]
    reference = reference_frequency(times)

    vco = measure.crossings(grid, wave["v(xdut.vco_p)"] - wave["v(xdut.vco_n)"], 0.0)
    ilfd = measure.crossings(grid, wave["v(xdut.ilfd_p)"] - wave["v(xdut.ilfd_n)"], 0.0)
    compared = times + errors
    fb_held, fb_counts = measure.ratio_by_phase(vco, compared, RATIO)
    divided = ilfd[(ilfd >= compared[0]) & (ilfd <= compared[-1])]
    ilfd_held, ilfd_counts = measure.ratio_by_phase(vco, divided, 3)
    period_error = measure.mean_period(compared) * reference - 1

    up = measure.pulses(grid, wave["v(xdut.up)"], vdd / 2)
    down = measure.pulses(grid, wave["v(xdut.dn)"], vdd / 2)
    widths = measure.width_difference(times, up, down, PERIOD)
    # the start-up of the oscillator kicks vtune through the varactors, and the kick decays
    # into c1 during these cycles, so the slope is read on the c1 side of the filter resistor
    integral = wave["v(xdut.xlpf.zero)"]
    before = float(np.interp(times[0] - VTUNE_SAMPLE, grid, integral))
    after = float(np.interp(times[-1] - VTUNE_SAMPLE, grid, integral))
    vtune_slope = (after - before) / (times[-1] - times[0])
    phase_offset = float(np.mean(errors)) - balance
    width_offset = float(np.mean(widths)) - settled["width_equilibrium"]
    sign = measure.correction_sign(phase_offset, width_offset, vtune_slope, LEAST_OFFSET)

    result = {
        "errors": errors,
        "fb_counts": fb_counts,
        "ilfd_counts": ilfd_counts,
        "fb_held": fb_held,
        "ilfd_held": ilfd_held,
        "period_error": period_error,
        "phase_offset": phase_offset,
        "width_offset": width_offset,
        "vtune_slope": vtune_slope,
        "sign": sign,
        "power": measure.average_power(grid, wave["i(vsupply)"], vdd, times[0], times[-1]),
        "reference": reference,
        "cpu": cpu,
    }
    result["passed"] = bool(fb_held and ilfd_held and abs(period_error) <= PERIOD_TOLERANCE and sign == 1)
    return result


def model_error(model, code, icp, settled):
    """Largest difference of the model's response from the settling run's, as a share of the step."""
    model.band = code
    model.icp = icp
    _, response = model.step_response(STEP, len(settled["errors"]), start="preset",
                                      vtune_start=settled["vtune_start"])
    return measure.largest_difference(settled["errors"], response, least=2 * SETTLE_CYCLES) / STEP


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(env, parameters):
    try:
        return runs(env, parameters)
    except MeasureError as problem:
        raise BenchError(f"loop runs: {problem}") from None


def runs(env, parameters):
    model = Loop(parameters, f_ref_hz=F_REF)
    parameters = model.parameters
    vdd = float(env["SIGNOFF_VDD"])
    code = choose_band(model, vdd / 2)
    icp = int(parameters["pump"]["code"])

    settled = settling_run(env, parameters, model, code)
    np.savetxt(Path(env["SIGNOFF_DIR"]) / "settling_error.csv", np.column_stack([settled["times"], settled["errors"]]),
               delimiter=",", header="time_s,phase_error_s", comments="")
    print(f"# settling run: first {settled['first'] * 1e12:.1f} ps, static {settled['static'] * 1e12:.1f} ps, "
          f"peak {settled['peak'] * 1e12:.1f} ps, {len(settled['errors'])} comparisons", file=sys.stderr)
    balance = lock_balance(Loop(parameters, f_ref_hz=F_REF), code, icp)
    cycles = cycles_run(env, code, icp, settled, balance)
    print(f"# ten cycles: errors {np.round(cycles['errors'] * 1e12, 1).tolist()} ps, "
          f"counts {sorted(set(cycles['fb_counts'].tolist()))} and {sorted(set(cycles['ilfd_counts'].tolist()))}",
          file=sys.stderr)
    agreement = model_error(Loop(parameters, f_ref_hz=F_REF), code, icp, settled)

    figures = {
        "locked": int(settled["passed"] and cycles["passed"]),
        "model_error_pct": 100 * agreement,
        "power_mw": 1e3 * cycles["power"],
        "settling_locked": int(settled["passed"]),
        "cycles_locked": int(cycles["passed"]),
        "band_code": code,
        "initial_error_ps": 1e12 * settled["first"],
        "static_error_ps": 1e12 * settled["static"],
        "peak_error_ps": 1e12 * settled["peak"],
        "settling_ns": 1e9 * settled["settling"],
        "settling_cycles": len(settled["errors"]),
        "vtune_end_v": settled["vtune_end"],
        "divider_held": int(settled["held"]),
        "bank_load_ff": 1e15 * settled["bank_load"],
        "bank_load_spread_ff": 1e15 * settled["bank_load_spread"],
        "cycles_reference_error_ppm": 1e6 * (cycles["reference"] / F_REF - 1),
        "cycles_balance_ps": 1e12 * balance,
        "cycles_first_error_ps": 1e12 * cycles["errors"][0],
        "cycles_period_error_ppm": 1e6 * cycles["period_error"],
        "cycles_phase_offset_ps": 1e12 * cycles["phase_offset"],
        "cycles_width_offset_ps": 1e12 * cycles["width_offset"],
        "cycles_vtune_slope_mv_per_us": 1e-3 * cycles["vtune_slope"],
        "cycles_correction_sign": cycles["sign"],
        "settling_cpu_s": settled["cpu"],
        "cycles_cpu_s": cycles["cpu"],
        "cpu_s": cpu_seconds(),
    }
    ngspice.print_figures(figures)
    return figures
