import math

import numpy as np


def open_loop(frequency, icp, resistance, c1, c2, kvco, ratio):
    """Loop gain at frequency (Hz) of a charge pump, a second-order filter and a VCO, divided by ratio."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    filter_impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    return icp / (2 * math.pi) * filter_impedance * 2 * math.pi * kvco / s / ratio


def closed_loop(frequency, *loop):
    gain = open_loop(frequency, *loop)
    return gain / (1 + gain)


def response(icp, resistance, c1, c2, kvco, ratio, low=1e4, high=1e9, points=4000):
    """Crossover, phase margin, -3 dB bandwidth and peaking of the closed loop."""
    if min(icp, resistance, c1, c2, kvco, ratio) <= 0:
        raise ValueError("loop parameters must be positive")
    loop = (icp, resistance, c1, c2, kvco, ratio)
    grid = np.logspace(math.log10(low), math.log10(high), points)
    magnitude = np.abs(closed_loop(grid, *loop))
    peaking = 20 * math.log10(max(1.0, float(magnitude.max())))
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    below = below[below > int(np.argmax(magnitude))]
    if len(below) == 0:
        raise ValueError("the closed loop does not fall 3 dB inside the grid")
    bandwidth = _bisect(lambda f: abs(closed_loop(f, *loop)) - 1 / math.sqrt(2), grid[below[0] - 1], grid[below[0]])
    open_magnitude = np.abs(open_loop(grid, *loop))
    cross = np.flatnonzero(open_magnitude < 1)[0]
    crossover = _bisect(lambda f: abs(open_loop(f, *loop)) - 1, grid[cross - 1], grid[cross])
    margin = 180 + math.degrees(np.angle(open_loop(crossover, *loop)))
    return {"bandwidth_hz": bandwidth, "peaking_db": peaking, "crossover_hz": crossover, "phase_margin_deg": margin}


def _bisect(function, low, high, count=80):
    for _ in range(count):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("--icp", type=float, default=400e-6)
    parser.add_argument("--r", type=float, default=10e3)
    parser.add_argument("--c1", type=float, default=45e-12)
    parser.add_argument("--c2", type=float, default=1.2e-12)
    parser.add_argument("--kvco", type=float, nargs="+", default=[150e6])
    parser.add_argument("--ratio", type=float, default=30)
    args = parser.parse_args()
    for kvco in args.kvco:
        found = response(args.icp, args.r, args.c1, args.c2, kvco, args.ratio)
        print(f"kvco {kvco / 1e6:.0f} MHz/V: bandwidth {found['bandwidth_hz'] / 1e6:.2f} MHz, "
              f"peaking {found['peaking_db']:.2f} dB, crossover {found['crossover_hz'] / 1e6:.2f} MHz, "
              f"margin {found['phase_margin_deg']:.1f} deg")
