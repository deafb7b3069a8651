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


def fast_phase(fast_edges, times):
    """Fast cycles elapsed at each time, counted from the first fast edge and
    interpolated linearly between edges. Times outside the edges are an error."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if fast_edges.size < 2 or np.any(np.diff(fast_edges) <= 0):
        raise ValueError("fast edges must be at least two, increasing")
    if times.size and (times[0] < fast_edges[0] or times[-1] > fast_edges[-1]):
        raise ValueError("slow edges reach outside the fast edges")
    return np.interp(times, fast_edges, np.arange(fast_edges.size))


def cycles_per_period(fast_edges, slow_edges):
    """Whole fast cycles in each slow cycle, from the fast phase at the slow edges.

    Counting by phase rather than by edges between edges keeps the count
    steady when a slow edge falls next to a fast one."""
    phase = fast_phase(fast_edges, slow_edges)
    return np.rint(np.diff(phase)).astype(int)


def phase_drift(fast_edges, slow_edges):
    """Spread, in fast cycles, of the fast phase at each slow edge less three
    cycles a slow cycle."""
    phase = fast_phase(fast_edges, slow_edges)
    if phase.size < 2:
        raise ValueError("too few slow edges")
    residual = phase - 3.0 * np.arange(phase.size)
    return float(np.max(residual) - np.min(residual))


def locked_by_three(fast_edges, slow_edges, minimum_cycles=6, tolerance=0.04):
    """True when every slow cycle holds exactly three fast cycles and the
    phase between them stays within tolerance (fast cycles) over the run."""
    counts = cycles_per_period(fast_edges, slow_edges)
    if counts.size < minimum_cycles or not np.all(counts == 3):
        return False
    return phase_drift(fast_edges, slow_edges) <= tolerance


def longest_run(flags):
    """First and last index of the longest run of true flags, the earliest
    of equal runs; (0, -1) when none is true."""
    best, first = (0, -1), None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and first is None:
            first = index
        if not flag and first is not None:
            if index - 1 - first > best[1] - best[0]:
                best = (first, index - 1)
            first = None
    return best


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
