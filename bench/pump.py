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
FIRST_EDGE = 2e-9
SETTLE_CYCLES = 1.5
CYCLES = 2
LOCK_POINTS = (0.35, 0.6, 0.85)
ICP_CODE = 1
ICP_NOMINAL = 300e-6
# charge a second of offset near balance, a little under the pump current
SLOPE = 0.8 * ICP_NOMINAL
SEARCH_RUNS = 3
TOLERANCE = ICP_NOMINAL * 0.1e-12

TARGET = 6.0e9
START_CODE = 8
KVCO_SPAN = 0.1
VCO_STOP = 10e-9
VCO_SETTLE = 3e-9
VCO_STEP = 1 / (6.5e9 * 50)
# the divider's injection input, 66 fF of cap_cmim on each output
VCO_LOAD = "w=6.63u l=6.63u"



def includes(env):
    # the kit's cells come after the netlist, whose own copies ngspice keeps as the first definitions
    return [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"', f'.include "{kit_cells()}"']


def simulate(env, name, text, columns):
    folder = Path(env["SIGNOFF_DIR"])
    _, cpu = ngspice.run(folder, name, text)
    data = folder / f"{name}.txt"
    try:
        result = measure.read_columns(data, columns)
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None
    data.unlink()
    return result, cpu


def band_sources(vdd, code):
    return [f"vband{bit} band{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(4)]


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
        f"xloadp outp 0 cap_cmim {VCO_LOAD}",
        f"xloadn outn 0 cap_cmim {VCO_LOAD}",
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
    columns, seconds = simulate(env, name, vco_deck(env, name, code, vtune), ["time", "v(outp)", "v(outn)"])
    cpu.append(seconds)
    differential = columns["v(outp)"] - columns["v(outn)"]
    if np.ptp(differential[columns["time"] >= VCO_SETTLE]) < 0.1:
        raise BenchError(f"{name}: the VCO does not oscillate")
    try:
        return measure.frequency(columns["time"], differential, VCO_SETTLE, VCO_STOP)
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None


def nearest_code(env, cpu):
    """Band code whose frequency at 0.6 V lies nearest the target, in at most four runs."""
    found = {START_CODE: vco_frequency(env, START_CODE, 0.6, cpu)}
    # a higher code adds bank capacitance and lowers the frequency
    neighbour = START_CODE - 1 if found[START_CODE] < TARGET else START_CODE + 1
    found[neighbour] = vco_frequency(env, neighbour, 0.6, cpu)
    step = abs(found[START_CODE] - found[neighbour])
    if step <= 0:
        raise BenchError("two band codes give the same frequency")
    for _ in range(2):
        best = min(found, key=lambda code: abs(found[code] - TARGET))
        guess = best + round((found[best] - TARGET) / step)
        guess = min(max(guess, 0), 15)
        if guess in found:
            break
        found[guess] = vco_frequency(env, guess, 0.6, cpu)
    return min(found, key=lambda code: abs(found[code] - TARGET)), found


def equilibrium_deck(env, name, code, vctrl, offset):
    vdd = float(env["SIGNOFF_VDD"])
    low = "0"
    high = f"{vdd}"
    width = PERIOD / 2 - EDGE
    stop = FIRST_EDGE + (SETTLE_CYCLES + CYCLES + 0.5) * PERIOD
    lines = [
        f"pump equilibrium vctrl {vctrl} offset {offset * 1e12:.3f} ps",
        *includes(env),
        "",
        f"vsupply vdd 0 {vdd}",
        f"vpump vdd_pump 0 {vdd}",
        f"vbiassupply vdd_bias 0 {vdd}",
        f"ven en 0 {vdd}",
        "vpreset preset 0 0",
        f"vicp0 icp0 0 {high if ICP_CODE & 1 else low}",
        f"vicp1 icp1 0 {high if ICP_CODE & 2 else low}",
        *band_sources(vdd, code),
        "",
        "* clocks, each through a kit inverter",
        f"vrefsource refin 0 pulse({vdd} 0 {FIRST_EDGE:.4e} {EDGE:.4e} {EDGE:.4e} {width:.4e} {PERIOD:.4e})",
        f"vfbsource fbin 0 pulse({vdd} 0 {FIRST_EDGE + offset:.4e} {EDGE:.4e} {EDGE:.4e} {width:.4e} {PERIOD:.4e})",
        "xrefinverter ref refin vdd 0 sg13g2_inv_1",
        "xfbinverter fb fbin vdd 0 sg13g2_inv_1",
        "",
        "xbias vdd_bias 0 en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias",
        "xpfd vdd 0 ref fb preset up upb dn dnb pfd",
        "xcp vdd_pump 0 up upb dn dnb pump_out iref_cp icp0 icp1 en cp",
        "vmeter pump_out vctrl 0",
        "xlpf vdd 0 vctrl preset vtap_lo vtap_hi lpf",
        "xvwin vdd 0 vctrl vtap_lo vtap_hi vlow vhigh en vwin",
        "",
        "* the VCO bank's varactors load vtune; its tank nodes sit at the supply",
        "xbank vdd vdd vctrl band0 band1 band2 band3 vdd 0 vco_bank",
        "",
        f".ic v(vctrl)={vctrl} v(xlpf.zero)={vctrl}",
        "* 1 gohm from every node keeps the operating point well posed, so gmin stepping holds the initial condition",
        ".option rshunt=1e9",
        "* the net charge is a small difference of two large ones and needs the tighter tolerance",
        ".option reltol=1e-4",
        f".tran 10p {stop:.4e} 0 50p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt v(vctrl) i(vmeter) v(ref) v(fb) i(vpump) i(vbiassupply)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def equilibrium(env, code, vctrl, offset, cpu):
    name = f"pump_v{round(vctrl * 1000):04d}_o{round(offset * 1e15):+08d}"
    names = ["time", "v(vctrl)", "i(vmeter)", "v(ref)", "v(fb)", "i(vpump)", "i(vbiassupply)"]
    columns, seconds = simulate(env, name, equilibrium_deck(env, name, code, vctrl, offset), names)
    cpu.append(seconds)
    vdd = float(env["SIGNOFF_VDD"])
    time = columns["time"]
    start = FIRST_EDGE + SETTLE_CYCLES * PERIOD
    for clock in ("v(ref)", "v(fb)"):
        edges = measure.rising_edges(time, columns[clock], vdd / 2)
        edges = edges[edges > FIRST_EDGE - PERIOD / 2]
        if len(edges) < SETTLE_CYCLES + CYCLES or np.max(np.abs(np.diff(edges) - PERIOD)) > 5e-12:
            raise BenchError(f"{name}: {clock} does not run at the reference period")
    vtune = columns["v(vctrl)"]
    if np.min(vtune) < vctrl - 0.2 or np.max(vtune) > vctrl + 0.2:
        raise BenchError(f"{name}: the control voltage left {vctrl} V by over 0.2 V")
    try:
        charge = measure.charge_per_cycle(time, columns["i(vmeter)"], start, PERIOD, CYCLES)
        ripple = measure.fourier_peak(time, vtune, start, PERIOD, CYCLES)
        pump = -measure.charge_per_cycle(time, columns["i(vpump)"], start, PERIOD, CYCLES) * FREF * vdd
        bias = -measure.charge_per_cycle(time, columns["i(vbiassupply)"], start, PERIOD, CYCLES) * FREF * vdd
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None
    print(f"# {name}: {charge * 1e15:+.3f} fC a cycle, ripple {ripple * 1e3:.3f} mV, {seconds:.1f} s cpu",
          file=sys.stderr)
    return charge, ripple, pump, bias


def run(env):
    cpu = []
    code, found = nearest_code(env, cpu)
    print(f"# band code {code}: " + ", ".join(f"{c}: {f / 1e9:.4f} GHz" for c, f in sorted(found.items())),
          file=sys.stderr)

    errors, spurs, gains, ripples = [], [], [], []
    pump_power = bias_power = None
    for vctrl in LOCK_POINTS:
        low = vco_frequency(env, code, vctrl - KVCO_SPAN / 2, cpu)
        high = vco_frequency(env, code, vctrl + KVCO_SPAN / 2, cpu)
        kvco = (high - low) / KVCO_SPAN
        if kvco <= 0:
            raise BenchError(f"the VCO gain at {vctrl} V is not positive ({kvco / 1e6:.1f} MHz/V)")

        results = {}

        def charge(offset):
            results[offset] = equilibrium(env, code, vctrl, offset, cpu)
            return results[offset][0]

        try:
            offset, points = measure.find_balance(charge, SLOPE, runs=SEARCH_RUNS, tolerance=TOLERANCE)
        except MeasureError as problem:
            raise BenchError(f"vctrl {vctrl} V: {problem}") from None
        closest = min(results, key=lambda point: abs(point - offset))
        _, ripple, pump, bias = results[closest]
        spur = measure.spur_dbc(kvco, ripple, FREF)
        print(f"# vctrl {vctrl} V: offset {offset * 1e12:+.2f} ps, kvco {kvco / 1e6:.1f} MHz/V, "
              f"ripple {ripple * 1e3:.3f} mV, spur {spur:.1f} dBc", file=sys.stderr)
        errors.append(offset)
        spurs.append(spur)
        gains.append(kvco)
        ripples.append(ripple)
        if vctrl == 0.6:
            pump_power, bias_power = pump, bias

    phase_error, _ = measure.worst(errors)
    spur, _ = measure.worst(spurs, key=lambda value: value)
    figures = {
        "phase_error_ps": abs(phase_error) * 1e12,
        "spur_dbc": spur,
        "ripple_mv": max(ripples) * 1e3,
        "kvco_min_mhz_per_v": min(gains) / 1e6,
        "kvco_max_mhz_per_v": max(gains) / 1e6,
        "band_code": code,
        "pump_power_mw": pump_power * 1e3,
        "bias_power_mw": bias_power * 1e3,
        "cpu_s": sum(cpu),
    }
    ngspice.print_figures(figures)


if __name__ == "__main__":
    sys.exit(ngspice.main("pump", run, (MeasureError,)))
