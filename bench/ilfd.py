import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_ilfd import frequency, locked_by_three, longest_run, peak_swing, rising_crossings
from ngspice import ERRORS

ROOT = Path.cwd()
CODES = range(16)
VOLTAGES = (0.35, 0.6, 0.85)
STEP = 3e-12
START = 8e-9
RAMP = 1e-9
SETTLE = 5e-9
WINDOW = 5e-9
HYSTERESIS = 0.02
LOCK_CODE = 8
LOCK_VOLTAGE = 0.6
STAIR_STEP = 0.0025
STAIR_STEPS = 33
STAIR_HOLD = 5e-9
STAIR_SETTLE = 2.5e-9



def fail(message):
    print(f"ilfd bench: {message}", file=sys.stderr)
    sys.exit(1)


def windows():
    """Measurement windows, one for each control voltage, after its settling."""
    spans = []
    begin = START
    for _ in VOLTAGES:
        spans.append((begin, begin + WINDOW))
        begin += WINDOW + RAMP + SETTLE
    return spans


def vtune_source():
    points = [(0.0, VOLTAGES[0])]
    for (_, end), level in zip(windows(), VOLTAGES[1:]):
        points += [(end, points[-1][1]), (end + RAMP, level)]
    return " ".join(f"{t:.4g} {v:.4g}" for t, v in points)


def header(vdd):
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    includes += [ROOT / "analog" / name for name in ("coil.spice", "vco.spice", "ilfd.spice")]
    lines = [f".include {path}" for path in includes]
    lines += [
        f"vsupply vdd 0 {vdd}",
        f"venable en 0 {vdd}",
        "xbias vdd 0 en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias",
        "* pump reference diode",
        "xpumpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u",
    ]
    return lines


def band_sources(code, vdd):
    return [f"vband{bit} band{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4)]


def c2c_load(name, plus, minus):
    return [
        f"x{name} vdd 0 {plus} {minus} {name}_out {name}_outb en c2c",
        "* wire estimate to the corrector and divide-by-2",
        f"c{name}_out {name}_out 0 20f",
        f"c{name}_outb {name}_outb 0 20f",
    ]


def kick(plus, minus):
    """A short current pulse that starts the oscillator the same way every run."""
    return [f"ikick_{plus} {plus} {minus} pwl(0 0 0.2n 0 0.25n 1m 0.3n 0)"]


def system_deck(code, vdd, stop):
    """VCO driving one divider, and a second divider running free beside it
    with its inputs held at the VCO tank's DC level."""
    lines = [f"ilfd bench, vco and divide-by-3 at code {code}"]
    lines += header(vdd) + band_sources(code, vdd)
    lines += [
        f"vtune vtune 0 pwl({vtune_source()})",
        "xvco vdd 0 vco_p vco_n vtune band0 band1 band2 band3 nbias_vco en vco",
        "xlocked vdd 0 vco_p vco_n ilfd_p ilfd_n vtune band0 band1 band2 band3 nbias_ilfd vinj en ilfd",
        "xfree vdd 0 vdd vdd free_p free_n vtune band0 band1 band2 band3 nbias_ilfd vinj en ilfd",
        "* wire estimate between the tanks",
        "cwire_vco_p vco_p 0 15f",
        "cwire_vco_n vco_n 0 15f",
    ]
    lines += c2c_load("load", "ilfd_p", "ilfd_n") + c2c_load("freeload", "free_p", "free_n")
    lines += kick("vco_p", "vco_n") + kick("ilfd_p", "ilfd_n") + kick("free_p", "free_n")
    lines += [
        ".option method=trap",
        f".tran {STEP} {stop} 0 {STEP}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata waves.txt v(vco_p)-v(vco_n) v(ilfd_p)-v(ilfd_n) v(free_p)-v(free_n)",
        ".endc",
        ".end",
    ]
    return lines


def staircase_deck(code, voltage, vdd, amplitude, center):
    """Divider alone, driven through 50 ohm at the VCO tank's DC level and
    swing by a sine whose frequency climbs in equal steps with continuous phase."""
    low = center * (1 - STAIR_STEP * (STAIR_STEPS - 1) / 2)
    step = center * STAIR_STEP
    elapsed = f"max(time-{START},0)"
    index = f"floor({elapsed}/{STAIR_HOLD})"
    cycles = (f"{STAIR_HOLD}*({index}*{low} + {step}*{index}*({index}-1)/2)"
              f" + ({elapsed}-{index}*{STAIR_HOLD})*({low} + {step}*{index})")
    drive = f"{amplitude / 2}*(time>{START})*sin(6.2831853*({cycles}))"
    lines = [f"ilfd bench, divide-by-3 at code {code} driven by a frequency staircase"]
    lines += header(vdd) + band_sources(code, vdd)
    lines += [
        f"vtune vtune 0 {voltage}",
        f"bsource_p source_p 0 v = {vdd} + {drive}",
        f"bsource_n source_n 0 v = {vdd} - {drive}",
        "rsource_p source_p in_p 50",
        "rsource_n source_n in_n 50",
        "xdivider vdd 0 in_p in_n ilfd_p ilfd_n vtune band0 band1 band2 band3 nbias_ilfd vinj en ilfd",
    ]
    lines += c2c_load("load", "ilfd_p", "ilfd_n") + kick("ilfd_p", "ilfd_n")
    lines += [
        ".option method=trap",
        f".tran {STEP} {START + STAIR_STEPS * STAIR_HOLD + 0.5e-9} 0 {STEP}",
        ".control",
        "run",
        "set wr_singlescale",
        "wrdata waves.txt v(in_p)-v(in_n) v(ilfd_p)-v(ilfd_n)",
        ".endc",
        ".end",
    ]
    return lines


def simulate(name, lines, columns):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    waves = folder / "waves.txt"
    if waves.exists():
        waves.unlink()
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{name}: ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    problem = ERRORS.search((folder / "ngspice.log").read_text(errors="replace"))
    if problem:
        fail(f"{name}: ngspice reported '{problem.group(0).strip()}', see {folder / 'ngspice.log'}")
    if not waves.exists():
        fail(f"{name}: no waveform written")
    try:
        data = np.loadtxt(waves, ndmin=2)
    except ValueError as error:
        fail(f"{name}: garbled waveform ({error})")
    if data.shape[1] != columns + 1 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        fail(f"{name}: waveform has the wrong shape or non-finite values")
    return data[:, 0], [data[:, k + 1] for k in range(columns)]


def edges(name, time, signal):
    found = rising_crossings(time, signal, HYSTERESIS)
    if found.size < 4:
        fail(f"{name}: the waveform does not oscillate")
    return found


def measure_code(code, vdd):
    stop = windows()[-1][1] + 1e-9
    name = f"code{code:02d}"
    time, (vco, locked, free) = simulate(name, system_deck(code, vdd, stop), 3)
    vco_edges = edges(name, time, vco)
    locked_edges = edges(name, time, locked)
    free_edges = edges(name, time, free)
    results = []
    for voltage, (begin, end) in zip(VOLTAGES, windows()):
        inside = (time >= begin) & (time <= end)

        def within(found, margin=0.0):
            return found[(found >= begin - margin) & (found <= end + margin)]

        try:
            f_vco = frequency(within(vco_edges))
            f_free = frequency(within(free_edges))
            lock = locked_by_three(within(vco_edges, 0.5e-9), within(locked_edges))
        except ValueError as error:
            fail(f"{name} at {voltage} V: {error}")
        results.append({
            "code": code,
            "vtune": voltage,
            "f_vco": f_vco,
            "f_free": f_free,
            "ratio_error": 3 * f_free / f_vco - 1,
            "locked": lock,
            "swing_vco": peak_swing(vco[inside]),
            "swing_ilfd": peak_swing(locked[inside]),
        })
    return results


def lock_range(vdd, amplitude, center):
    """Lowest and highest locked input frequency of the longest run of locked
    stairs, as shares of the centre (negative below it), or None."""
    name = "staircase"
    time, (source, divider) = simulate(name, staircase_deck(LOCK_CODE, LOCK_VOLTAGE, vdd, amplitude, center), 2)
    source_edges = edges(name, time, source)
    divider_edges = edges(name, time, divider)
    held = []
    for stair in range(STAIR_STEPS):
        begin = START + stair * STAIR_HOLD + STAIR_SETTLE
        end = START + (stair + 1) * STAIR_HOLD
        fast = source_edges[(source_edges >= begin - 0.5e-9) & (source_edges <= end + 0.5e-9)]
        slow = divider_edges[(divider_edges >= begin) & (divider_edges <= end)]
        try:
            held.append(locked_by_three(fast, slow, minimum_cycles=3))
        except ValueError as error:
            fail(f"{name}, stair {stair}: {error}")
    first, last = longest_run(held)
    if last < first:
        return None
    middle = (STAIR_STEPS - 1) / 2
    return STAIR_STEP * (first - middle), STAIR_STEP * (last - middle)


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if key not in os.environ:
            fail(f"{key} is not set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    codes = [int(code) for code in os.environ.get("ILFD_CODES", "").split()] or list(CODES)

    results = []
    for code in codes:
        for row in measure_code(code, vdd):
            results.append(row)
            print(f"code {row['code']:2d} vtune {row['vtune']:.2f}: vco {row['f_vco'] / 1e9:.4f} GHz, "
                  f"free divider x3 {3 * row['f_free'] / 1e9:.4f} GHz, error {100 * row['ratio_error']:+.3f} %, "
                  f"swings {row['swing_vco']:.3f} {row['swing_ilfd']:.3f} V, "
                  f"{'locked' if row['locked'] else 'NOT LOCKED'}", file=sys.stderr, flush=True)

    locked_bands = sum(all(r["locked"] for r in results if r["code"] == code) for code in codes)
    worst = max(results, key=lambda r: abs(r["ratio_error"]))
    middle = [r for r in results if r["code"] == LOCK_CODE and r["vtune"] == LOCK_VOLTAGE]
    reference = middle[0] if middle else results[len(results) // 2]
    print(f"locked_bands = {locked_bands}")
    print(f"ratio_error_pct = {100 * abs(worst['ratio_error']):.4f}")
    print(f"ratio_error_min_pct = {100 * min(r['ratio_error'] for r in results):.4f}")
    print(f"ratio_error_max_pct = {100 * max(r['ratio_error'] for r in results):.4f}")
    print(f"swing_vco_v = {reference['swing_vco']:.4f}")
    print(f"swing_ilfd_v = {reference['swing_ilfd']:.4f}")

    if middle and os.environ.get("ILFD_LOCK_RANGE", "1") == "1":
        edges_found = lock_range(vdd, reference["swing_vco"], reference["f_vco"])
        low, high = edges_found if edges_found else (0.0, 0.0)
        print(f"lock_range_pct = {100 * (high - low):.3f}")
        print(f"lock_below_pct = {-100 * low:.3f}")
        print(f"lock_above_pct = {100 * high:.3f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
