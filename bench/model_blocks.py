import os
import sys
from pathlib import Path

import numpy as np

import measure_model as measure
from measure_model import MeasureError
import ngspice
from ngspice import BenchError

ROOT = Path(os.getcwd())
CODES = range(16)
PRESET = 0.6
TARGETS = (5.85e9, 6.0e9, 6.15e9)

# tuning table grid, wide enough for the held-code drift range
GRID = np.round(np.arange(0.25, 0.951, 0.025), 3)

# time step, time at each survey code and the settling inside it, and half-width of
# the local fits to a ramp; the divider's tank, loaded to a q near 3, settles within
# 1.5 ns at typical, but its bank's weak pull-ups and 2 kohm varactor feed left code 8
# moving by 0.19% after 1.5 ns at slow, so it is given 2.5 ns
OSCILLATORS = {
    "vco": {"step": 3e-12, "dwell": 2.7e-9, "settle": 2e-9, "half_width": 0.05},
    "ilfd": {"step": 8e-12, "dwell": 4e-9, "settle": 2.5e-9, "half_width": 0.12},
}
START = 4e-9
# a band change kicks the tank, and its frequency is within 0.05% after 1.5 ns at
# typical and within 0.1% after 2 ns at slow, where the swing settles slowly
SETTLE = 2e-9
SETTLED = 1.5e-3
EDGE = 20e-12

# the control voltage is driven past the grid because the bank's isolation resistor
# lags it, and the table is read at the varactor node. the vco's sweep keeps the
# divider's slope but ends closer to the grid, with only a short hold at each end.
RAMPS = {
    "vco": {"low": 0.1, "high": 1.1, "ramp": 6.4e-9, "hold": 0.5e-9},
    "ilfd": {"low": 0.05, "high": 1.15, "ramp": 7e-9, "hold": 2.5e-9},
}
RAMP_SETTLE = SETTLE

# codes that no accepted frequency needs take the shape of the nearest ramped code
PREDICT_MARGIN = 5e6
# surveyed codes, which give every bit its own weight and include the transition of all
# four bits; the others are fitted
SURVEY_CODES = (0, 1, 2, 4, 7, 8, 15)


def log(message):
    print(f"# {message}", file=sys.stderr, flush=True)


def includes(env, parents=(), kit=False):
    lines = [f'.include "{env["SIGNOFF_HEADER"]}"', f'.include "{env["SIGNOFF_NETLIST"]}"']
    if kit:
        # the kit's cells come after the netlist, whose own copies ngspice keeps
        lines.append(f'.include "{ngspice.kit_cells()}"')
    lines += [f'.include "{ROOT / "analog" / name}"' for name in parents]
    return lines


def supplies(vdd):
    return [
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "xbias vdd 0 en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias",
        "xpumpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=0.5u",
    ]


def band_sources(vdd, schedule, node="band"):
    """Band bits stepping through (start_time, code) pairs."""
    lines = []
    for bit in range(4):
        points = []
        for index, (start, code) in enumerate(schedule):
            level = vdd if (code >> bit) & 1 else 0.0
            if index == 0:
                points.append((0.0, level))
            else:
                points += [(start, points[-1][1]), (start + EDGE, level)]
        text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines.append(f"v{node}{bit} {node}{bit} 0 pwl({text})")
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def without_repeats(columns):
    """Columns without rows that repeat the row before them exactly.

    ngspice can write the stop time twice when it falls on a breakpoint. A row at the
    same time with other values is left in, so the crossing search still refuses it."""
    length = len(next(iter(columns.values())))
    repeated = np.zeros(length, dtype=bool)
    same = np.ones(length - 1, dtype=bool)
    for values in columns.values():
        same &= values[1:] == values[:-1]
    repeated[1:] = same
    return {key: values[~repeated] for key, values in columns.items()}


def run_deck(env, name, lines, columns, cpu):
    folder = Path(env["SIGNOFF_DIR"])
    text = "\n".join(lines + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt " + " ".join(columns[1:]),
        ".endc",
        ".end",
    ]) + "\n"
    _, seconds = ngspice.run(folder, name, text)
    cpu.append(seconds)
    data = folder / f"{name}.txt"
    try:
        result = without_repeats(measure.read_columns(data, columns))
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None
    data.unlink()
    log(f"{name}: {seconds:.1f} s cpu")
    return result


def oscillator_deck(env, title, which, schedule, vtune, stop):
    """VCO (which = "vco") or free-running divider (which = "ilfd") on a band schedule and a vtune source."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [title, *includes(env, ["coil.spice", "vco.spice", "ilfd.spice"]), ""]
    lines += supplies(vdd) + band_sources(vdd, schedule)
    lines.append(f"vtune vtune 0 {vtune}")
    if which == "vco":
        lines += [
            "xdut vdd 0 outp outn vtune band0 band1 band2 band3 nbias_vco en vco",
            "* the divider's core, disabled with its tank at the supply, as the VCO's load: its injection input as drawn, and the wire",
            "xinput vdd 0 outp outn vdd vdd nbias_ilfd vinj 0 ilfd_core",
            "cwirep outp 0 15f",
            "cwiren outn 0 15f",
        ]
    else:
        lines += [
            "* injection inputs held at the VCO tank's dc level",
            "xdut vdd 0 vdd vdd outp outn vtune band0 band1 band2 band3 nbias_ilfd vinj en ilfd",
            "xbuffer vdd 0 outp outn clk clkb en c2c",
            "cwireclk clk 0 20f",
            "cwireclkb clkb 0 20f",
        ]
    step = OSCILLATORS[which]["step"]
    lines += [
        "ikick outp outn pwl(0 0 0.2n 0 0.25n 1m 0.3n 0)",
        f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
    ]
    return lines


def survey(env, which, cpu, codes=CODES, name=None):
    """Frequency of each code at the preset control voltage, from one run stepping the codes."""
    dwell = OSCILLATORS[which]["dwell"]
    codes = list(codes)
    schedule = [(0.0, codes[0])] + [(START + dwell * index, code) for index, code in enumerate(codes[1:])]
    stop = START + dwell * (len(codes) - 1)
    name = name or f"{which}_survey"
    lines = oscillator_deck(env, f"{which} survey at {PRESET} V", which, schedule, PRESET, stop)
    columns = run_deck(env, name, lines, ["time", "v(outp)", "v(outn)"], cpu)
    time = columns["time"]
    differential = columns["v(outp)"] - columns["v(outn)"]
    edges = measure.all_crossings(time, differential)
    found = {}
    for index, (start, code) in enumerate(schedule):
        end = schedule[index + 1][0] if index + 1 < len(schedule) else stop
        begin = max(start, end - dwell) + OSCILLATORS[which]["settle"]
        middle = 0.5 * (begin + end)
        try:
            found[code] = measure.window_frequency(edges, begin, end, least=4, per_cycle=2)
            early = measure.window_frequency(edges, begin, middle, least=1, per_cycle=2)
            late = measure.window_frequency(edges, middle, end, least=1, per_cycle=2)
        except MeasureError as problem:
            raise BenchError(f"{name}, code {code}: {problem}") from None
        if abs(late / early - 1) > SETTLED:
            raise BenchError(f"{name}, code {code}: the frequency still moves by {abs(late / early - 1):.2%} "
                             f"after the band change")
    return found


def ramp_schedule(codes, low, high, ramp, hold):
    """Band changes and the vtune drive, one sweep a code, alternately up and down."""
    schedule, points = [], [(0.0, low)]
    begin = START
    level = low
    for index, code in enumerate(codes):
        schedule.append((0.0 if index == 0 else begin, code))
        other = high if level == low else low
        points += [(begin + RAMP_SETTLE, level), (begin + RAMP_SETTLE + ramp, other)]
        begin += RAMP_SETTLE + ramp + hold
        level = other
    return schedule, points, begin


def ramps(env, which, codes, cpu, name=None):
    """Frequency against the varactor node's voltage on the grid, for each code, from one run."""
    schedule, points, stop = ramp_schedule(codes, **RAMPS[which])
    name = name or f"{which}_ramps"
    lines = oscillator_deck(env, f"{which} tuning ramps", which, schedule, pwl(points), stop)
    varactor = "v(xdut.xbank.varbias)"
    columns = run_deck(env, name, lines, ["time", "v(outp)", "v(outn)", varactor], cpu)
    time = columns["time"]
    edges = measure.all_crossings(time, columns["v(outp)"] - columns["v(outn)"])
    middle, frequency, control = measure.cycle_points(edges, time, columns[varactor])
    rows = {}
    for index, (start, code) in enumerate(schedule):
        begin = (START if index == 0 else start) + RAMP_SETTLE
        end = schedule[index + 1][0] if index + 1 < len(schedule) else stop
        inside = (middle >= begin) & (middle <= end)
        try:
            rows[code] = measure.local_fit(control[inside], frequency[inside], GRID,
                                           OSCILLATORS[which]["half_width"])
        except MeasureError as problem:
            raise BenchError(f"{name}, code {code}: {problem}") from None
    return rows


def anchored(rows, points):
    """Ramped rows scaled through the static survey point at the preset voltage.

    A ramp reads up to 0.1% low from the tank's amplitude settling, while its
    slope agrees with static points within 2%, so the ramp gives the shape and
    the survey the level."""
    return {code: row * points[code] / np.interp(PRESET, GRID, row) for code, row in rows.items()}


def reaches(row, target, window, margin=0.0):
    low, high = np.interp(window, GRID, row)
    return low - margin <= target <= high + margin


def shaped(rows, points, code):
    """A code's row from the nearest ramped code, scaled to its own preset frequency."""
    nearest = min(rows, key=lambda ramped: abs(ramped - code))
    at_preset = np.interp(PRESET, GRID, rows[nearest])
    return rows[nearest] * points[code] / at_preset


def bank_levels(points, codes=CODES):
    """Frequency at the preset voltage of every code. The surveyed codes keep their
    measured value and the others follow a fit of 1 / f^2 to a constant and one term for
    each bit, because each bit of the bank adds its own capacitance."""
    surveyed = sorted(points)
    bits = np.array([[1.0] + [(code >> bit) & 1 for bit in range(4)] for code in surveyed])
    if len(surveyed) < bits.shape[1] or np.linalg.matrix_rank(bits) < bits.shape[1]:
        raise MeasureError(f"codes {surveyed} do not separate the four bits")
    inverse = np.array([points[code] ** -2 for code in surveyed])
    weights = np.linalg.lstsq(bits, inverse, rcond=None)[0]
    levels = {}
    for code in codes:
        value = weights @ np.array([1.0] + [(code >> bit) & 1 for bit in range(4)])
        if value <= 0:
            raise MeasureError(f"code {code} fits to no frequency")
        levels[code] = points.get(code, value ** -0.5)
    return levels


def nearest_code(levels, target=TARGETS[1]):
    return min(levels, key=lambda code: abs(levels[code] - target))


def bracketing_codes(levels, target=TARGETS[1]):
    """The code nearest the target at the survey's level and its neighbour on the
    target's other side, since the loop's preset level may lie a little off the
    survey's and make the neighbour the nearer there."""
    centre = nearest_code(levels, target)
    # a higher code lowers the frequency
    neighbour = centre + 1 if levels[centre] > target else centre - 1
    return [centre] + ([neighbour] if neighbour in levels else [])


def tuning_table(env, window, cpu, whole=True):
    """The VCO's tuning table. The code nearest 6.0 GHz and its neighbour on the other
    side of 6.0 GHz are ramped first. For the whole
    table every code whose curve, shaped like its nearest ramped neighbour, comes within
    PREDICT_MARGIN of an accepted frequency inside the window (low, high) is ramped too.
    Otherwise only those two codes are ramped, which is all that the loop bench uses."""
    points = survey(env, "vco", cpu, SURVEY_CODES)
    log("vco at 0.6 V: " + ", ".join(f"{code}: {f / 1e9:.4f}" for code, f in sorted(points.items())))
    try:
        levels = bank_levels(points)
    except MeasureError as problem:
        raise BenchError(f"vco survey: {problem}") from None
    centre = nearest_code(levels)
    rows = anchored(ramps(env, "vco", bracketing_codes(levels), cpu, "vco_ramp_centre"), levels)
    for attempt in range(2 if whole else 0):
        needed = [code for code in CODES if code not in rows
                  and any(reaches(shaped(rows, levels, code), target, window, PREDICT_MARGIN) for target in TARGETS)]
        if not needed:
            break
        rows.update(anchored(ramps(env, "vco", needed, cpu, f"vco_ramps_{attempt + 1}"), levels))
    table = [rows[code] if code in rows else shaped(rows, levels, code) for code in CODES]
    for code, row in enumerate(table):
        if np.any(np.diff(row) <= 0):
            raise BenchError(f"code {code}: the frequency does not rise with vtune")
        if whole and code not in rows and any(reaches(row, target, window) for target in TARGETS):
            raise BenchError(f"code {code} reaches an accepted frequency but was not ramped")
    for code in range(15):
        if np.interp(PRESET, GRID, table[code + 1]) >= np.interp(PRESET, GRID, table[code]):
            raise BenchError(f"code {code + 1} is not below code {code}: a higher code must lower the frequency")
    return np.array(table), points, centre, sorted(rows)


def ratio_errors(env, vco_table, centre, cpu):
    """3 f_free / f_vco - 1 in percent. The free-running divider is surveyed at the preset
    voltage on the survey's codes and the centre code, fitted by bit like the VCO, and
    ramped on the centre code, whose shape the others take."""
    points = survey(env, "ilfd", cpu, sorted(set(SURVEY_CODES) | {centre}))
    try:
        levels = bank_levels(points)
    except MeasureError as problem:
        raise BenchError(f"ilfd survey: {problem}") from None
    rows = anchored(ramps(env, "ilfd", [centre], cpu), levels)
    shape = 100 * (3 * rows[centre] / vco_table[centre] - 1)
    shape -= np.interp(PRESET, GRID, shape)
    errors = [shape + 100 * (3 * levels[code] / np.interp(PRESET, GRID, vco_table[code]) - 1) for code in CODES]
    return np.array(errors), levels


PERIOD = 5e-9
ICP_CODE = 1
CLOCK_EDGE = 30e-12
FIRST_EDGE = 3e-9
PUMP_VCTRL = (0.25, 0.35, 0.6, 0.85, 0.95)
# the loop bench's settling run stays between the low tap and 0.7 V
LOOP_PUMP_VCTRL = (0.35, 0.6, 0.85)
# feedback less reference in successive comparisons. a comparison leaves the pump's
# switch nodes disturbed for the next one, so the late feedback, the side that
# answers the positive charge at zero phase at every corner, is repeated and read
# the second time.
DETECTOR_STEP = 100e-12
DETECTOR_OFFSETS = (0.0, DETECTOR_STEP, -DETECTOR_STEP, -DETECTOR_STEP)
# the clocks start high and fall here, so the detector's release takes effect before the first comparison
RELEASE_EDGE = 1.5e-9
# the current is read on the flat part of a long pulse, after the switch edges and the replica's step
PLATEAU = (0.3e-9, 0.75e-9)
PULSE = 1e-9
UP_START = 2e-9
DOWN_START = 5e-9


def clock_points(edges, vdd):
    points = [(0.0, vdd), (RELEASE_EDGE, vdd), (RELEASE_EDGE + CLOCK_EDGE, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + CLOCK_EDGE, vdd), (edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + CLOCK_EDGE, 0.0)]
    return pwl(points)


def pump_lines(vdd, vctrl, code):
    return [
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vicp0 icp0 0 {vdd if code & 1 else 0}",
        f"vicp1 icp1 0 {vdd if code & 2 else 0}",
        "xbias vdd 0 en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias",
        "xcp vdd 0 up upb dn dnb pump_out iref_cp icp0 icp1 en cp",
        "vmeter pump_out vctrl 0",
        f"vctrl vctrl 0 {vctrl}",
        "* 1 gohm from every node lets the operating point settle the replica servo quickly",
        ".option rshunt=1e9 reltol=1e-4",
    ]


def pump_deck(env, vctrl, code):
    """The pump alone, its switches driven by the detector's own output cells, one up and one down pulse."""
    vdd = float(env["SIGNOFF_VDD"])
    up = pwl([(0, vdd), (UP_START, vdd), (UP_START + CLOCK_EDGE, 0), (UP_START + PULSE, 0),
              (UP_START + PULSE + CLOCK_EDGE, vdd)])
    down = pwl([(0, vdd), (DOWN_START, vdd), (DOWN_START + CLOCK_EDGE, 0), (DOWN_START + PULSE, 0),
                (DOWN_START + PULSE + CLOCK_EDGE, vdd)])
    return [
        f"pump currents at {vctrl} V, code {code}",
        *includes(env, kit=True),
        "",
        *pump_lines(vdd, vctrl, code),
        f"vupsource upin 0 {up}",
        f"vdownsource downin 0 {down}",
        "xupdrive up upin vdd 0 sg13g2_inv_4",
        "xupbpre upbin upin vdd 0 sg13g2_inv_1",
        "xupbdrive upb upbin vdd 0 sg13g2_inv_4",
        "xdowndrive dn downin vdd 0 sg13g2_inv_4",
        "xdownbpre dnbin downin vdd 0 sg13g2_inv_1",
        "xdownbdrive dnb dnbin vdd 0 sg13g2_inv_4",
        f".tran 5p {DOWN_START + PULSE + 1.5e-9:.4e} 0 20p",
    ]


def plateau(time, current, start):
    inside = (time >= start + PLATEAU[0]) & (time <= start + PLATEAU[1])
    if inside.sum() < 5:
        raise MeasureError("too few samples on the pulse")
    return float(np.trapezoid(current[inside], time[inside]) / np.ptp(time[inside]))


def pump_point(env, vctrl, code, cpu):
    name = f"pump_c{code}_v{round(vctrl * 1000):04d}"
    columns = run_deck(env, name, pump_deck(env, vctrl, code), ["time", "i(vmeter)"], cpu)
    try:
        up = plateau(columns["time"], columns["i(vmeter)"], UP_START)
        down = -plateau(columns["time"], columns["i(vmeter)"], DOWN_START)
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None
    if up <= 0 or down <= 0:
        raise BenchError(f"{name}: up must charge vctrl and down discharge it "
                         f"(up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA)")
    log(f"{name}: up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA")
    return up, down


# detector inputs driven and loaded as in rudil and the loop bench's settling run
DRIVERS = ["xrefbuffer ref refin vdd 0 sg13g2_buf_2", "xfbbuffer fb fbin vdd 0 sg13g2_buf_2",
           "cwire_ref ref 0 10f", "cwire_fb fb 0 10f"]


def detector_deck(env, vctrl, code, offsets=None):
    vdd = float(env["SIGNOFF_VDD"])
    offsets = DETECTOR_OFFSETS if offsets is None else offsets
    references = [FIRST_EDGE + index * PERIOD for index in range(len(offsets))]
    feedback = [edge + offset for edge, offset in zip(references, offsets)]
    stop = references[-1] + PERIOD / 2 + 0.1e-9
    lines = [
        f"detector and pump at {vctrl} V, code {code}",
        *includes(env, kit=True),
        "",
        *pump_lines(vdd, vctrl, code),
        f"vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)",
        f"vrefsource refin 0 {clock_points(references, vdd)}",
        f"vfbsource fbin 0 {clock_points(feedback, vdd)}",
        *DRIVERS,
        "xrefclock vdd 0 ref clk_ref100 clk_ref100b div2",
        "xfbclock vdd 0 fb clk_fb100 clk_fb100b div2",
        "xpfd vdd 0 ref fb hold up upb dn dnb pfd",
        f".tran 5p {stop:.4e} 0 20p",
    ]
    return lines, references


def detector(env, vctrl, code, cpu):
    """On-time of the detector, the charge of a comparison at zero phase, and the pump's
    charge for each second of phase error on either side, with the pump it drives."""
    vdd = float(env["SIGNOFF_VDD"])
    name = f"detector_c{code}_v{round(vctrl * 1000):04d}"
    lines, references = detector_deck(env, vctrl, code)
    columns = run_deck(env, name, lines, ["time", "i(vmeter)", "v(up)", "v(dn)", "v(ref)", "v(fb)"], cpu)
    time = columns["time"]
    try:
        charges = measure.pulse_charges(time, columns["i(vmeter)"], [edge - PERIOD / 2 for edge in references], PERIOD)
        offsets = measure.input_offsets(time, columns["v(ref)"], columns["v(fb)"], references, vdd / 2)
        # the late feedback is read on its second comparison
        zero, up, down = measure.detector_gains(offsets[[0, 1, 3]], charges[[0, 1, 3]])
        leading = references[1]
        rises = measure.rising_crossings(time, columns["v(dn)"], vdd / 2)
        falls = measure.falling_crossings(time, columns["v(dn)"], vdd / 2)
        late = rises[rises > leading]
        if late.size == 0 or not np.any(falls > late[0]):
            raise MeasureError("no down pulse in the comparison with the reference leading")
        on_time = falls[falls > late[0]][0] - late[0]
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None
    log(f"{name}: inputs {offsets[0] * 1e12:+.1f} ps apart at the source's zero, on-time {on_time * 1e12:.0f} ps, "
        f"charge at zero phase {zero * 1e15:+.2f} fC, gain {up * 1e6:.1f} uA up and {down * 1e6:.1f} uA down")
    return on_time, zero, up, down


def pump_table(env, cpu, code=ICP_CODE, servo=False, levels=PUMP_VCTRL):
    """Up and down currents against vctrl at the loop's code, the code scale, the on-time,
    and the charge that a comparison at zero phase leaves."""
    ups, downs = [], []
    for vctrl in levels:
        up, down = pump_point(env, vctrl, code, cpu)
        ups.append(up)
        downs.append(down)
    middle = levels.index(PRESET)
    reference = 0.5 * (ups[middle] + downs[middle])
    on_time, charge, up, down = detector(env, PRESET, code, cpu)
    # the long pulses give the shape against vctrl and the comparisons the gain that the
    # loop sees. the two part by up to a third at slow, so only a gross error fails here.
    up_scale, down_scale = up / ups[middle], down / downs[middle]
    if not (0.5 < up_scale < 2 and 0.5 < down_scale < 2):
        raise BenchError(f"the detector's comparisons give {up * 1e6:.0f} and {down * 1e6:.0f} uA against "
                         f"the pump's own {ups[middle] * 1e6:.0f} and {downs[middle] * 1e6:.0f} uA")
    gains = (up, down)
    ups = [value * up_scale for value in ups]
    downs = [value * down_scale for value in downs]
    scale = []
    for other in range(4):
        if other == code:
            scale.append(1.0)
            continue
        up, down = pump_point(env, PRESET, other, cpu)
        scale.append(0.5 * (up + down) / reference)
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise BenchError(f"the pump current does not rise with its code ({scale})")
    pump = {"code": code, "vctrl_v": list(levels), "up_a": ups, "down_a": downs,
            "offset_c": [charge] * len(levels), "code_scale": scale}
    if servo:
        pump["servo"] = replica_servo(env, code, on_time, charge, gains, cpu)
    return pump, on_time


# a train of one-sided comparisons at the detector's period shows the replica servo,
# which needs tens of nanoseconds to answer the current that one side steers onto rep.
# twelve early feedbacks carry the pump from its short-pulse charge towards its long-pulse
# current, and twelve late ones do the same on the up side, which a pull-in from below
# needs; six early ones after a rest show the servo leaving a long up train
SERVO_STEP = 250e-12
SERVO_RUN = 12
SERVO_OFFSETS = ((0.0,) + (-SERVO_STEP,) * SERVO_RUN + (0.0,) * 3 + (SERVO_STEP,) * SERVO_RUN + (0.0,) * 3
                 + (-SERVO_STEP,) * 6)
# rep's own capacitor, which the fit cannot tell from the servo's gain with vctrl held
SERVO_REP = 0.5e-12


def replica_servo(env, code, on_time, zero, gains, cpu):
    """Sharing capacitance and gain of the replica servo and the pump's one-sided currents
    under it, fitted to the charge of every comparison of a train at the preset voltage
    (measure_model.servo_charges). The currents are given against the detector run's gains."""
    vdd = float(env["SIGNOFF_VDD"])
    name = f"servo_c{code}"
    lines, references = detector_deck(env, PRESET, code, SERVO_OFFSETS)
    columns = run_deck(env, name, lines, ["time", "i(vmeter)", "v(ref)", "v(fb)"], cpu)
    try:
        charges = measure.pulse_charges(columns["time"], columns["i(vmeter)"],
                                        [edge - PERIOD / 2 for edge in references], PERIOD)
        offsets = measure.input_offsets(columns["time"], columns["v(ref)"], columns["v(fb)"], references, vdd / 2)
        share, gain, up, down, misfit = measure.fit_servo(offsets, charges, PERIOD, on_time, gains[0], gains[1],
                                                          zero, SERVO_REP)
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None
    log(f"{name}: charges " + ", ".join(f"{value * 1e15:.1f}" for value in charges)
        + f" fC; share {share * 1e15:.0f} fF, gain {gain:.0f} A/V/s, currents {up * 1e6:.1f} uA up and "
        f"{down * 1e6:.1f} uA down, misfit {misfit * 1e15:.1f} fC")
    return {"rep_f": SERVO_REP, "share_f": share, "gain_a_per_v_s": gain,
            "up_scale": up / gains[0], "down_scale": down / gains[1], "misfit_c": misfit}


# the banks' isolation resistors and varactors act as part of C2 below about 10 MHz
FILTER_FROM = 10e3
FILTER_TO = 10e6
FILTER_TOLERANCE = 0.03


def filter_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    return [
        "loop filter admittance at vtune",
        *includes(env),
        "",
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "vpreset preset 0 0",
        "vband0 band 0 0",
        f"vtune vtune 0 dc {PRESET} ac 1",
        "xlpf vdd 0 vtune preset vtap_lo vtap_hi lpf",
        "xvwin vdd 0 vtune vtap_lo vtap_hi vlow vhigh en vwin",
        "* both banks' varactors hang on vtune, with their tank nodes at the supply",
        "xvcobank vdd vdd vtune band band band band vdd 0 vco_bank",
        "xilfdbank vdd vdd vtune band band band band vdd 0 ilfd_bank",
        "cwire vtune 0 30f",
        "",
        f".ac dec 10 {FILTER_FROM:.4g} {FILTER_TO:.4g}",
    ]


def loop_filter(env, cpu):
    """R, C1 and C2 of the filter with everything that loads vtune, from its admittance."""
    name = "filter"
    columns = run_deck(env, name, filter_deck(env), ["frequency", "real(i(vtune))", "imag(i(vtune))"], cpu)
    admittance = -(columns["real(i(vtune))"] + 1j * columns["imag(i(vtune))"])
    try:
        return measure.fit_filter(columns["frequency"], admittance, FILTER_TOLERANCE)
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None


def taps_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    return [
        "window taps and preset level",
        *includes(env),
        "",
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vpreset preset 0 {vdd}",
        "xlpf vdd 0 vtune preset vtap_lo vtap_hi lpf",
        "xvwin vdd 0 vtune vtap_lo vtap_hi vlow vhigh en vwin",
        "xvcobank vdd vdd vtune 0 0 0 0 vdd 0 vco_bank",
        "xilfdbank vdd vdd vtune 0 0 0 0 vdd 0 ilfd_bank",
        ".tran 10p 100p",
    ]


def window_taps(env, cpu):
    """The window comparators' taps and the level that preset holds vtune at, which follow vdd."""
    name = "taps"
    columns = run_deck(env, name, taps_deck(env), ["time", "v(vtune)", "v(vtap_lo)", "v(vtap_hi)"], cpu)
    low, high, preset = columns["v(vtap_lo)"][-1], columns["v(vtap_hi)"][-1], columns["v(vtune)"][-1]
    if not 0 < low < preset < high < float(env["SIGNOFF_VDD"]):
        raise BenchError(f"{name}: taps at {low:.3f} and {high:.3f} V around a preset of {preset:.3f} V")
    log(f"{name}: window {low:.3f} to {high:.3f} V, preset {preset:.3f} V")
    return float(low), float(high), float(preset)


DIVIDER_STOP = 14e-9
DIVIDER_FROM = 5e-9
DIVIDER_SWING = 0.8
DIVIDER_SOURCE = 100


def divider_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    amplitude = DIVIDER_SWING / 2
    return [
        "divider chain delay",
        *includes(env, kit=True),
        "",
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "* the divider's tank, a 2 GHz sine on each side through its source resistance",
        f"vtankp tankp 0 sin({vdd} {amplitude} 2e9 0 0 0)",
        f"vtankn tankn 0 sin({vdd} {amplitude} 2e9 0 0 180)",
        f"rtankp tankp inp {DIVIDER_SOURCE}",
        f"rtankn tankn inn {DIVIDER_SOURCE}",
        "xc2c vdd 0 inp inn clk2g clk2gb en c2c",
        "xdcc vdd 0 clk2g clk_out clk_outb vdd vdd vdd vdd vdd 0 en dcc",
        "xdiv2 vdd 0 clk2g clk1g clk1gb div2",
        "xdiv5 vdd 0 clk1g fb div5",
        "* the detector's feedback flip-flop and the logic clock divider load fb",
        "xfbflop fbq fbqb fb vdd vdd vdd 0 sg13g2_dfrbp_1",
        "xfbclock vdd 0 fb clk_fb100 clk_fb100b div2",
        "cwire_clk2g clk2g 0 20f",
        "cwire_fb fb 0 10f",
        "",
        "* the dynamic nodes float in dc, so the run starts from rest",
        f".tran 5p {DIVIDER_STOP:.4e} 0 10p uic",
    ]


def stage_delay(triggers, outputs, start):
    """Mean time from each output rise after start back to the latest trigger before it."""
    delays = []
    for edge in outputs[outputs >= start]:
        earlier = triggers[triggers < edge]
        if earlier.size:
            delays.append(edge - earlier[-1])
    if not delays:
        raise MeasureError("no output edge after its trigger")
    return float(np.mean(delays))


def divider_delay(env, cpu):
    """Delay from the divider's output crossing to the feedback edge at the detector."""
    vdd = float(env["SIGNOFF_VDD"])
    name = "dividers"
    names = ["time", "v(inp)", "v(inn)", "v(clk2g)", "v(clk1g)", "v(fb)"]
    columns = run_deck(env, name, divider_deck(env), names, cpu)
    time = columns["time"]
    try:
        tank = measure.all_crossings(time, columns["v(inp)"] - columns["v(inn)"])
        clk2g = measure.rising_crossings(time, columns["v(clk2g)"], vdd / 2)
        clk1g = measure.rising_crossings(time, columns["v(clk1g)"], vdd / 2)
        fb = measure.rising_crossings(time, columns["v(fb)"], vdd / 2)
        late = fb[fb >= DIVIDER_FROM]
        if len(late) < 2 or np.max(np.abs(np.diff(late) - 5e-9)) > 5e-12:
            raise MeasureError("the feedback does not run at a tenth of 2 GHz")
        delays = (stage_delay(tank, clk2g, DIVIDER_FROM), stage_delay(clk2g, clk1g, DIVIDER_FROM),
                  stage_delay(clk1g, fb, DIVIDER_FROM))
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None
    log(f"{name}: c2c {delays[0] * 1e12:.0f} ps, div2 {delays[1] * 1e12:.0f} ps, div5 {delays[2] * 1e12:.0f} ps")
    return sum(delays)


# the VCO drives the divider at the centre code, and its own code and vtune set the
# detuning. one run a staircase, each from the start, because the divider can stop while
# it beats far from lock and took more than 9 ns to capture again at slow. the first runs
# the VCO one code faster with vtune rising, the second two codes slower with vtune
# falling, so each starts inside the lock range and steps outwards from the lock point
# of the level before
LOCK_STAIRCASES = {"above": (-1, (0.2, 0.35, 0.5, 0.65, 0.8, 0.95, 1.1)),
                   "below": (2, (1.1, 0.9, 0.7, 0.5, 0.3, 0.1))}
LOCK_FIRST = 8e-9
LOCK_HOLD = 5e-9
# a level is held when its phase moves by less than LOCK_DRIFT over half of the last
# LOCK_MEASURE, which holds only about four divider cycles. at slow the phase still
# creeps by 0.004 cycle a ns after 5 ns near either edge, and a beat just past an edge
# lingers near the lost lock point, so the two are told apart only to within a step
LOCK_MEASURE = 2e-9
LOCK_DRIFT = 0.01
LOCK_STEP = 6e-12
# a staircase stops at the first level predicted past every detuning that the tables
# reach, with this much to spare for the prediction, which leaves out both runs'
# start-up and the VCO's load by the divider
LOCK_SPARE = 0.3e-2


def lock_schedule(code, side, count=None):
    """(VCO code, vtune, start, end) of the first count levels of one staircase."""
    offset, voltages = LOCK_STAIRCASES[side]
    vco_code = min(max(code + offset, CODES[0]), CODES[-1])
    levels, time = [], 0.0
    for index, vtune in enumerate(voltages[:count]):
        hold = LOCK_FIRST if index == 0 else LOCK_HOLD
        levels.append((vco_code, vtune, time, time + hold))
        time += hold
    return levels


def needed_detunings(errors):
    """Largest detuning below and above three times the free-running frequency, as
    fractions, over every row of ratio errors in percent."""
    errors = np.asarray(errors, dtype=float) / 100
    if errors.size == 0 or not np.all(np.isfinite(errors)) or np.any(errors <= -1):
        raise MeasureError("no usable ratio errors")
    detunings = 1 / (1 + errors) - 1
    return float(-detunings.min()), float(detunings.max())


def staircase_count(side, predicted, needed):
    """Levels to run: up to the first whose predicted detuning lies past the needed one
    on its side by LOCK_SPARE, and never fewer than two."""
    outward = np.asarray(predicted, dtype=float) * (1 if side == "above" else -1)
    if outward.size < 2 or np.any(np.diff(outward) <= 0):
        raise MeasureError(f"the {side} staircase does not step outwards")
    past = np.flatnonzero(outward > needed + LOCK_SPARE)
    return max(2, int(past[0]) + 1) if past.size else int(outward.size)


def predicted_detunings(code, side, vco_table, f_free):
    """Detuning of each level from the tuning table and the divider's survey, carried to
    the run's step. Beyond the grid the table continues along its end slopes."""
    result = []
    for vco_code, vtune, _, _ in lock_schedule(code, side):
        row = vco_table[vco_code]
        if vtune < GRID[0]:
            f_vco = row[0] + (row[1] - row[0]) / (GRID[1] - GRID[0]) * (vtune - GRID[0])
        elif vtune > GRID[-1]:
            f_vco = row[-1] + (row[-1] - row[-2]) / (GRID[-1] - GRID[-2]) * (vtune - GRID[-1])
        else:
            f_vco = np.interp(vtune, GRID, row)
        f_vco = measure.trap_frequency(f_vco, OSCILLATORS["vco"]["step"], LOCK_STEP)
        result.append(f_vco / (3 * f_free) - 1)
    return result


def lock_deck(env, code, side, count=None):
    """VCO loaded by the divider, the divider at code and the preset voltage, loaded by its buffer."""
    vdd = float(env["SIGNOFF_VDD"])
    levels = lock_schedule(code, side, count)
    points = [(0.0, levels[0][1])]
    for _, vtune, start, _ in levels[1:]:
        points += [(start, points[-1][1]), (start + EDGE, vtune)]
    stop = levels[-1][3]
    lines = [
        f"divider lock range at code {code}, {side}",
        *includes(env, ["coil.spice", "vco.spice", "ilfd.spice"]),
        "",
        *supplies(vdd),
        *band_sources(vdd, [(0.0, levels[0][0])], "vcoband"),
        *band_sources(vdd, [(0.0, code)]),
        f"vtune vtune 0 {pwl(points)}",
        f"vtunedivider vtunedivider 0 {PRESET}",
        "xvco vdd 0 inp inn vtune vcoband0 vcoband1 vcoband2 vcoband3 nbias_vco en vco",
        "cwirep inp 0 15f",
        "cwiren inn 0 15f",
        "xdut vdd 0 inp inn outp outn vtunedivider band0 band1 band2 band3 nbias_ilfd vinj en ilfd",
        "xbuffer vdd 0 outp outn clk clkb en c2c",
        "cwireclk clk 0 20f",
        "cwireclkb clkb 0 20f",
        "ikickvco inp inn pwl(0 0 0.2n 0 0.25n 1m 0.3n 0)",
        "ikick outp outn pwl(0 0 0.2n 0 0.25n 1m 0.3n 0)",
        f".tran {LOCK_STEP:.4e} {stop:.4e} 0 {LOCK_STEP:.4e}",
    ]
    return lines, levels


def lock_edge(env, code, side, f_free, cpu, count=None):
    """Detuning of the last level held on one staircase, as a fraction."""
    name = f"ilfd_lock_{side}"
    lines, levels = lock_deck(env, code, side, count)
    columns = run_deck(env, name, lines, ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)"], cpu)
    time = columns["time"]
    try:
        source = measure.rising_crossings(time, columns["v(inp)"] - columns["v(inn)"])
        divider = measure.rising_crossings(time, columns["v(outp)"] - columns["v(outn)"])
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None
    detunings, locked = [], []
    for vco_code, vtune, _, end in levels:
        begin = end - LOCK_MEASURE
        try:
            detuning = measure.window_frequency(source, begin, end) / (3 * f_free) - 1
            phase = measure.settled_phase(source, divider, begin, end, LOCK_DRIFT)
        except MeasureError as problem:
            raise BenchError(f"{name}, VCO code {vco_code} at {vtune} V: {problem}") from None
        detunings.append(detuning)
        locked.append(phase is not None)
        log(f"{name}: VCO code {vco_code} at {vtune} V, {100 * detuning:+.2f}%, "
            + ("no lock" if phase is None else f"phase {phase:.3f}"))
    try:
        edge, bounded = measure.staircase_edge(detunings, locked)
    except MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None
    if not bounded:
        log(f"{name}: still locked at {100 * edge:+.2f}%, the last level")
    return edge, bounded


def lock_range(env, code, f_free, cpu, vco_table, errors):
    """Edges of the divider's lock range in percent below and above three times f_free, the
    free-running frequency of the divider's survey, each the outermost detuning held. Each
    staircase stops once it has passed every detuning that the ratio errors reach, so an
    edge that it does not find is a lower bound that covers them."""
    f_free = measure.trap_frequency(f_free, OSCILLATORS["ilfd"]["step"], LOCK_STEP)
    try:
        needed = dict(zip(("below", "above"), needed_detunings(errors)))
        counts = {side: staircase_count(side, predicted_detunings(code, side, vco_table, f_free), needed[side])
                  for side in ("above", "below")}
    except MeasureError as problem:
        raise BenchError(f"ilfd_lock: {problem}") from None
    log(f"ilfd_lock: the tables reach {100 * needed['below']:.2f}% below and {100 * needed['above']:.2f}% above; "
        f"{counts['above']} and {counts['below']} levels")
    edges = {side: lock_edge(env, code, side, f_free, cpu, counts[side]) for side in ("above", "below")}
    for side, sign in (("above", 1), ("below", -1)):
        edge, bounded = edges[side]
        if not bounded and sign * edge < needed[side]:
            raise BenchError(f"ilfd_lock: the {side} staircase stopped at {100 * edge:+.2f}%, short of the "
                             f"{100 * needed[side]:.2f}% that the tables reach")
    above, below = 100 * edges["above"][0], -100 * edges["below"][0]
    log(f"ilfd_lock: lock from {below:.2f}% below to {above:.2f}% above three times the free-running frequency")
    return below, above
