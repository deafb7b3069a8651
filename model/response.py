import math

import numpy as np

from loop_model import Curve, Loop

TARGETS_HZ = (5.85e9, 6.0e9, 6.15e9)
RECORD = 2048
SETTLE = 1024
HIGHEST_HZ = 20e6
# each tone is 0.05 ps, so the summed modulation stays near 1 ps and the detector stays linear
TONE_S = 0.05e-12


def operating_points(parameters, targets=TARGETS_HZ, window=None):
    """(target, band, vtune) for every band whose curve reaches a target inside the window."""
    window = window or parameters["window_v"]
    grid = parameters["vco"]["vtune_v"]
    found = []
    for target in targets:
        for band, row in enumerate(parameters["vco"]["f_hz"]):
            curve = Curve(grid, row)
            if curve.value(window[0]) <= target <= curve.value(window[1]):
                found.append((target, band, curve.solve(target)))
    return found


def tones(f_ref_hz, record=RECORD, highest=HIGHEST_HZ):
    """Bins of the record from the lowest up to highest, with Schroeder phases for a low crest factor."""
    bins = np.arange(1, int(highest * record / f_ref_hz) + 1)
    phases = -math.pi * bins * (bins - 1) / len(bins)
    return bins, phases


def closed_loop(parameters, band, f_ref_hz, icp=None, record=RECORD, settle=SETTLE):
    """Closed-loop response of the edge-by-edge model from reference phase to
    feedback phase, found by modulating the reference edges with one small tone
    on every bin of a record up to HIGHEST_HZ and comparing the spectra."""
    loop = Loop(parameters, f_ref_hz=f_ref_hz)
    if icp is not None:
        loop.icp = icp
    vtune = loop.place_in_lock(band)
    period = 1 / f_ref_hz
    origin = loop.next_reference_nominal
    bins, phases = tones(f_ref_hz, record)
    omega = 2 * math.pi * bins * f_ref_hz / record

    def offset(nominal):
        return TONE_S * float(np.sum(np.sin(omega * (nominal - origin) + phases)))

    loop.modulate_reference(offset)
    loop.advance(origin + (settle - 0.5) * period)
    start = loop.next_reference_nominal
    edges = loop.advance(start + (record - 0.5) * period)
    references = np.array([t for t, kind in edges if kind == "ref"])
    feedback = np.array([t for t, kind in edges if kind == "fb"])
    if len(references) != record:
        raise ValueError(f"{len(references)} reference edges in a record of {record}")
    nominal = start + period * np.arange(record)
    nearest = np.abs(feedback[None, :] - references[:, None]).argmin(axis=1)
    if np.max(np.abs(feedback[nearest] - references)) > period / 4:
        raise ValueError(f"the loop is not in lock on band {band} at {f_ref_hz / 1e6:.2f} MHz")
    source = np.fft.rfft(references - nominal)[bins]
    output = np.fft.rfft(feedback[nearest] - nominal)[bins]
    frequency = bins * f_ref_hz / record
    gain = np.abs(output / source)
    figures = summarise(frequency, gain)
    figures.update({"band": band, "vtune": vtune, "f_ref_hz": f_ref_hz,
                    "kvco_hz_per_v": loop.gain(band, vtune), "frequency_hz": frequency, "gain": gain})
    return figures


def summarise(frequency, gain):
    """-3 dB bandwidth and peaking of a closed-loop gain sampled at rising frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.size < 3 or frequency.shape != gain.shape or np.any(np.diff(frequency) <= 0):
        raise ValueError("the response needs three or more rising frequencies")
    peak = int(np.argmax(gain))
    below = np.flatnonzero(gain[peak:] < 1 / math.sqrt(2))
    if below.size == 0:
        raise ValueError("the response does not fall 3 dB inside its frequencies")
    index = peak + below[0]
    if index == 0:
        raise ValueError("the response is below -3 dB at its lowest frequency")
    low, high = frequency[index - 1], frequency[index]
    level_low, level_high = 20 * math.log10(gain[index - 1]), 20 * math.log10(gain[index])
    share = (-3.0103 - level_low) / (level_high - level_low)
    bandwidth = math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
    return {"bandwidth_hz": bandwidth, "peaking_db": max(0.0, 20 * math.log10(gain[peak]))}


def worst(results):
    """Lowest and highest bandwidth and the highest peaking over results, each with its case."""
    if not results:
        raise ValueError("no operating point to judge")
    lowest = min(results, key=lambda item: item["bandwidth_hz"])
    highest = max(results, key=lambda item: item["bandwidth_hz"])
    peaking = max(results, key=lambda item: item["peaking_db"])
    return lowest, highest, peaking


def nearer_bound(lowest, highest, bounds=(3e6, 6e6)):
    """The bandwidth of lowest or highest that lies nearer its bound (or past it)."""
    if lowest - bounds[0] <= bounds[1] - highest:
        return lowest
    return highest
