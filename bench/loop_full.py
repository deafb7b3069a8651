import os
import sys
import time
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError
import ngspice
from ngspice import BenchError, OperatingPointError, environment, kit_cells

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ["analog/coil.spice", "analog/vco.spice", "analog/ilfd.spice", "analog/rudil.spice"]

F_REF = 200e6
RATIO = 30
F_TARGET = F_REF * RATIO
STEP = 200e-12
SETTLE_CYCLES = 20
STATIC_LIMIT = 40e-12
STEPS_PER_CYCLE = 50
STOP = 0.9e-6
SEARCH_TIME = 12e-9
OPEN_TIME = 30e-9
OPEN_REF_DELAY = 5e-9
KICK = 0.02
KICKS = (0.02, 0.03, 0.01)
WINDOW = (0.35, 0.85)
PRESET = 0.6
CODES = 16

PROBES = {
    "ref": "v(ref)",
    "fb": "v(xdut.fb)",
    "vco_p": "v(xdut.vco_p)",
    "vco_n": "v(xdut.vco_n)",
    "ilfd_p": "v(xdut.ilfd_p)",
    "ilfd_n": "v(xdut.ilfd_n)",
    "vtune": "v(vtune)",
    "supply": "i(vsupply)",
}


def tie(node, level):
    cell = "sg13g2_tiehi" if level else "sg13g2_tielo"
    return f"xtie_{node} {node} vddb 0 {cell}"


def oscillator_deck(env, name, code, vtune, stop):
    """The oscillator, divider and buffer alone, loaded as in the loop, for the band search."""
    vdd = float(env["SIGNOFF_VDD"])
    # the kit's cells come after the netlist, whose own copies ngspice keeps as the first definitions
    includes = [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"', f'.include "{kit_cells()}"']
    includes += [f'.include "{ROOT / part}"' for part in PARENTS[:3]]
    bits = [(code >> bit) & 1 for bit in range(4)]
    probes = [PROBES["vco_p"], PROBES["vco_n"]]
    lines = [
        f"rudil band search {name}",
        *includes,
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
        f".ic v(xdut.vco_p)={vdd + KICK:.3f}",
        f".tran 1p {stop:.6e} 0 {1 / (F_TARGET * STEPS_PER_CYCLE):.4e}",
        ".save " + " ".join(probes),
        ".control",
        "set filetype=binary",
        "run",
        f"write {name}.raw " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck(env, name, code, stop, ref_delay, pump_on=None, kick=None):
    vdd = float(env["SIGNOFF_VDD"])
    period = 1 / F_REF
    high = period / 2 - 30e-12
    # the kit's cells come after the netlist, whose own copies ngspice keeps as the first definitions
    includes = [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"', f'.include "{kit_cells()}"']
    includes += [f'.include "{ROOT / part}"' for part in PARENTS]
    bits = [(code >> bit) & 1 for bit in range(4)]
    # the open run keeps the same sources, so both runs share one operating point
    closing = pump_on if pump_on is not None else 1.0
    close = [f"vclose close_src 0 pwl(0 0 {closing:.6e} 0 {closing + 30e-12:.6e} {vdd})",
             "xpump en_cp close_src vddb 0 sg13g2_buf_1",
             "xpreset preset close_src vddb 0 sg13g2_inv_1"]
    lines = [
        f"rudil closed loop {name}",
        *includes,
        "",
        f"vsupply vdd 0 {vdd}",
        f"vbench vddb 0 {vdd}",
        "",
        f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} 30p 30p {high:.6e} {period:.6e})",
        "xrefbuf ref ref_src vddb 0 sg13g2_buf_2",
        *close,
        tie("en", 1),
        tie("chop", 0),
        tie("icp0", 1),
        tie("icp1", 0),
        *[tie(f"band{bit}", value) for bit, value in enumerate(bits)],
        *[tie(f"trim{bit}", (32 >> bit) & 1) for bit in range(6)],
        "",
        "xdut vdd 0 ref en en_cp preset band0 band1 band2 band3 icp0 icp1 "
        "trim0 trim1 trim2 trim3 trim4 trim5 chop clk_out clk_outb clk_ref100 clk_fb100 vlow vhigh hi vtune rudil",
        "xload clk_tree clk_out vddb 0 sg13g2_buf_16",
        "cwire clk_out 0 50f",
        "",
        f".ic v(xdut.vco_p)={vdd + kick:.3f}",
        "* 1 gohm from every node keeps the operating point well posed at 1 na, far below the pump's 400 ua",
        ".option rshunt=1e9",
        f".tran 1p {stop:.6e} 0 {1 / (F_TARGET * STEPS_PER_CYCLE):.4e}",
        ".save " + " ".join(PROBES.values()),
        ".control",
        "set filetype=binary",
        "run",
        f"write {name}.raw " + " ".join(PROBES.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(env, name, text, probes=PROBES):
    folder = Path(env["SIGNOFF_DIR"])
    _, cpu = ngspice.run(folder, name, text)
    vectors = measure.read_raw(folder / f"{name}.raw", [probe.lower() for probe in probes.values()])
    print(f"# {name}: {cpu:.0f} s cpu, {len(vectors['time'])} points", file=sys.stderr)
    return {key: vectors[probe.lower()] for key, probe in probes.items()} | {"time": vectors["time"]}


def differential_edges(wave, positive, negative):
    return measure.crossings(wave["time"], wave[positive] - wave[negative], 0.0)


def vco_frequency(wave, start):
    return measure.frequency(differential_edges(wave, "vco_p", "vco_n"), start)


def search_band(env):
    """Binary search for the code nearest the target at the preset voltage; a higher code is slower."""
    measured = {}

    def at(code):
        if code not in measured:
            name = f"search_{code}"
            probes = {key: PROBES[key] for key in ("vco_p", "vco_n")}
            wave = simulate(env, name, oscillator_deck(env, name, code, PRESET, SEARCH_TIME), probes)
            measured[code] = vco_frequency(wave, SEARCH_TIME / 2)
        return measured[code]

    low, high = 0, CODES - 1
    while low < high:
        middle = (low + high) // 2
        if at(middle) > F_TARGET:
            low = middle + 1
        else:
            high = middle
    candidates = [code for code in (low - 1, low) if 0 <= code < CODES]
    code = min(candidates, key=lambda one: abs(at(one) - F_TARGET))
    return code, at(code), measured


def aligned_reference(wave, open_time):
    """Reference delay that puts a reference edge STEP ahead of a feedback edge after open_time."""
    fb = measure.crossings(wave["time"], wave["fb"], float(os.environ["SIGNOFF_VDD"]) / 2)
    fb = fb[fb > open_time / 3]
    if len(fb) < 3:
        raise BenchError(f"only {len(fb)} feedback edges in the open-loop run")
    period = float(np.mean(np.diff(fb[-3:])))
    if abs(period * F_REF - 1) > 0.02:
        raise BenchError(f"feedback period {period * 1e9:.3f} ns is not near the reference's")
    anchor = fb[-1]
    while anchor < open_time + period / 2:
        anchor += period
    return anchor, period


def main():
    env = environment(["SIGNOFF_CORNER"])
    started = time.process_time()
    code, preset_frequency, measured = search_band(env)
    print(f"# band {code}, {preset_frequency / 1e9:.4f} GHz at the preset", file=sys.stderr)

    open_stop = OPEN_TIME + 8e-9
    vdd = float(env["SIGNOFF_VDD"])
    for kick in KICKS:
        try:
            wave = simulate(env, "open", deck(env, "open", code, open_stop, OPEN_REF_DELAY, kick=kick))
            break
        except OperatingPointError as error:
            print(f"# {error}; trying another start", file=sys.stderr)
    else:
        raise BenchError(f"no operating point for the whole deck from {len(KICKS)} starts")
    anchor, period = aligned_reference(wave, OPEN_TIME)
    buffered = measure.crossings(wave["time"], wave["ref"], vdd / 2)
    if len(buffered) < 3:
        raise BenchError("the reference buffer gave too few edges in the open-loop run")
    buffer_delay = float(np.median(buffered - (OPEN_REF_DELAY + 15e-12 + np.arange(len(buffered)) / F_REF)))
    first_ref = anchor - STEP
    while first_ref - 1 / F_REF > 2e-9:
        first_ref -= 1 / F_REF
    pump_on = anchor - 0.5 / F_REF

    text = deck(env, "closed", code, STOP, first_ref - buffer_delay - 15e-12, pump_on, kick)
    wave = simulate(env, "closed", text)
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2)
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2)
    times, errors = measure.phase_errors(ref[ref > pump_on], fb, 1 / F_REF)
    if len(errors) < SETTLE_CYCLES + 5:
        raise BenchError(f"only {len(errors)} phase comparisons after the pump was enabled")
    first = errors[0]

    vco = differential_edges(wave, "vco_p", "vco_n")
    ilfd = differential_edges(wave, "ilfd_p", "ilfd_n")
    held, counts = measure.ratio_held(vco, ilfd, 3, start=pump_on - 10e-9)
    step_applied = abs(first - STEP) < 0.2 * STEP
    settled = measure.settled(errors, STEP, SETTLE_CYCLES, 0.05, STATIC_LIMIT)
    locked = int(step_applied and settled and held)

    last = times[-SETTLE_CYCLES]
    power = measure.average_power(wave["time"], wave["supply"], vdd, last - 0.5 / F_REF, wave["time"][-1])
    settle = settling_time(times, errors, pump_on)
    np.savetxt(Path(env["SIGNOFF_DIR"]) / "phase_error.csv", np.column_stack([times, errors]),
               delimiter=",", header="time_s,phase_error_s", comments="")

    print(f"# first error {first * 1e12:.1f} ps, final {np.mean(errors[-SETTLE_CYCLES:]) * 1e12:.1f} ps, "
          f"ratio held {held} ({sorted(set(counts.tolist()))})", file=sys.stderr)
    print(f"locked = {locked}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"band_code = {code}")
    print(f"preset_error_mhz = {(preset_frequency - F_TARGET) / 1e6:.1f}")
    print(f"vtune_end_v = {float(np.mean(wave['vtune'][-200:])):.4f}")
    print(f"initial_error_ps = {first * 1e12:.1f}")
    print(f"static_error_ps = {float(np.mean(errors[-SETTLE_CYCLES:])) * 1e12:.2f}")
    print(f"settling_ns = {settle * 1e9:.0f}")
    print(f"ilfd_ratio_held = {int(held)}")
    print(f"cpu_minutes = {(time.process_time() - started + sum(os.times()[2:4])) / 60:.1f}")


def settling_time(times, errors, start):
    """Time from start until the error last left the 5% band around its final value."""
    final = float(np.mean(errors[-SETTLE_CYCLES:]))
    outside = np.flatnonzero(np.abs(errors - final) > 0.05 * STEP)
    if len(outside) == 0:
        return 0.0
    return float(times[outside[-1]] - start)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
