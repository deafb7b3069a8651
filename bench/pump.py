import os
import sys
from pathlib import Path

import numpy as np

import measure_pump as measure
from measure_pump import MeasureError
import ngspice
from ngspice import BenchError, kit_cells

ROOT = Path(os.getcwd())
PARENTS = ["analog/coil.spice", "analog/vco.spice"]

FREF = 200e6
PERIOD = 1 / FREF
EDGE = 30e-12
FIRST_EDGE = 1.5e-9
ICP_CODE = 1
ICP_NOMINAL = 350e-6
LOCK_POINTS = (0.35, 0.6, 0.85)
# the balance moves by under 3 ps over the window at typical, so a mismatch sample runs 0.6 V alone
SAMPLE_POINTS = (0.6,)

# offsets are fb minus ref at the detector pins, at half supply
CENTRE = 5e-12
STEP = 15e-12
SIGNS = (1, -1, -1, 1)
BEFORE = 0.5e-9
AFTER = 2.5e-9

REACH = 0.5e-9

# the start run releases hold between a reference edge and a feedback edge 1.5 ns later, far
# enough apart that the detector's own reset delay cannot hide a release that is not retimed
START_FEEDBACK = 2.0e-9
START_LEAD = 1.5e-9

WIRE_CLOCK = "10f"
WIRE_VTUNE = "30f"

WINDOW_POINTS = (0.25, 0.5, 0.75)
TAPS = (0.35 / 1.2, 0.85 / 1.2)

VCO_CODE = 8
VCO_POINTS = (0.55, 0.65)
VCO_STOP = 4e-9
VCO_SETTLE = 2e-9
VCO_STEP = 1 / (6.5e9 * 50)


def includes(env):
    # the kit's cells come after the netlist, whose own copies ngspice keeps as the first definitions
    return [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"', f'.include "{kit_cells()}"']


def simulate(env, name, text, columns, cpu):
    folder = Path(env["SIGNOFF_DIR"])
    _, seconds = ngspice.run(folder, name, text)
    cpu.append(seconds)
    print(f"# {name}: {seconds:.1f} s cpu", file=sys.stderr)
    data = folder / f"{name}.txt"
    try:
        result = measure.read_columns(data, columns)
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None
    data.unlink()
    return result


def band_sources(vdd, code):
    return [f"vband{bit} band{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(4)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def clock_source(vdd, rises, start_high=False, inverted=False):
    """Pulses rising at the given times, each high for half a period."""
    low, high = (vdd, 0) if inverted else (0, vdd)
    points = [(0, high), (0.2e-9, high), (0.2e-9 + EDGE, low)] if start_high else [(0, low)]
    for rise in rises:
        points += [(rise, low), (rise + EDGE, high), (rise + PERIOD / 2, high), (rise + PERIOD / 2 + EDGE, low)]
    return pwl(points)


def detector_inputs(vdd, reference, feedback):
    """ref and fb driven and loaded as in rudil: a kit buffer on each, the logic-clock divide-by-2s and wires."""
    return [
        f"vrefsource refin 0 {reference}",
        "xrefbuffer ref refin vdd 0 sg13g2_buf_2",
        f"cwire_ref ref 0 {WIRE_CLOCK}",
        "xrefdivider vdd 0 ref clk_ref100 clk_ref100b div2",
        "* a kit inverter stands for the output stage of div5, which drives the fb buffer",
        f"vfbsource fbin 0 {feedback}",
        "xfbdriver fb_divider fbin vdd 0 sg13g2_inv_1",
        "xfbbuffer fb fb_divider vdd 0 sg13g2_buf_2",
        f"cwire_fb fb 0 {WIRE_CLOCK}",
        "xfbdivider vdd 0 fb clk_fb100 clk_fb100b div2",
    ]


def held_detector(vdd):
    # the detector starts held, so every one of its nodes has a known level for the operating point
    nodes = {"rst": 0, "held": vdd, "qu": 0, "qd": 0, "qun": vdd, "qdn": vdd, "rsth": vdd, "nu": 0, "nd": 0}
    return ".nodeset " + " ".join(f"v(xpfd.{node})={level}" for node, level in nodes.items())


def transient(stop, step, name, vectors):
    return [
        f".tran {step} {stop:.6e} 0 50p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]


def start_deck(env, name):
    vdd = float(env["SIGNOFF_VDD"])
    reference = START_FEEDBACK - START_LEAD
    release = reference + 0.5e-9
    lines = [
        f"detector start and edge timing {name}",
        *includes(env),
        "",
        f"vsupply vdd 0 {vdd}",
        f"vholdsource holdin 0 pwl(0 {vdd} {release:.6e} {vdd} {release + EDGE:.6e} 0)",
        "xholdbuffer hold holdin vdd 0 sg13g2_buf_1",
        "",
        *detector_inputs(vdd, clock_source(vdd, [reference]), clock_source(vdd, [START_FEEDBACK], inverted=True)),
        "",
        "xpfd vdd 0 ref fb hold up upb dn dnb pfd",
        *[f"xload{node} load{node} {node} vdd 0 sg13g2_inv_1" for node in ("up", "upb", "dn", "dnb")],
        "",
        held_detector(vdd),
        ".option rshunt=1e9",
        ".option reltol=1e-4",
        *transient(reference + PERIOD / 2 + 1.5e-9, "20p", name, ["v(ref)", "v(fb)", "v(up)", "v(dn)"]),
    ]
    return "\n".join(lines) + "\n"


def detector_start(env, cpu):
    """Check that a release between a reference edge and its feedback edge leaves the detector quiet.

    The release waits for the next falling reference edge, so neither edge of the pair may pulse.
    Returns fb minus ref at the pins for edges of the two sources that coincide."""
    name = "detector_start"
    vdd = float(env["SIGNOFF_VDD"])
    columns = simulate(env, name, start_deck(env, name), ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)"], cpu)
    time = columns["time"]
    ref = measure.rising_edges(time, columns["v(ref)"], vdd / 2)
    fb = measure.rising_edges(time, columns["v(fb)"], vdd / 2)
    try:
        offset = measure.edge_offsets(ref, fb, [START_FEEDBACK - START_LEAD / 2], START_LEAD * 2 / 3)[0] - START_LEAD
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None
    for pulse in ("v(up)", "v(dn)"):
        if np.max(columns[pulse]) > vdd / 2:
            raise BenchError(f"{name}: {pulse} pulsed after a release between a reference edge and its feedback edge")
    return offset


def window_deck(env, name):
    vdd = float(env["SIGNOFF_VDD"])
    first, last = WINDOW_POINTS[0] * vdd, WINDOW_POINTS[-1] * vdd
    step = (WINDOW_POINTS[1] - WINDOW_POINTS[0]) * vdd
    lines = [
        f"window comparator polarity {name}",
        *includes(env),
        "",
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "vpreset preset 0 0",
        "vcontrol vctrl 0 0",
        "xlpf vdd 0 vctrl preset vtap_lo vtap_hi lpf",
        "xvwin vdd 0 vctrl vtap_lo vtap_hi vlow vhigh en vwin",
        "",
        ".option rshunt=1e9",
        f".dc vcontrol {first:.4f} {last + step / 2:.4f} {step:.4f}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt v(vctrl) v(vlow) v(vhigh)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def window_polarity(env, cpu):
    name = "window_polarity"
    vdd = float(env["SIGNOFF_VDD"])
    columns = simulate(env, name, window_deck(env, name), ["v(vctrl)", "v(vlow)", "v(vhigh)"], cpu)
    if len(columns["v(vctrl)"]) != len(WINDOW_POINTS):
        raise BenchError(f"{name}: {len(columns['v(vctrl)'])} points where {len(WINDOW_POINTS)} were swept")
    try:
        return measure.window_flags(columns["v(vctrl)"], columns["v(vlow)"], columns["v(vhigh)"],
                                    TAPS[0] * vdd, TAPS[1] * vdd, vdd / 2)
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None


def vco_deck(env, name, code, vtune):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f"vco gain code {code} vtune {vtune}",
        *includes(env),
        *[f'.include "{ROOT / part}"' for part in PARENTS],
        "",
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vtune vtune 0 {vtune}",
        *band_sources(vdd, code),
        "",
        "xbias vdd 0 en nbias nbias_ilfd vinj nbias_c2c iref_cp bias",
        "xpumpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=8u l=2u",
        "xdut vdd 0 outp outn vtune band0 band1 band2 band3 nbias en vco",
        "* the divider's core, disabled with its tank at the supply, as the VCO's load: its injection input as drawn",
        "xinput vdd 0 outp outn vdd vdd nbias_ilfd vinj 0 ilfd_core",
        "",
        "* start-up kick",
        "ikick outp outn pwl(0 0 0.1n 0 0.15n 0.5m 0.2n 0)",
        "",
        f".tran {VCO_STEP:.4e} {VCO_STOP:.4e} 0 {VCO_STEP:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt v(outp) v(outn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vco_frequency(env, code, vtune, cpu):
    name = f"vco_code{code:02d}_v{round(vtune * 1000):04d}"
    columns = simulate(env, name, vco_deck(env, name, code, vtune), ["time", "v(outp)", "v(outn)"], cpu)
    differential = columns["v(outp)"] - columns["v(outn)"]
    if np.ptp(differential[columns["time"] >= VCO_SETTLE]) < 0.1:
        raise BenchError(f"{name}: the VCO does not oscillate")
    try:
        return measure.frequency(columns["time"], differential, VCO_SETTLE, VCO_STOP)
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None


def equilibrium_deck(env, name, vctrl, rises, fb_rises):
    vdd = float(env["SIGNOFF_VDD"])
    stop = FIRST_EDGE + (len(rises) - 1) * PERIOD + AFTER + 0.05e-9
    lines = [
        f"pump equilibrium {name}",
        *includes(env),
        "",
        f"vsupply vdd 0 {vdd}",
        f"vpump vdd_pump 0 {vdd}",
        f"vbiassupply vdd_bias 0 {vdd}",
        f"ven en 0 {vdd}",
        "vpreset preset 0 0",
        f"vicp0 icp0 0 {vdd if ICP_CODE & 1 else 0}",
        f"vicp1 icp1 0 {vdd if ICP_CODE & 2 else 0}",
        *band_sources(vdd, VCO_CODE),
        f"vholdsource holdin 0 pwl(0 {vdd} 0.05n {vdd} {0.05e-9 + EDGE:.4e} 0)",
        "xholdbuffer hold holdin vdd 0 sg13g2_buf_1",
        "",
        *detector_inputs(vdd, clock_source(vdd, rises, start_high=True), clock_source(vdd, fb_rises, inverted=True)),
        "",
        "xbias vdd_bias 0 en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias",
        "xpfd vdd 0 ref fb hold up upb dn dnb pfd",
        "xcp vdd_pump 0 up upb dn dnb pump_out iref_cp icp0 icp1 en cp",
        "vmeter pump_out vctrl 0",
        "xlpf vdd 0 vctrl preset vtap_lo vtap_hi lpf",
        "xvwin vdd 0 vctrl vtap_lo vtap_hi vlow vhigh en vwin",
        f"cwire_vtune vctrl 0 {WIRE_VTUNE}",
        "",
        "* both banks' varactors load vtune; their tank nodes sit at the supply",
        "xvcobank vdd vdd vctrl band0 band1 band2 band3 vdd 0 vco_bank",
        "xilfdbank vdd vdd vctrl band0 band1 band2 band3 vdd 0 ilfd_bank",
        "",
        f".ic v(vctrl)={vctrl} v(xlpf.zero)={vctrl}",
        held_detector(vdd),
        "* 1 gohm from every node keeps the operating point well posed, so gmin stepping holds the initial condition",
        ".option rshunt=1e9",
        "* the net charge is a small difference of two large ones and needs the tighter tolerance",
        ".option reltol=1e-4",
        *transient(stop, "100p", name, ["v(vctrl)", "i(vmeter)", "v(ref)", "v(fb)", "i(vpump)", "i(vbiassupply)"]),
    ]
    return "\n".join(lines) + "\n"


def equilibrium(env, vctrl, edge_offset, cpu):
    """Balance offset, slope, ripple and supply power at one control voltage."""
    name = f"pump_v{round(vctrl * 1000):04d}"
    vdd = float(env["SIGNOFF_VDD"])
    nominal = FIRST_EDGE + PERIOD * np.arange(len(SIGNS))
    wanted = CENTRE + STEP * np.array(SIGNS)
    rises = nominal + edge_offset - wanted
    names = ["time", "v(vctrl)", "i(vmeter)", "v(ref)", "v(fb)", "i(vpump)", "i(vbiassupply)"]
    columns = simulate(env, name, equilibrium_deck(env, name, vctrl, rises, nominal), names, cpu)
    time = columns["time"]
    vtune = columns["v(vctrl)"]
    if np.min(vtune) < vctrl - 0.05 or np.max(vtune) > vctrl + 0.05:
        raise BenchError(f"{name}: the control voltage left {vctrl} V by over 50 mV")
    ref = measure.rising_edges(time, columns["v(ref)"], vdd / 2)
    fb = measure.rising_edges(time, columns["v(fb)"], vdd / 2)
    try:
        offsets = measure.edge_offsets(ref, fb, nominal, REACH)
        if np.max(np.abs(offsets - wanted)) > 10e-12:
            raise MeasureError(f"offsets {np.round(offsets * 1e12, 1)} ps missed {np.round(wanted * 1e12, 1)} ps")
        charges = measure.cycle_charges(time, columns["i(vmeter)"], nominal - BEFORE, BEFORE + AFTER)
        offset, slope = measure.balance(offsets, charges, SIGNS, ICP_NOMINAL)
        start, cycles = nominal[0] - BEFORE, len(SIGNS) - 1
        ripple = measure.fourier_peak(time, vtune, start, PERIOD, cycles)
        pump = -measure.charge_per_cycle(time, columns["i(vpump)"], start, PERIOD, cycles) * FREF * vdd
        bias = -measure.charge_per_cycle(time, columns["i(vbiassupply)"], start, PERIOD, cycles) * FREF * vdd
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None
    print(f"# {name}: " + ", ".join(f"{o * 1e12:+.2f} ps {q * 1e15:+.3f} fC" for o, q in zip(offsets, charges))
          + f"; balance {offset * 1e12:+.2f} ps, {slope * 1e3:.3f} fC/ps, ripple {ripple * 1e3:.3f} mV", file=sys.stderr)
    return offset, slope, ripple, pump, bias


def run(env):
    cpu = []
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    for point, low, high in window_polarity(env, cpu):
        print(f"# vctrl {point:.3f} V: vlow {low}, vhigh {high}", file=sys.stderr)
    edge_offset = detector_start(env, cpu)
    print(f"# detector quiet through a straddled release; fb lags ref by {edge_offset * 1e12:.1f} ps "
          "for coincident source edges", file=sys.stderr)

    results = {vctrl: equilibrium(env, vctrl, edge_offset, cpu) for vctrl in (SAMPLE_POINTS if sample else LOCK_POINTS)}
    errors = [result[0] for result in results.values()]
    phase_error, _ = measure.worst(errors)
    middle = results.get(0.6, next(iter(results.values())))
    figures = {
        "phase_error_ps": abs(phase_error) * 1e12,
        "phase_offset_ps": phase_error * 1e12,
        "pump_gain_ua": min(result[1] for result in results.values()) * 1e6,
        "pump_power_mw": middle[3] * 1e3,
        "bias_power_mw": middle[4] * 1e3,
    }

    # the spur is judged at the corners alone, so a mismatch sample skips the oscillator runs
    if not sample:
        low, high = (vco_frequency(env, VCO_CODE, vtune, cpu) for vtune in VCO_POINTS)
        kvco = (high - low) / (VCO_POINTS[1] - VCO_POINTS[0])
        if kvco <= 0:
            raise BenchError(f"the VCO gain at code {VCO_CODE} is not positive ({kvco / 1e6:.1f} MHz/V)")
        ripples = [result[2] for result in results.values()]
        spur, _ = measure.worst([measure.spur_dbc(kvco, ripple, FREF) for ripple in ripples], key=lambda value: value)
        figures |= {"spur_dbc": spur, "ripple_mv": max(ripples) * 1e3, "kvco_mhz_per_v": kvco / 1e6}
    figures["cpu_s"] = sum(cpu)
    ngspice.print_figures(figures)


if __name__ == "__main__":
    sys.exit(ngspice.main("pump", run, (MeasureError,)))
