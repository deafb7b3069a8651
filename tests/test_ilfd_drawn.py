import math

import numpy as np
import pytest

import ilfd
import ilfd_drawn as drawn
import measure_ilfd as lock
from measure_vco import MeasureError


def synthetic(segments, inputs, divider, step=2e-12):
    """Vectors of a deck over segments of (length, code, vtune, frequency,
    amplitude): the drive's phase as the bench writes it, the inputs from
    inputs(phase, time, segment) and the divider from divider(time)."""
    ends = ilfd.segment_ends(segments)
    time = np.linspace(0, ends[-1], int(round(ends[-1] / step)) + 1)
    index = np.minimum(np.searchsorted(ends, time, side="right"), len(segments) - 1)
    starts = np.concatenate([[0.0], ends[:-1]])
    offsets = np.concatenate([[0.0], np.cumsum([s[0] * s[3] for s in segments])[:-1]])
    frequencies = np.array([s[3] for s in segments])
    phase = offsets[index] + (time - starts[index]) * frequencies[index]
    amplitudes = np.array([s[4] for s in segments])[index]
    drive = amplitudes * np.sin(2 * math.pi * phase)
    difference = inputs(phase, time, index)
    output = divider(time)
    return {"time": time, "v(drivep)": 1.2 + drive / 2, "v(driven)": 1.2 - drive / 2,
            "v(inp)": 1.2 + difference / 2, "v(inn)": 1.2 - difference / 2,
            "v(outp)": 1.2 + output / 2, "v(outn)": 1.2 - output / 2}


def test_the_drive_phase_is_continuous_and_counts_cycles():
    text, stop = drawn.phase_pwl([(1e-9, 6e9), (2e-9, 5e9), (1e-9, 0.0)])
    numbers = [float(word) for word in text.split()]
    times, phases = numbers[0::2], numbers[1::2]
    assert stop == pytest.approx(4e-9)
    assert times == pytest.approx([0, 1e-9, 3e-9, 4e-9])
    assert phases == pytest.approx([0, 6, 16, 16])


def test_a_drive_segment_without_length_or_with_a_negative_frequency_fails():
    with pytest.raises(MeasureError):
        drawn.phase_pwl([(0.0, 6e9)])
    with pytest.raises(MeasureError):
        drawn.phase_pwl([(1e-9, -6e9)])
    with pytest.raises(MeasureError):
        drawn.phase_pwl([(math.nan, 6e9)])


def test_tone_amplitude_of_a_sine_beside_a_divider_tone_and_an_offset():
    rng = np.random.default_rng(3)
    time = np.sort(rng.uniform(0, 10e-9, 6000))
    signal = 1.2 + 0.4 * np.sin(2 * math.pi * 6e9 * time + 0.3) + 0.1 * np.sin(2 * math.pi * 2e9 * time)
    assert drawn.tone_amplitude(time, signal, 6e9, 9e-9, 24) == pytest.approx(0.4, rel=2e-3)
    assert drawn.tone_amplitude(time, signal, 2e9, 9e-9, 8) == pytest.approx(0.1, rel=1e-2)
    doubled = 1.2 + 0.8 * np.sin(2 * math.pi * 6e9 * time)
    assert drawn.tone_amplitude(time, doubled, 6e9, 9e-9, 24) == pytest.approx(0.8, rel=2e-3)
    assert drawn.tone_amplitude(time, 0.1 * np.sin(2 * math.pi * 2e9 * time), 6e9, 9e-9, 24) < 2e-3


def test_tone_amplitude_refuses_a_garbled_or_short_record():
    time = np.linspace(0, 4e-9, 2001)
    signal = np.sin(2 * math.pi * 6e9 * time)
    with pytest.raises(MeasureError):
        drawn.tone_amplitude(time, signal, 6e9, 5e-9, 6)
    with pytest.raises(MeasureError):
        drawn.tone_amplitude(time, signal, 6e9, 4e-9, 30)
    with pytest.raises(MeasureError):
        drawn.tone_amplitude(time, np.where(time > 2e-9, np.nan, signal), 6e9, 4e-9, 6)
    with pytest.raises(MeasureError):
        drawn.tone_amplitude(time[::-1], signal, 6e9, 4e-9, 6)
    with pytest.raises(MeasureError):
        drawn.tone_amplitude(time, signal[:-1], 6e9, 4e-9, 6)
    with pytest.raises(MeasureError):
        drawn.tone_amplitude(time, signal, 0.0, 4e-9, 6)


def test_drive_amplitude_from_the_gain_at_its_frequency():
    gains = [(5e9, 0.8), (7e9, 0.6)]
    assert drawn.drive_amplitude(6e9, gains, 0.5) == pytest.approx(0.5 / 0.7)
    assert drawn.drive_amplitude(6e9, gains[::-1], 0.5) == pytest.approx(0.5 / 0.7)
    assert drawn.drive_amplitude(5e9, gains, 0.5) == pytest.approx(0.5 / 0.8)


def test_drive_amplitude_outside_its_calibration_or_from_garbled_gains_fails():
    with pytest.raises(MeasureError):
        drawn.drive_amplitude(7.1e9, [(5e9, 0.8), (7e9, 0.6)], 0.5)
    with pytest.raises(MeasureError):
        drawn.drive_amplitude(6e9, [(5e9, 0.8)], 0.5)
    with pytest.raises(MeasureError):
        drawn.drive_amplitude(6e9, [(5e9, 0.8), (7e9, 0.0)], 0.5)
    with pytest.raises(MeasureError):
        drawn.drive_amplitude(6e9, [(5e9, 0.8), (5e9, 0.7)], 0.5)
    with pytest.raises(MeasureError):
        drawn.drive_amplitude(6e9, [(5e9, 0.8), (7e9, math.nan)], 0.5)


def test_a_swing_off_its_set_value_either_way_misses():
    swings = {"inside": 0.509, "low": 0.489, "high": 0.5115, "lost": math.nan}
    assert set(drawn.swing_misses(swings, 0.5, 0.02)) == {"low", "high", "lost"}
    assert drawn.swing_misses({"half": 0.25, "double": 1.0}, 0.5, 0.02) == {"half": 0.25, "double": 1.0}
    with pytest.raises(MeasureError):
        drawn.swing_misses({}, 0.5, 0.02)
    with pytest.raises(MeasureError):
        drawn.swing_misses(swings, 0.0, 0.02)


def test_a_band_is_locked_only_when_every_drive_at_every_voltage_holds():
    results = {}
    for code, vtune, detuning in drawn.drives():
        results[(code, vtune, detuning)] = {"held": True, "swing": 0.5}
    results[(8, 0.35, 0.005)]["held"] = False
    results[(3, 0.6, -0.005)]["held"] = False
    figures = drawn.summary(results)
    assert figures["locked_bands"] == 14
    assert figures["held_points"] == 20
    assert figures["held_drives"] == 42


def test_least_and_largest_swing_in_both_orders():
    first = {(0, 0.6, 0.005): {"held": True, "swing": 0.49}, (0, 0.6, -0.005): {"held": True, "swing": 0.51}}
    second = dict(reversed(list(first.items())))
    for results in (first, second):
        figures = drawn.summary(results)
        assert (figures["swing_min_v"], figures["swing_max_v"]) == (0.49, 0.51)
    with pytest.raises(MeasureError):
        drawn.summary({})


def test_every_code_at_the_middle_and_the_end_codes_at_three_voltages_in_small_steps():
    path = drawn.points()
    assert len(path) == 22 and len(set(path)) == 22
    assert {code for code, vtune in path if vtune == 0.6} == set(range(16))
    assert sorted(p for p in path if p[1] != 0.6) == [(0, 0.35), (0, 0.85), (8, 0.35), (8, 0.85), (15, 0.35),
                                                     (15, 0.85)]
    assert all(abs(b[0] - a[0]) <= 1 for a, b in zip(path, path[1:]))
    sweeps = drawn.drives()
    assert len(sweeps) == 44
    assert sweeps[:22] == [(*p, 0.005) for p in path]
    assert sweeps[22:] == [(*p, -0.005) for p in path[::-1]]


def test_constants_of_an_unknown_corner_fail():
    assert drawn.constants({"SIGNOFF_CORNER": "slow"})["tank"] == drawn.TANK_OHMS["slow"]
    with pytest.raises(MeasureError):
        drawn.constants({"SIGNOFF_CORNER": "slow_cold"})
    with pytest.raises(MeasureError):
        drawn.constants({})


def test_calibration_gains_are_input_over_open_circuit_amplitude(monkeypatch):
    def gain(f):
        return 0.8 - 0.05 * (f - 6e9) / 1e9

    def deck(env, name, segments, enable, fixed):
        assert name == "calibration" and not enable
        frequencies = np.array([s[3] for s in segments])
        return synthetic(segments, lambda phase, time, index: gain(frequencies[index]) * segments[0][4]
                         * np.sin(2 * math.pi * phase + 0.4), lambda time: np.sin(2 * math.pi * 2e9 * time)), 2.0

    monkeypatch.setattr(drawn, "deck", deck)
    gains, cpu = drawn.calibrate({}, {"swing": 0.5})
    assert cpu == 2.0
    assert [f for f, _ in gains] == pytest.approx(list(drawn.CALIBRATION_FREQUENCIES))
    assert [g for _, g in gains] == pytest.approx([gain(f) for f in drawn.CALIBRATION_FREQUENCIES], rel=2e-3)


def test_a_locked_divider_holds_and_its_swing_is_the_drive_tone_alone(monkeypatch, tmp_path):
    free = {p: {"f": 1.9e9, "swing": 0.7} for p in [(0, 0.6)]}
    gains = [(5e9, 0.8), (7e9, 0.8)]
    detuning = {}

    def deck(env, name, segments, enable, fixed):
        # the inputs carry the divider's tone as well, which the swing leaves out
        frequency = segments[0][3]
        vectors = synthetic(segments, lambda phase, time, index: 0.8 * np.array([s[4] for s in segments])[index]
                            * np.sin(2 * math.pi * phase) + 0.05 * np.sin(2 * math.pi * frequency / 3 * time),
                            lambda time: np.sin(2 * math.pi * frequency / 3 * (1 + detuning["beat"]) * time + 1.0))
        return vectors, 1.0

    monkeypatch.setattr(drawn, "deck", deck)
    env = {"SIGNOFF_DIR": str(tmp_path)}
    wanted = [(0, 0.6, 0.005)]
    detuning["beat"] = 0.0
    found, _ = drawn.hold_run(env, "hold", wanted, [20e-9], free, gains, {"swing": 0.5})
    result = found[(0, 0.6, 0.005)]
    assert result["held"] and result["movement"] < 1e-3
    assert result["f_drive"] == pytest.approx(3 * 1.9e9 * 1.005)
    assert result["amplitude"] == pytest.approx(0.5 / 0.8)
    assert result["swing"] == pytest.approx(0.5, rel=2e-3)
    assert result["swing_peak"] > 0.52
    detuning["beat"] = 0.002
    found, _ = drawn.hold_run(env, "hold", wanted, [20e-9], free, gains, {"swing": 0.5})
    assert not found[(0, 0.6, 0.005)]["held"]


def test_drives_that_do_not_hold_run_again_each_from_a_start(monkeypatch):
    runs = []

    def hold_run(env, name, wanted, entries, free, gains, fixed):
        runs.append((name, wanted, entries))
        return {w: {"held": name == "retest" or w[0] != 8, "swing": 0.5} for w in wanted}, 1.0

    monkeypatch.setattr(drawn, "hold_run", hold_run)
    results, cpu = drawn.hold_test({}, {}, [], {"swing": 0.5})
    assert cpu == 2.0 and all(r["held"] for r in results.values())
    entries = runs[0][2]
    assert entries[0] == entries[22] == ilfd.HOLD_START
    assert set(entries[1:22] + entries[23:]) == {ilfd.HOLD_SETTLE}
    assert runs[1][1] == [d for d in drawn.drives() if d[0] == 8]
    assert set(runs[1][2]) == {ilfd.HOLD_START}


def test_the_bench_refuses_arguments_and_an_unknown_corner(monkeypatch):
    monkeypatch.setattr("sys.argv", ["ilfd_drawn.py", "hold"])
    with pytest.raises(MeasureError):
        drawn.run({})
    monkeypatch.setattr("sys.argv", ["ilfd_drawn.py"])
    monkeypatch.setenv("SIGNOFF_CORNER", "nominal")
    with pytest.raises(MeasureError):
        drawn.run({})
