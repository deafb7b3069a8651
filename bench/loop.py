import csv
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import model_blocks as blocks
from measure_model import MeasureError
import ngspice
from ngspice import BenchError
from params import ParameterError, save_parameters
import response
from loop_model import Loop

LOCK_REFERENCES = (195e6, 200e6, 205e6)
DRIFT_RANGE = (0.25, 0.95)
BANDWIDTH_BOUNDS = (3e6, 6e6)
RATIO = 30
DRIFT_STEP = 100e-12
DRIFT_CYCLES = 400


def measure_parameters(env, cpu, whole=True, servo=None):
    """Every block measured at the corner and fitted into the model's parameters. Without
    whole, only the band that holds 6.0 GHz is ramped, the divider's lock range need cover
    only that band and its neighbours, the pump is read at three control voltages, and the
    detector's replica servo is measured, which is what
    the loop bench's runs and comparison use. servo asks for the servo with every band."""
    servo = not whole if servo is None else servo
    low, high, preset = blocks.window_taps(env, cpu)
    table, points, centre, ramped = blocks.tuning_table(env, (low, high), cpu, whole)
    errors, free_points = blocks.ratio_errors(env, table, centre, cpu)
    below, above = blocks.lock_range(env, centre, free_points[centre], cpu, table,
                                     errors if whole else errors[max(centre - 1, 0):centre + 2])
    if not servo:
        pump, on_time = blocks.pump_table(env, cpu)
    else:
        pump, on_time = blocks.pump_table(env, cpu, servo=True, levels=blocks.LOOP_PUMP_VCTRL)
    r, c1, c2 = blocks.loop_filter(env, cpu)
    delay = blocks.divider_delay(env, cpu)
    blocks.log(f"filter {r / 1e3:.2f} kohm, {c1 * 1e12:.2f} pF, {c2 * 1e12:.3f} pF; "
               f"detector on-time {on_time * 1e12:.0f} ps; divider delay {delay * 1e12:.0f} ps")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is unset")
    parameters = {
        "corner": corner,
        "generated_by": f"bench/loop.py at the {corner} corner, from schematic block runs",
        "f_ref_hz": 200e6,
        "vco": {"codes": list(blocks.CODES), "vtune_v": [float(v) for v in blocks.GRID],
                "f_hz": [[float(f) for f in row] for row in table], "ramped_codes": ramped,
                "surveyed_codes": sorted(points)},
        "ilfd": {"ratio": 3, "lock_below_pct": below, "lock_above_pct": above, "lock_code": centre,
                 "vtune_v": [float(v) for v in blocks.GRID],
                 "ratio_error_pct": [[float(e) for e in row] for row in errors]},
        "pump": pump,
        "filter": {"r_ohm": r, "c1_f": c1, "c2_f": c2},
        "pfd": {"on_time_s": on_time},
        "dividers": {"delay_s": delay, "ratio": 10},
        "window_v": [low, high],
        "preset_v": preset,
    }
    try:
        return save_parameters(parameters, Path(env["SIGNOFF_DIR"]) / "parameters.json")
    except ParameterError as problem:
        raise BenchError(f"fitted parameters: {problem}") from None


def responses(parameters, points):
    results = []
    for target, band, vtune in points:
        found = response.closed_loop(parameters, band, target / RATIO)
        found["target_hz"] = target
        results.append(found)
        blocks.log(f"{target / 1e9:.2f} GHz on band {band} at {vtune:.3f} V: "
                   f"{found['kvco_hz_per_v'] / 1e6:.0f} MHz/V, bandwidth {found['bandwidth_hz'] / 1e6:.2f} MHz, "
                   f"peaking {found['peaking_db']:.2f} dB")
    return results


def write_responses(folder, name, results):
    with open(Path(folder) / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["target_ghz", "band", "vtune_v", "kvco_mhz_per_v", "bandwidth_mhz", "peaking_db"])
        for item in results:
            writer.writerow([f"{item['target_hz'] / 1e9:.3f}", item["band"], f"{item['vtune']:.4f}",
                             f"{item['kvco_hz_per_v'] / 1e6:.1f}", f"{item['bandwidth_hz'] / 1e6:.3f}",
                             f"{item['peaking_db']:.3f}"])


def bandwidth_figures(parameters, folder):
    points = response.operating_points(parameters)
    if not points:
        raise BenchError("no band reaches 5.85, 6.0 or 6.15 GHz inside the window")
    results = responses(parameters, points)
    write_responses(folder, "response.csv", results)
    lowest, highest, peaking = response.worst(results)
    low, high = lowest["bandwidth_hz"], highest["bandwidth_hz"]
    return {
        "bandwidth_mhz": response.nearer_bound(low, high, BANDWIDTH_BOUNDS) / 1e6,
        "bandwidth_min_mhz": low / 1e6,
        "bandwidth_max_mhz": high / 1e6,
        "peaking_db": peaking["peaking_db"],
        "operating_points": len(results),
    }


def step_settled(errors, step, cycles, tail=20, share=0.05):
    """True when every comparison is there and the last tail of them lie within share of the step
    around their mean."""
    if len(errors) != cycles:
        return False
    last = np.asarray(errors[-tail:], dtype=float)
    return bool(np.max(np.abs(last - last.mean())) < share * step)


def read_lock_time(text):
    """lock_us from the lock runner's output, which must print it exactly once as a positive number."""
    found = re.findall(r"^lock_us\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"the lock runner printed lock_us {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"the lock runner printed lock_us = {found[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"the lock runner printed lock_us = {found[0]}")
    return value


def drift_figures(parameters, folder):
    """The loop on each band accepted at 6.0 GHz, held at the ends of the drift range."""
    bands = sorted({band for _, band, _ in response.operating_points(parameters, targets=(6.0e9,))})
    results, settled = [], True
    for band in bands:
        loop = Loop(parameters)
        for vtune in DRIFT_RANGE:
            target = loop.frequency(band, vtune)
            found = response.closed_loop(parameters, band, target / RATIO)
            found["target_hz"] = target
            results.append(found)
            stepped = Loop(parameters, f_ref_hz=target / RATIO)
            stepped.band = band
            _, errors = stepped.step_response(DRIFT_STEP, DRIFT_CYCLES)
            held = step_settled(errors, DRIFT_STEP, DRIFT_CYCLES) and stepped.ilfd_locked
            settled = settled and held
            blocks.log(f"drift, band {band} held at {vtune} V: bandwidth {found['bandwidth_hz'] / 1e6:.2f} MHz, "
                       f"peaking {found['peaking_db']:.2f} dB, {'settled' if held else 'NOT SETTLED'}")
    if not results:
        raise BenchError("no band reaches 6.0 GHz inside the window")
    write_responses(folder, "drift.csv", results)
    lowest, highest, peaking = response.worst(results)
    return {
        "drift_bandwidth_min_mhz": lowest["bandwidth_hz"] / 1e6,
        "drift_bandwidth_max_mhz": highest["bandwidth_hz"] / 1e6,
        "drift_peaking_db": peaking["peaking_db"],
        "drift_locked": 1 if settled else 0,
    }


def lock_time(env, parameters_path):
    """Worst reset-release-to-lock time of the RTL around the model over the accepted references,
    or None while the logic's runner is not in the project."""
    runner = HERE / "logic.py"
    if not runner.is_file():
        blocks.log("bench/logic.py is not in the project, so no lock time is printed")
        return None
    worst = None
    for reference in LOCK_REFERENCES:
        folder = Path(env["SIGNOFF_DIR"]) / f"lock_{reference / 1e6:.0f}mhz"
        folder.mkdir(exist_ok=True)
        done = subprocess.run([sys.executable, str(runner), "lock", "--params", str(parameters_path),
                               "--fref", f"{reference:.6g}", "--out", str(folder)],
                              capture_output=True, text=True)
        (folder / "runner.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"the lock run at {reference / 1e6:.0f} MHz did not declare lock "
                             f"(exit {done.returncode}); see {folder / 'runner.log'}")
        value = read_lock_time(done.stdout)
        blocks.log(f"lock at {reference / 1e6:.0f} MHz in {value:.2f} us")
        worst = value if worst is None else max(worst, value)
    return worst


def jitter(env, parameters):
    """The noise estimate's figures, or None while bench/noise.py is not in the project."""
    if not (HERE / "noise.py").is_file():
        blocks.log("bench/noise.py is not in the project, so no jitter is printed")
        return None
    import noise

    folder = Path(env["SIGNOFF_DIR"]) / "noise"
    folder.mkdir(exist_ok=True)
    figures = noise.jitter(env, parameters, folder)
    if not isinstance(figures, dict) or "jitter_ps" not in figures:
        raise BenchError("the noise estimate returned no jitter_ps")
    return figures


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def model(env):
    cpu = []
    parameters = measure_parameters(env, cpu)
    folder = Path(env["SIGNOFF_DIR"])
    figures = bandwidth_figures(parameters, folder)
    figures.update(drift_figures(parameters, folder))
    noise_figures = jitter(env, parameters)
    if noise_figures is not None:
        figures.update(noise_figures)
    worst = lock_time(env, folder / "parameters.json")
    if worst is not None:
        figures["lock_us"] = worst
    figures["ngspice_cpu_s"] = sum(cpu)
    figures["cpu_s"] = cpu_seconds()
    ngspice.print_figures(figures)


def loop(env):
    try:
        import loop_runs
    except ImportError as problem:
        raise BenchError(f"the loop runs cannot be loaded ({problem})") from None
    cpu = []
    parameters = measure_parameters(env, cpu, whole=False)
    loop_runs.run(env, parameters)
    ngspice.print_figures({"blocks_cpu_s": sum(cpu)})


if __name__ == "__main__":
    benches = {"model": model, "loop": loop}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        print("usage: loop.py model | loop", file=sys.stderr)
        sys.exit(2)
    sys.exit(ngspice.main(sys.argv[1], benches[sys.argv[1]], (MeasureError, ParameterError, ValueError)))
