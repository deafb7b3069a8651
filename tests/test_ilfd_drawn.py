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


def test_the_drive_phase_turns_on_the_times_that_the_band_steps_are_written_at():
    segments = [(1.2345678e-7, 6e9), (1e-7, 5e9)]
    text, _ = drawn.phase_pwl(segments)
    band, _ = ilfd.pwl([(1.2345678e-7, 0), (1e-7, 1)], lambda s: s[1])
    assert text.split()[2] == band.split()[2] == "1.23457e-07"
    assert float(text.split()[5]) - float(text.split()[3]) == pytest.approx(5e9 * (2.2345678e-7 - 1.23457e-7))


def test_a_drive_segment_without_length_or_with_a_negative_frequency_fails():
    with pytest.raises(MeasureError):
        drawn.phase_pwl([(0.0, 6e9)])
    with pytest.raises(MeasureError):
        drawn.phase_pwl([(1e-9, -6e9)])
    with pytest.raises(MeasureError):
        drawn.phase_pwl([(math.nan, 6e9)])


def tone_amplitude(*arguments):
    return abs(drawn.tone(*arguments))


def test_a_tone_carries_its_phase_with_its_sign():
    time = np.linspace(0, 4e-9, 8001)
    early = drawn.tone(time, 0.3 * np.cos(2 * math.pi * 6e9 * time + 0.5), 6e9, 4e-9, 18)
    late = drawn.tone(time, 0.3 * np.cos(2 * math.pi * 6e9 * time - 0.5), 6e9, 4e-9, 18)
    assert abs(early) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(early) == pytest.approx(0.5, abs=2e-3)
    assert np.angle(late) == pytest.approx(-0.5, abs=2e-3)


def test_tone_amplitude_of_a_sine_beside_a_divider_tone_and_an_offset():
    rng = np.random.default_rng(3)
    time = np.sort(rng.uniform(0, 10e-9, 6000))
    signal = 1.2 + 0.4 * np.sin(2 * math.pi * 6e9 * time + 0.3) + 0.1 * np.sin(2 * math.pi * 2e9 * time)
    assert tone_amplitude(time, signal, 6e9, 9e-9, 24) == pytest.approx(0.4, rel=2e-3)
    assert tone_amplitude(time, signal, 2e9, 9e-9, 8) == pytest.approx(0.1, rel=1e-2)
    doubled = 1.2 + 0.8 * np.sin(2 * math.pi * 6e9 * time)
    assert tone_amplitude(time, doubled, 6e9, 9e-9, 24) == pytest.approx(0.8, rel=2e-3)
    assert tone_amplitude(time, 0.1 * np.sin(2 * math.pi * 2e9 * time), 6e9, 9e-9, 24) < 2e-3


def test_tone_amplitude_refuses_a_garbled_or_short_record():
    time = np.linspace(0, 4e-9, 2001)
    signal = np.sin(2 * math.pi * 6e9 * time)
    with pytest.raises(MeasureError):
        tone_amplitude(time, signal, 6e9, 5e-9, 6)
    with pytest.raises(MeasureError):
        tone_amplitude(time, signal, 6e9, 4e-9, 30)
    with pytest.raises(MeasureError):
        tone_amplitude(time, np.where(time > 2e-9, np.nan, signal), 6e9, 4e-9, 6)
    with pytest.raises(MeasureError):
        tone_amplitude(time[::-1], signal, 6e9, 4e-9, 6)
    with pytest.raises(MeasureError):
        tone_amplitude(time, signal[:-1], 6e9, 4e-9, 6)
    with pytest.raises(MeasureError):
        tone_amplitude(time, signal, 0.0, 4e-9, 6)


def gain_of(conductance, capacitance, frequency, resistance):
    impedance = 1 / (conductance + 2j * math.pi * frequency * capacitance)
    return impedance / (resistance + impedance)


def test_input_admittance_from_the_gain_behind_a_resistance():
    gain = gain_of(0.26e-3, 48e-15, 6e9, 483.0)
    admittance = drawn.input_admittance(gain, 483.0)
    assert admittance.real == pytest.approx(0.26e-3, rel=1e-9)
    assert admittance.imag / (2 * math.pi * 6e9) == pytest.approx(48e-15, rel=1e-9)
    # a gain of the wrong sign of phase reads as an inductance
    assert drawn.input_admittance(np.conj(gain), 483.0).imag < 0
    with pytest.raises(MeasureError):
        drawn.input_admittance(1.0, 483.0)
    with pytest.raises(MeasureError):
        drawn.input_admittance(complex(math.nan, 0), 483.0)
    with pytest.raises(MeasureError):
        drawn.input_admittance(0.7, 0.0)


def test_the_tank_resonates_with_the_inputs_on_it_and_the_drive_gives_the_target():
    calibrated = (6e9, complex(0.26e-3, 2 * math.pi * 6e9 * 48e-15))
    frequency = 6e9 * 1.005
    capacitor, amplitude = drawn.tank_setting(frequency, calibrated, 0.75e-9, 483.0, 0.5)
    omega = 2 * math.pi * frequency
    assert capacitor == pytest.approx(1 / (omega ** 2 * 0.75e-9) - 2 * 48e-15, rel=1e-9)
    assert amplitude == pytest.approx(0.5 * (1 + 483.0 * 0.26e-3), rel=1e-9)
    # the tuned tank and the inputs leave the conductances alone, which set the swing
    side = complex(2 * 0.26e-3, omega * 2 * 48e-15) + 1 / (1j * omega * 0.75e-9) + 1j * omega * capacitor
    assert abs(1 / side) / (483.0 / 2 + abs(1 / side)) * amplitude == pytest.approx(0.5, rel=1e-6)
    # an inductive input would need more capacitor, not less
    inductive, _ = drawn.tank_setting(frequency, (6e9, complex(0.26e-3, -2 * math.pi * 6e9 * 48e-15)),
                                      0.75e-9, 483.0, 0.5)
    assert inductive - capacitor == pytest.approx(4 * 48e-15, rel=1e-9)


def test_a_tank_setting_far_from_its_calibration_or_from_a_garbled_admittance_fails():
    calibrated = (6e9, complex(0.26e-3, 1.8e-3))
    with pytest.raises(MeasureError):
        drawn.tank_setting(6e9 * 1.03, calibrated, 0.75e-9, 483.0, 0.5)
    with pytest.raises(MeasureError):
        drawn.tank_setting(6e9, (6e9, complex(math.nan, 0)), 0.75e-9, 483.0, 0.5)
    with pytest.raises(MeasureError):
        drawn.tank_setting(6e9, (0.0, complex(0.26e-3, 1.8e-3)), 0.75e-9, 483.0, 0.5)
    with pytest.raises(MeasureError):
        drawn.tank_setting(6e9, (6e9, 0.1j), 0.75e-9, 483.0, 0.5)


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
    slow = drawn.constants({"SIGNOFF_CORNER": "slow"})
    assert slow["tank"] == drawn.TANK_OHMS["slow"] and slow["coil"] == pytest.approx(0.75e-9)
    with pytest.raises(MeasureError):
        drawn.constants({"SIGNOFF_CORNER": "slow_cold"})
    with pytest.raises(MeasureError):
        drawn.constants({})


def test_calibration_reads_the_input_admittance_of_every_point_at_its_own_code(monkeypatch):
    def conductance(code):
        return 0.31e-3 - 0.004e-3 * code

    free = {p: {"f": 2.1e9 - 0.015e9 * p[0] + 0.05e9 * (p[1] - 0.6), "swing": 0.7} for p in drawn.points()}

    def deck(env, name, segments, enable, fixed, tank=True):
        assert name == "calibration" and not enable and not tank
        assert [(s[1], s[2]) for s in segments] == drawn.points()
        gains = np.array([gain_of(conductance(s[1]), 48e-15, s[3], 483.0) for s in segments])
        return synthetic(segments, lambda phase, time, index: segments[0][4] * np.imag(
            gains[index] * np.exp(2j * math.pi * phase)), lambda time: np.sin(2 * math.pi * 2e9 * time)), 2.0

    monkeypatch.setattr(drawn, "deck", deck)
    calibrated, cpu = drawn.calibrate({}, {"swing": 0.5, "tank": 483.0}, free)
    assert cpu == 2.0 and list(calibrated) == drawn.points()
    for (code, vtune), (frequency, admittance) in calibrated.items():
        assert frequency == pytest.approx(3 * free[(code, vtune)]["f"])
        assert admittance.real == pytest.approx(conductance(code), rel=1e-2)
        assert admittance.imag / (2 * math.pi * frequency) == pytest.approx(48e-15, rel=5e-3)
    assert calibrated[(0, 0.6)][1].real > calibrated[(15, 0.6)][1].real


def test_a_locked_divider_holds_and_its_swing_is_the_drive_tone_alone(monkeypatch, tmp_path):
    free = {(0, 0.6): {"f": 1.9e9, "swing": 0.7}}
    calibrated = {(0, 0.6): (5.7e9, complex(0.25e-3, 2 * math.pi * 5.7e9 * 48e-15))}
    fixed = {"swing": 0.5, "tank": 483.0, "coil": 0.75e-9}
    detuning = {}

    def deck(env, name, segments, enable, fixed, tank=True):
        # the inputs carry the divider's tone as well, which the swing leaves out
        frequency = segments[0][3]
        amplitudes = np.array([s[4] for s in segments])
        vectors = synthetic(segments, lambda phase, time, index: amplitudes[index] / (1 + 483.0 * 0.25e-3)
                            * np.sin(2 * math.pi * phase) + 0.05 * np.sin(2 * math.pi * frequency / 3 * time),
                            lambda time: np.sin(2 * math.pi * frequency / 3 * (1 + detuning["beat"]) * time + 1.0))
        return vectors, 1.0

    monkeypatch.setattr(drawn, "deck", deck)
    env = {"SIGNOFF_DIR": str(tmp_path)}
    wanted = [(0, 0.6, 0.005)]
    detuning["beat"] = 0.0
    found, _ = drawn.hold_run(env, "hold", wanted, [20e-9], free, calibrated, fixed)
    result = found[(0, 0.6, 0.005)]
    frequency = 3 * 1.9e9 * 1.005
    assert result["held"] and result["movement"] < 1e-3
    assert result["f_drive"] == pytest.approx(frequency)
    assert result["amplitude"] == pytest.approx(0.5 * (1 + 483.0 * 0.25e-3))
    assert result["capacitor"] == pytest.approx(1 / ((2 * math.pi * frequency) ** 2 * 0.75e-9) - 96e-15)
    assert result["swing"] == pytest.approx(0.5, rel=2e-3)
    assert result["swing_peak"] > 0.52
    detuning["beat"] = 0.002
    found, _ = drawn.hold_run(env, "hold", wanted, [20e-9], free, calibrated, fixed)
    assert not found[(0, 0.6, 0.005)]["held"]


def test_drives_that_do_not_hold_run_again_each_from_a_start(monkeypatch):
    runs = []

    def hold_run(env, name, wanted, entries, free, calibrated, fixed):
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


def test_a_repeated_time_keeps_its_later_sample_and_time_running_back_fails():
    vectors = {"time": np.array([0.0, 1e-12, 1e-12, 2e-12]), "v(outp)": np.array([0.0, 1.0, 2.0, 3.0])}
    kept = drawn.increasing(vectors)
    assert list(kept["time"]) == [0.0, 1e-12, 2e-12]
    assert list(kept["v(outp)"]) == [0.0, 2.0, 3.0]
    with pytest.raises(MeasureError):
        drawn.increasing({"time": np.array([0.0, 2e-12, 1e-12]), "v(outp)": np.zeros(3)})
    with pytest.raises(MeasureError):
        drawn.increasing({"time": np.array([]), "v(outp)": np.array([])})
