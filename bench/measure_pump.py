import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no data file")
    lines = path.read_text().split("\n")
    header = lines[0].split() if lines else []
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"{path}: a row is not numeric") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data holds nan or inf")
    columns = {name: table[:, header.index(name)] for name in names}
    if "time" in columns and np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def window(time, start, period, cycles):
    """Check that [start, start + cycles * period] lies inside the waveform, and return its end."""
    time = np.asarray(time, dtype=float)
    if period <= 0 or cycles < 1:
        raise MeasureError("the window needs a positive period and one cycle or more")
    stop = start + cycles * period
    if len(time) < 2 or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    return stop


def charge_per_cycle(time, current, start, period, cycles):
    """Mean charge a cycle that a current carries over whole cycles, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    stop = window(time, start, period, cycles)
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)) / cycles


def cycle_charges(time, current, starts, length):
    """Charge that a current carries in each window [start, start + length]."""
    return np.array([charge_per_cycle(time, current, start, length, 1) for start in starts])


def fourier_peak(time, value, start, period, cycles, harmonic=1, points=400):
    """Peak amplitude of one harmonic of the cycle frequency, over whole cycles.

    The waveform is resampled on a uniform grid, and a drift taken from the first and last
    cycles' means is removed first, so that a slow change of the control voltage does not
    leak into the harmonic. A periodic part leaves every cycle's mean alike, so it is kept."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window(time, start, period, cycles)
    count = points * cycles
    grid = start + period * np.arange(count) / points
    samples = np.interp(grid, time, value)
    if cycles > 1:
        means = samples.reshape(cycles, points).mean(axis=1)
        slope = (means[-1] - means[0]) / ((cycles - 1) * period)
        samples = samples - slope * (grid - start)
    phase = np.exp(-2j * math.pi * harmonic * np.arange(count) / points)
    return float(2 * abs(np.sum(samples * phase)) / count)


def spur_dbc(kvco, ripple, fref):
    """Reference spur of a narrow-band FM from a control ripple of peak ripple volts at fref."""
    if kvco <= 0 or fref <= 0:
        raise MeasureError("the VCO gain and the reference must be positive")
    if ripple <= 0:
        raise MeasureError("no ripple at the reference frequency")
    return 20 * math.log10(kvco * ripple / (2 * fref))


def rising_edges(time, value, level):
    """Times at which value rises through level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def edge_offsets(ref_edges, fb_edges, nominal, reach):
    """fb minus ref for the pair of edges found within reach of each nominal time."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    offsets = []
    for when in nominal:
        ref = ref_edges[np.abs(ref_edges - when) < reach]
        fb = fb_edges[np.abs(fb_edges - when) < reach]
        if len(ref) != 1 or len(fb) != 1:
            raise MeasureError(f"{len(ref)} reference and {len(fb)} feedback edges near {when * 1e9:.3f} ns, "
                               "one of each expected")
        offsets.append(fb[0] - ref[0])
    return np.array(offsets)


def balance(offsets, charges, signs, expected_slope):
    """Offset of zero net charge from cycles stepped up (+1) and down (-1) around a centre.

    Each group must hold as many even cycles as odd ones, so that a load that alternates from
    cycle to cycle cancels. The slope between the groups must be positive, because a reference
    that leads further must charge the control node up, and near the expected pump current.
    Returns the offset and the slope in coulombs a second of offset."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    signs = np.asarray(signs)
    if not (len(offsets) == len(charges) == len(signs)) or len(signs) < 2:
        raise MeasureError("offsets, charges and signs differ in length")
    if not np.all((signs == 1) | (signs == -1)):
        raise MeasureError("signs must be +1 or -1")
    parity = np.arange(len(signs)) % 2
    for sign in (1, -1):
        group = parity[signs == sign]
        if len(group) == 0 or 2 * np.sum(group) != len(group):
            raise MeasureError("each step group needs as many even cycles as odd ones")
    up, down = signs == 1, signs == -1
    spread = offsets[up].mean() - offsets[down].mean()
    if spread <= 0:
        raise MeasureError("the stepped-up cycles do not lead the stepped-down ones")
    slope = (charges[up].mean() - charges[down].mean()) / spread
    if slope <= 0:
        raise MeasureError(f"the charge falls by {-slope * 1e3:.3g} fC/ps as the reference leads further: "
                           "the pump is reversed")
    if not expected_slope / 2 < slope < 2 * expected_slope:
        raise MeasureError(f"the charge moves {slope * 1e3:.3g} fC/ps with the offset against about "
                           f"{expected_slope * 1e3:.3g} fC/ps expected")
    return float(offsets.mean() - charges.mean() / slope), float(slope)


def window_flags(points, vlow, vhigh, low_tap, high_tap, threshold):
    """Check the window comparators against the stated polarity at control voltages clear of the taps.

    vlow must be 1 below the low tap and 0 above it, vhigh 1 above the high tap and 0 below it.
    Returns the list of (point, vlow, vhigh) read as logic levels."""
    if not len(points) == len(vlow) == len(vhigh) or len(points) == 0:
        raise MeasureError("points and comparator outputs differ in length")
    read = []
    for point, low, high in zip(points, vlow, vhigh):
        if abs(point - low_tap) < 0.02 or abs(point - high_tap) < 0.02:
            raise MeasureError(f"{point:.3f} V lies too near a tap for a known answer")
        got = (int(low > threshold), int(high > threshold))
        want = (int(point < low_tap), int(point > high_tap))
        if got != want:
            raise MeasureError(f"at {point:.3f} V vlow, vhigh read {got[0]}, {got[1]} and must be {want[0]}, {want[1]}")
        read.append((point, *got))
    return read


def frequency(time, value, start, stop):
    """Mean frequency from the rising zero crossings of value between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("frequency window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    edges = rising_edges(time[inside], value[inside], 0.0)
    if len(edges) < 10:
        raise MeasureError(f"{len(edges)} edges are too few for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def worst(values, key=abs):
    """The value with the largest key, and its index."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    index = max(range(len(values)), key=lambda position: key(values[position]))
    return values[index], index
