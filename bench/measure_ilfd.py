import math

import numpy as np

from measure_vco import MeasureError


def rising_crossings(time, signal, hysteresis=0.0):
    """Times where signal rises through zero, linearly interpolated.

    A crossing counts only after the signal has been below -hysteresis, and
    it is dated where the signal passes zero."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal 1-d arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    below = signal < -hysteresis
    rising = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0)) + 1
    edges = []
    armed_from = -1
    below_index = np.flatnonzero(below)
    for i in rising:
        # armed when the signal was below -hysteresis since the last counted edge
        k = np.searchsorted(below_index, i - 1, side="right") - 1
        if k < 0 or below_index[k] <= armed_from:
            continue
        fraction = -signal[i - 1] / (signal[i] - signal[i - 1])
        edges.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
        armed_from = i - 1
    return np.array(edges)


def fast_phase(fast_edges, times):
    """Fast cycles elapsed at each time, counted from the first fast edge and
    interpolated linearly between edges. Times outside the edges are an error."""
    fast_edges = np.asarray(fast_edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if fast_edges.size < 2 or np.any(np.diff(fast_edges) <= 0):
        raise MeasureError("fast edges must be at least two, increasing")
    if times.size and (times[0] < fast_edges[0] or times[-1] > fast_edges[-1]):
        raise MeasureError("slow edges reach outside the fast edges")
    return np.interp(times, fast_edges, np.arange(fast_edges.size))


def cycles_per_period(fast_edges, slow_edges):
    """Whole fast cycles in each slow cycle, from the fast phase at the slow edges.

    Counting by phase rather than by edges between edges keeps the count
    steady when a slow edge falls next to a fast one."""
    phase = fast_phase(fast_edges, slow_edges)
    return np.rint(np.diff(phase)).astype(int)


def injection_phase(fast_edges, slow_edges, ratio=3):
    """Fast phase at each slow edge less ratio cycles a slow cycle, in fast cycles.

    In lock this settles to a constant whose fraction is the injection phase,
    and a slip moves it by a whole cycle."""
    phase = fast_phase(fast_edges, slow_edges)
    residual = phase - ratio * np.arange(phase.size)
    return residual - math.floor(residual[-1]) if residual.size else residual


def slips(fast_edges, slow_edges, ratio=3):
    """Whole fast cycles by which the injection phase has moved.

    A slow beat spreads each slip over many slow cycles, each of which still
    rounds to ratio fast cycles, so slips are counted from the phase."""
    phase = injection_phase(fast_edges, slow_edges, ratio)
    if phase.size < 2:
        raise MeasureError("too few slow edges to watch for slips")
    return int(math.floor(np.ptp(phase) + 0.5))


def frequency(edges):
    """Mean frequency over whole cycles between the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("too few edges for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def peak_swing(signal):
    """Half the peak-to-peak of a differential signal."""
    signal = np.asarray(signal, dtype=float)
    if signal.size == 0:
        raise MeasureError("empty waveform")
    return 0.5 * (np.max(signal) - np.min(signal))


def settled_value(times, values, least_points=6):
    """Final value of an exponential settling, fitted as final + a exp(-t / tau).

    Returns the final value, tau and an uncertainty: the larger of the rms
    residual and the change in the final value when the earlier half of the
    points is left out. A tau longer than the record means the record did not
    settle, and the caller should treat the value as unknown."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < least_points:
        raise MeasureError(f"{times.size} points to settle, {least_points} needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("settling record holds non-finite values")

    def fit(t, y):
        best = None
        span = t[-1] - t[0]
        for tau in span * np.geomspace(0.02, 20.0, 240):
            shape = np.exp(-(t - t[-1]) / tau)
            matrix = np.column_stack([np.ones_like(t), shape])
            coefficients = np.linalg.lstsq(matrix, y, rcond=None)[0]
            error = float(np.sum((matrix @ coefficients - y) ** 2))
            if best is None or error < best[0]:
                best = (error, coefficients[0], tau)
        return best[1], best[2], math.sqrt(best[0] / t.size)

    final, tau, rms = fit(times, values)
    late = times.size // 2
    if times.size - late >= 4:
        later, _, _ = fit(times[late:], values[late:])
    else:
        later = final
    return final, tau, max(rms, abs(later - final))


def lock_fit(errors, phases, groups=None, sigmas=None):
    """Lock ranges from settled points, fitted as a lopsided Adler characteristic.

    Each point is a free-running ratio error, its settled injection phase in
    fast cycles and its group (one control voltage of one code). Every group
    has its own centre, and all share the half width and the centre phase:
    error = centre[group] + half sin(2 pi (phase - centre phase)). The fit is
    weighted least squares, linear in the centres and in the half width's sine
    and cosine parts. The covariance is scaled up by the reduced chi-square
    when the points scatter more than their uncertainties allow."""
    errors = np.asarray(errors, dtype=float)
    phases = np.asarray(phases, dtype=float)
    groups = np.zeros(errors.size, dtype=int) if groups is None else np.asarray(groups, dtype=int)
    sigmas = np.ones(errors.size) if sigmas is None else np.asarray(sigmas, dtype=float)
    if not errors.shape == phases.shape == groups.shape == sigmas.shape:
        raise MeasureError("lock fit inputs differ in length")
    count = int(groups.max()) + 1 if groups.size else 0
    if errors.size < count + 2 or count == 0 or set(groups.tolist()) != set(range(count)):
        raise MeasureError("a lock fit needs every group and two points more than groups")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(phases)) and np.all(sigmas > 0)):
        raise MeasureError("lock fit points hold non-finite values or uncertainties")
    angle = 2 * math.pi * phases
    matrix = np.zeros((errors.size, count + 2))
    matrix[np.arange(errors.size), groups] = 1.0
    matrix[:, count] = np.sin(angle)
    matrix[:, count + 1] = np.cos(angle)
    weighted = matrix / sigmas[:, None]
    if np.linalg.matrix_rank(weighted, tol=1e-9 * np.abs(weighted).max()) < count + 2:
        raise MeasureError("lock fit points do not fix the characteristic")
    solution, *_ = np.linalg.lstsq(weighted, errors / sigmas, rcond=None)
    residual = matrix @ solution - errors
    freedom = errors.size - count - 2
    chi_square = float(np.sum((residual / sigmas) ** 2))
    measured = np.linalg.inv(weighted.T @ weighted)
    covariance = measured * (max(1.0, chi_square / freedom) if freedom > 0 else 1.0)
    a, b = solution[count], solution[count + 1]
    half = math.hypot(a, b)
    if half == 0:
        raise MeasureError("lock fit gives no lock range")
    return {"centres": solution[:count], "half": half, "phase": (math.atan2(-b, a) / (2 * math.pi)) % 1.0,
            "centre": solution[0], "residual": float(np.max(np.abs(residual))), "covariance": covariance,
            "measured_covariance": measured,
            "sine": a, "cosine": b, "freedom": freedom, "chi_square": chi_square}


def group_margin(fit, group, error, error_sigma=0.0, scatter=True):
    """Margin of a group's free-running error under a lock fit, and its
    standard deviation from the fit's covariance and the error's own.

    With scatter, the covariance is the one scaled by the fit's reduced
    chi-square, which carries the misfit of the characteristic; without, it
    holds the points' measurement uncertainties alone."""
    centre, half = fit["centres"][group], fit["half"]
    value = margin(error, centre, half)
    count = len(fit["centres"])
    gradient = np.zeros(count + 2)
    gradient[group] = 1.0 if (centre + half) - error < error - (centre - half) else -1.0
    gradient[count] = fit["sine"] / half
    gradient[count + 1] = fit["cosine"] / half
    covariance = fit["covariance"] if scatter else fit["measured_covariance"]
    variance = float(gradient @ covariance @ gradient) + error_sigma ** 2
    return value, math.sqrt(variance)


def margin(error, centre, half):
    """Distance from a free-running error to the nearer lock edge, negative outside."""
    return min(error - (centre - half), (centre + half) - error)


def fitted_margin(errors, phases, nominal=0):
    """Margin of the point at index nominal under the lock fit of all points."""
    fit = lock_fit(errors, phases)
    return margin(errors[nominal], fit["centre"], fit["half"])


def margin_sigma(errors, phases, error_sigmas, phase_sigmas, nominal=0):
    """Standard deviation of fitted_margin from independent input uncertainties,
    by first-order propagation."""
    errors = np.asarray(errors, dtype=float)
    phases = np.asarray(phases, dtype=float)
    error_sigmas = np.broadcast_to(np.asarray(error_sigmas, dtype=float), errors.shape)
    phase_sigmas = np.broadcast_to(np.asarray(phase_sigmas, dtype=float), phases.shape)
    base = fitted_margin(errors, phases, nominal)
    total = 0.0
    for index in range(errors.size):
        moved = errors.copy()
        moved[index] += error_sigmas[index]
        total += (fitted_margin(moved, phases, nominal) - base) ** 2
        moved = phases.copy()
        moved[index] += phase_sigmas[index]
        total += (fitted_margin(errors, moved, nominal) - base) ** 2
    return math.sqrt(total)
