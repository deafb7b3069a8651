import csv
import os
import sys
from pathlib import Path

import numpy as np

import measure_vco as measure
from measure_vco import MeasureError
import ngspice
from ngspice import BenchError

ROOT = Path(os.getcwd())
PARENTS = ["analog/coil.spice", "analog/vco.spice"]

CODES = range(16)
WINDOW = (0.35, 0.85)
MIDDLE = 0.6
COARSE = (0.35, 0.6, 0.85)
FINE = (0.35, 0.475, 0.6, 0.725, 0.85)
TARGET = 6.0e9
STOP = 24e-9
SETTLE = 10e-9
STEP = 1 / (6.5e9 * 50)

# the divider's injection input, 66 fF of cap_cmim on each output
LOAD = "w=6.63u l=6.63u"



def deck(env, name, code, vtune):
    vdd = float(env["SIGNOFF_VDD"])
    includes = [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"']
    includes += [f'.include "{ROOT / part}"' for part in PARENTS]
    bands = [f"vband{bit} band{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(4)]
    lines = [
        f"vco code {code} vtune {vtune}",
        *includes,
        "",
        f"vsupply vdd 0 {vdd}",
        f"vbench vddb 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vtune vtune 0 {vtune}",
        *bands,
        "",
        "xbias vddb 0 en nbias nbias_ilfd vinj nbias_c2c iref_cp bias",
        "xpumpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=0.5u",
        "xdut vdd 0 outp outn vtune band0 band1 band2 band3 nbias en vco",
        f"xloadp outp 0 cap_cmim {LOAD}",
        f"xloadn outn 0 cap_cmim {LOAD}",
        "",
        "* start-up kick",
        "ikick outp outn pwl(0 0 0.1n 0 0.15n 50u 0.2n 0)",
        "",
        f".tran {STEP:.4e} {STOP:.4e} 0 {STEP:.4e}",
        ".save v(outp) v(outn) i(vsupply)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt v(outp) v(outn) i(vsupply)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(env, name, code, vtune):
    folder = Path(env["SIGNOFF_DIR"])
    _, cpu = ngspice.run(folder, name, deck(env, name, code, vtune))
    data = folder / f"{name}.txt"
    columns = measure.read_columns(data, ["time", "v(outp)", "v(outn)", "i(vsupply)"])
    data.unlink()
    return columns, cpu


def evaluate(columns):
    time = columns["time"]
    if time[-1] < 0.999 * STOP:
        raise MeasureError(f"the transient stops at {time[-1]:.3g} s")
    differential = columns["v(outp)"] - columns["v(outn)"]
    frequency = measure.frequency(time, differential, SETTLE)
    swing = measure.peak_swing(time, differential, SETTLE)
    settled = time >= SETTLE
    current = -np.trapezoid(columns["i(vsupply)"][settled], time[settled]) / (time[-1] - SETTLE)
    if swing < 0.05:
        raise MeasureError(f"differential swing of {swing:.3f} V is no oscillation")
    return frequency, swing, current


def run(env):
    table, swings, currents = {}, {}, {}
    total_cpu, runs = 0.0, 0

    def point(code, vtune):
        nonlocal total_cpu, runs
        name = f"code{code:02d}_v{round(vtune * 1000):04d}"
        columns, cpu = simulate(env, name, code, vtune)
        total_cpu += cpu
        runs += 1
        try:
            table[(code, vtune)], swings[(code, vtune)], currents[(code, vtune)] = evaluate(columns)
        except MeasureError as problem:
            raise BenchError(f"{name}: {problem}") from None
        print(f"# {name}: {table[(code, vtune)] / 1e9:.4f} GHz, swing {swings[(code, vtune)]:.3f} V, "
              f"{cpu:.1f} s cpu", file=sys.stderr)

    for code in CODES:
        for vtune in COARSE:
            point(code, vtune)
    centre = measure.nearest_code(table, TARGET, MIDDLE)
    for vtune in FINE:
        if (centre, vtune) not in table:
            point(centre, vtune)

    with open(Path(env["SIGNOFF_DIR"]) / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune", "f_ghz"])
        for (code, vtune), f in sorted(table.items()):
            writer.writerow([code, f"{vtune:.3f}", f"{f / 1e9:.5f}"])

    low, high = WINDOW
    fmin, fmax = measure.window_range(table, low, high)
    gains = measure.local_gains(table, centre)
    middle_gain = (table[(centre, 0.725)] - table[(centre, 0.475)]) / 0.25
    slopes = [slope for _, slope in gains]
    figures = {
        "fmin_ghz": fmin / 1e9,
        "fmax_ghz": fmax / 1e9,
        "overlap_pct": measure.least_overlap(table, low, high, MIDDLE),
        "kvco_mhz_per_v": middle_gain / 1e6,
        "kvco_min_mhz_per_v": min(slopes) / 1e6,
        "kvco_max_mhz_per_v": max(slopes) / 1e6,
        "kvco_code": centre,
        "swing_v": swings[(centre, MIDDLE)],
        "swing_min_v": min(swings.values()),
        "current_ma": currents[(centre, MIDDLE)] * 1e3,
        "cpu_s_per_run": total_cpu / runs,
    }
    ngspice.print_figures(figures)


if __name__ == "__main__":
    sys.exit(ngspice.main("vco", run, (MeasureError,)))
