import math

import numpy as np

BITS = 6
TOP_CODE = 2 ** BITS - 1


def crossings(time, volts, threshold):
    """Times of the rising and falling crossings of threshold, linearly interpolated."""
    if len(time) != len(volts) or len(time) < 2:
        raise ValueError("waveform has fewer than two points or unequal columns")
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = volts[index - 1] - threshold, volts[index] - threshold
        if not (math.isfinite(before) and math.isfinite(after) and math.isfinite(time[index])):
            raise ValueError(f"waveform is not finite near t = {time[index]}")
        if time[index] <= time[index - 1]:
            raise ValueError(f"time does not increase at t = {time[index]}")
        if (before < 0) == (after < 0):
            continue
        moment = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
        (rising if after >= 0 else falling).append(moment)
    return rising, falling


def duty(time, volts, threshold):
    """High time over period in percent, over the whole cycles from the first rising crossing to the last."""
    rising, falling = crossings(time, volts, threshold)
    if len(rising) < 2:
        raise ValueError("fewer than two rising crossings, so no whole cycle")
    start, end = rising[0], rising[-1]
    high = 0.0
    for cycle in range(len(rising) - 1):
        falls = [moment for moment in falling if rising[cycle] < moment < rising[cycle + 1]]
        if len(falls) != 1:
            raise ValueError(f"cycle at t = {rising[cycle]} has {len(falls)} falling crossings")
        high += falls[0] - rising[cycle]
    return 100.0 * high / (end - start)


def period(time, volts, threshold):
    """Mean period over the whole cycles."""
    rising, _ = crossings(time, volts, threshold)
    if len(rising) < 2:
        raise ValueError("fewer than two rising crossings, so no period")
    return (rising[-1] - rising[0]) / (len(rising) - 1)


def window(time, values, start, end):
    """The waveform on [start, end], with points interpolated at both ends."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal columns of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    # times that a sum of steps rounds a part per million past the waveform still count as its ends
    slack = 1e-6 * (end - start)
    if not (start < end and time[0] - slack <= start and end <= time[-1] + slack):
        raise ValueError(f"window {start} to {end} lies outside the waveform, {time[0]} to {time[-1]}")
    start, end = max(start, time[0]), min(end, time[-1])
    inside = (time > start) & (time < end)
    moments = np.concatenate(([start], time[inside], [end]))
    return moments, np.interp(moments, time, values)


def mean(time, values, start, end):
    """Time average of a piecewise-linear waveform over [start, end]."""
    moments, levels = window(time, values, start, end)
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(moments)) / 2 / (end - start))


def level_at_end(time, values, cycle):
    """The local mean of a rippling node at the last time point: the mean of the last cycle, carried on by
    half a cycle at the rate set by the cycle before it."""
    end = float(time[-1])
    last = mean(time, values, end - cycle, end)
    before = mean(time, values, end - 2 * cycle, end - cycle)
    return last + (last - before) / 2


def predict(levels, code):
    """A first guess of the level at code from the levels measured at other codes: linear between the
    nearest codes on either side, or carried on from the nearest and farthest codes of one side."""
    if not levels:
        raise ValueError("no level measured yet")
    if code in levels:
        return levels[code]
    below = sorted(known for known in levels if known < code)
    above = sorted(known for known in levels if known > code)
    if below and above:
        pair = below[-1], above[0]
    elif len(below) >= 2:
        pair = below[0], below[-1]
    elif len(above) >= 2:
        pair = above[0], above[-1]
    else:
        return levels[(below or above)[0]]
    slope = (levels[pair[1]] - levels[pair[0]]) / (pair[1] - pair[0])
    return levels[pair[0]] + slope * (code - pair[0])


def search(above, bits=BITS):
    """Successive approximation of the trim code. above(code) is the comparator's answer, true when duty
    is above 50% at that code; a higher code raises duty. Returns the code and the trials in order."""
    code, trials = 0, []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        trials.append(trial)
        if not above(trial):
            code = trial
    return code, trials


def mean_code(first, second):
    """Mean of the two chop phases' codes, halves rounded up."""
    return (first + second + 1) // 2


def unchecked_sides(decisions, margin):
    """Sides of 50% that no decision of one chop phase has checked yet. decisions are (code, duty_pct, hi)
    with hi a bool. A duty more than margin from 50% has a known answer, and a wrong one raises."""
    seen = set()
    for code, duty_pct, hi in decisions:
        if abs(duty_pct - 50) <= margin:
            continue
        high = duty_pct > 50
        if hi != high:
            raise ValueError(f"hi = {int(hi)} at code {code}, whose duty is {duty_pct:.2f}%")
        seen.add("high" if high else "low")
    return [side for side in ("low", "high") if side not in seen]


def check_trim_sign(points, span=16):
    """A higher trim code must raise duty: every pair of codes at least span apart, from (code, duty_pct)."""
    for first_code, first_duty in points:
        for second_code, second_duty in points:
            if second_code - first_code >= span and second_duty <= first_duty:
                raise ValueError(f"code {second_code} gives {second_duty:.2f}% and code {first_code} "
                                 f"gives {first_duty:.2f}%, so a higher code does not raise duty")


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = [word.lower() for word in handle.readline().split()]
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as problem:
        raise ValueError(f"{path}: unreadable ({problem})") from None
    if table.size == 0 or table.shape[1] != len(header) or table.shape[0] < 2:
        raise ValueError(f"{path}: no table of {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: data holds nan or inf")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: no column {name}")
        columns[name] = table[:, header.index(name.lower())]
    return columns
