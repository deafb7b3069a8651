import numpy as np


def rising_crossings(time, signal, hysteresis=0.0):
    """Times where signal rises through zero, linearly interpolated.

    A crossing counts only after the signal has been below -hysteresis, and
    it is dated where the signal passes zero."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal 1-d arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    edges = []
    armed = False
    for i in range(1, signal.size):
        if signal[i - 1] < -hysteresis:
            armed = True
        if armed and signal[i - 1] < 0 <= signal[i]:
            fraction = -signal[i - 1] / (signal[i] - signal[i - 1])
            edges.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
            armed = False
    return np.array(edges)


def cycles_per_period(fast_edges, slow_edges):
    """Number of fast rising edges inside each slow cycle [edge, next edge)."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    counts = np.searchsorted(fast_edges, slow_edges[1:]) - np.searchsorted(fast_edges, slow_edges[:-1])
    return counts


def locked_by_three(fast_edges, slow_edges, minimum_cycles=10):
    """True when every slow cycle holds exactly three fast cycles."""
    counts = cycles_per_period(fast_edges, slow_edges)
    return counts.size >= minimum_cycles and bool(np.all(counts == 3))


def frequency(edges):
    """Mean frequency over whole cycles between the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise ValueError("too few edges for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def peak_swing(signal):
    """Half the peak-to-peak of a differential signal."""
    signal = np.asarray(signal, dtype=float)
    if signal.size == 0:
        raise ValueError("empty waveform")
    return 0.5 * (np.max(signal) - np.min(signal))
