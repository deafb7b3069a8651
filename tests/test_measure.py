import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = Path(__file__).parent / "cases"


def sine(frequency=1e9, cycles=5, points=2000, phase=0.0):
    time = np.linspace(0, cycles / frequency, points)
    return time, np.sin(2 * np.pi * frequency * time + phase)


@pytest.fixture(scope="module")
def sine_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "raw_sine.sp", folder)
    done = subprocess.run(["ngspice", "-b", "raw_sine.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "sine.raw"


# crossings

def test_rising_edges_of_a_sine():
    time, value = sine()
    edges = measure.crossings(time, value, 0.0)
    assert np.allclose(edges, [1e-9, 2e-9, 3e-9, 4e-9], atol=2e-13)


def test_falling_edges_are_half_a_period_later():
    time, value = sine()
    edges = measure.crossings(time, value, 0.0, rising=False)
    assert np.allclose(edges, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9], atol=2e-13)


def test_level_moves_the_edge():
    time, value = sine(cycles=2)
    edges = measure.crossings(time, value, 0.5)
    assert edges[0] == pytest.approx(1e-9 / 12, abs=2e-13)


def test_garbled_waveforms_fail():
    time, value = sine()
    bad = value.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        measure.crossings(time, bad, 0.0)
    with pytest.raises(MeasureError):
        measure.crossings(time[::-1], value, 0.0)
    with pytest.raises(MeasureError):
        measure.crossings(time[:-1], value, 0.0)
    with pytest.raises(MeasureError):
        measure.crossings([], [], 0.0)


# frequency

def test_frequency_of_a_sine():
    time, value = sine(frequency=6e9, cycles=40, points=40 * 60)
    edges = measure.crossings(time, value, 0.0)
    assert measure.frequency(edges) == pytest.approx(6e9, rel=1e-4)


def test_frequency_ignores_edges_before_start():
    edges = np.concatenate([[0, 0.3e-9], 1e-9 + np.arange(10) * 0.5e-9])
    assert measure.frequency(edges, start=1e-9) == pytest.approx(2e9)


def test_frequency_needs_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9, 2e-9])


# phase error

def test_late_feedback_is_positive():
    ref = np.arange(10) * 5e-9
    times, errors = measure.phase_errors(ref, ref + 200e-12, 5e-9)
    assert np.allclose(errors, 200e-12)
    assert len(times) == 10


def test_early_feedback_is_negative():
    ref = np.arange(10) * 5e-9
    _, errors = measure.phase_errors(ref, ref - 150e-12, 5e-9)
    assert np.allclose(errors, -150e-12)


def test_nearest_edge_is_taken():
    ref = np.arange(1, 6) * 5e-9
    fb = np.sort(np.concatenate([ref + 100e-12, ref + 3e-9]))
    _, errors = measure.phase_errors(ref, fb, 5e-9)
    assert np.allclose(errors, 100e-12)


def test_phase_error_needs_edges():
    with pytest.raises(MeasureError):
        measure.phase_errors([], [1e-9], 5e-9)
    with pytest.raises(MeasureError):
        measure.phase_errors([1e-9], [], 5e-9)


# lock criterion

def decaying(cycles=100, step=200e-12, tau=15, offset=0.0):
    return offset + step * np.exp(-np.arange(cycles) / tau)


def test_settled_after_decay():
    assert measure.settled(decaying(), 200e-12)


def test_not_settled_while_decaying():
    assert not measure.settled(decaying(cycles=40), 200e-12)


def test_one_outlier_at_either_end_of_the_window_breaks_lock():
    for place in (-20, -1):
        errors = decaying()
        errors[place] += 15e-12
        assert not measure.settled(errors, 200e-12), place


def test_settled_around_an_offset_and_its_limit():
    errors = decaying(offset=25e-12)
    assert measure.settled(errors, 200e-12)
    assert measure.settled(errors, 200e-12, limit=40e-12)
    assert not measure.settled(errors, 200e-12, limit=20e-12)
    assert not measure.settled(decaying(offset=-25e-12), 200e-12, limit=20e-12)


def test_too_few_cycles_are_not_lock():
    assert not measure.settled(np.zeros(19), 200e-12)


def test_step_must_be_positive():
    with pytest.raises(MeasureError):
        measure.settled(np.zeros(30), 0)


# divider ratio

def test_three_vco_cycles_per_divider_cycle():
    vco = np.arange(300) / 6e9
    ilfd = vco[::3] + 1e-12
    held, counts = measure.ratio_held(vco, ilfd)
    assert held
    assert set(counts) == {3}


def test_one_slip_breaks_the_ratio():
    vco = np.arange(300) / 6e9
    ilfd = vco[::3] + 1e-12
    slipped = np.concatenate([ilfd[:50], ilfd[50:] + 1 / 6e9])
    held, counts = measure.ratio_held(vco, slipped)
    assert not held
    assert 4 in counts


def test_divide_by_two_is_not_three():
    vco = np.arange(300) / 6e9
    held, _ = measure.ratio_held(vco, vco[::2] + 1e-12)
    assert not held


def test_ratio_checks_only_after_start():
    vco = np.arange(300) / 6e9
    early = vco[:60:2] + 1e-12
    late = vco[60::3] + 1e-12
    held, _ = measure.ratio_held(vco, np.concatenate([early, late]), start=vco[60])
    assert held


def test_ratio_needs_divider_edges():
    with pytest.raises(MeasureError):
        measure.ratio_held(np.arange(100) / 6e9, np.array([1e-9]))


# power

def test_constant_supply_current():
    time = np.linspace(0, 100e-9, 101)
    current = np.full_like(time, -10e-3)
    assert measure.average_power(time, current, 1.2, 20e-9, 80e-9) == pytest.approx(12e-3)


def test_power_is_averaged_over_its_window_only():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -20e-3, -10e-3)
    assert measure.average_power(time, current, 1.2, 60e-9, 100e-9) == pytest.approx(12e-3)
    assert measure.average_power(time, current, 1.2, 0, 40e-9) == pytest.approx(24e-3)


def test_absorbed_power_and_bad_windows_fail():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.full_like(time, 10e-3), 1.2, 20e-9, 80e-9)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.full_like(time, -10e-3), 1.2, 20e-9, 120e-9)


# raw files

def test_raw_file_from_ngspice(sine_raw):
    vectors = measure.read_raw(sine_raw, ["v(sig)", "i(vdd)"])
    edges = measure.crossings(vectors["time"], vectors["v(sig)"], 0.6)
    assert measure.frequency(edges) == pytest.approx(1e9, rel=1e-3)
    power = measure.average_power(vectors["time"], vectors["i(vdd)"], 1.2, 1e-9, 3e-9)
    assert power == pytest.approx(2.4e-3, rel=1e-6)


def test_truncated_raw_file_fails(sine_raw, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(sine_raw.read_bytes()[:-12])
    with pytest.raises(MeasureError):
        measure.read_raw(cut)


def test_missing_raw_file_and_vector_fail(sine_raw, tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "none.raw")
    with pytest.raises(MeasureError):
        measure.read_raw(sine_raw, ["v(absent)"])


def test_text_file_is_not_a_raw_file(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        measure.read_raw(text)


# cycles counted by phase

def vco_edges(count=400, frequency=6e9, start=0.0):
    return start + np.arange(count) / frequency


def test_thirty_cycles_by_phase():
    vco = vco_edges()
    fb = vco[5:380:30] + 40e-12
    held, counts = measure.ratio_by_phase(vco, fb, 30)
    assert held
    assert set(counts) == {30}


def test_edge_next_to_a_feedback_edge_does_not_give_31():
    vco = vco_edges()
    wobble = np.where(np.arange(13) % 2, 3e-12, -3e-12)
    fb = vco[5:380:30] + wobble
    assert 31 in measure.cycle_counts(vco, fb)
    held, counts = measure.ratio_by_phase(vco, fb, 30)
    assert held and set(counts) == {30}


def test_divider_edge_on_a_vco_edge_counts_three():
    vco = vco_edges()
    ilfd = vco[2:390:3] + np.where(np.arange(130) % 2, 0.5e-12, -0.5e-12)
    assert 4 in measure.cycle_counts(vco, ilfd)
    assert measure.ratio_by_phase(vco, ilfd, 3)[0]


def test_slipped_and_short_feedback_cycles_fail():
    vco = vco_edges()
    fb = vco[5:380:30] + 40e-12
    slipped = np.concatenate([fb[:6], fb[6:] + 1 / 6e9])
    held, counts = measure.ratio_by_phase(vco, slipped, 30)
    assert not held and 31 in counts
    held, counts = measure.ratio_by_phase(vco, vco[5:380:15] + 40e-12, 30)
    assert not held and set(counts) == {15}


def test_three_by_phase_and_half_cycle_is_undecided():
    vco = vco_edges()
    ilfd = vco[2:300:3] + 20e-12
    assert measure.ratio_by_phase(vco, ilfd, 3)[0]
    drifting = ilfd + np.arange(len(ilfd)) * 0.45 / 6e9
    held, _ = measure.ratio_by_phase(vco, drifting, 3)
    assert not held


def test_phase_outside_the_train_fails():
    vco = vco_edges(count=50)
    with pytest.raises(MeasureError):
        measure.cycles_by_phase(vco, [vco[2], vco[-1] + 1e-9])
    with pytest.raises(MeasureError):
        measure.cycles_by_phase(vco[::-1], vco[2:40:3])
    with pytest.raises(MeasureError):
        measure.cycles_by_phase(vco, [vco[3]])


# mean period

def test_mean_period_of_a_jittered_train():
    rng = np.random.default_rng(1)
    edges = 1e-9 + np.arange(11) * 5e-9 + rng.normal(0, 2e-12, 11)
    assert measure.mean_period(edges) == pytest.approx(5e-9, abs=1e-12)
    assert measure.mean_period(np.arange(11) * 5.01e-9) == pytest.approx(5.01e-9, rel=1e-9)


def test_mean_period_needs_ordered_edges():
    with pytest.raises(MeasureError):
        measure.mean_period([1e-9, 6e-9])
    with pytest.raises(MeasureError):
        measure.mean_period([1e-9, 6e-9, 4e-9])
    with pytest.raises(MeasureError):
        measure.mean_period([1e-9, np.nan, 11e-9])


# pump pulses

def pulse_wave(starts, widths, stop=60e-9, edge=20e-12):
    time = [0.0]
    value = [0.0]
    for start, width in zip(starts, widths):
        time += [start, start + edge, start + edge + width, start + 2 * edge + width]
        value += [0.0, 1.2, 1.2, 0.0]
    time.append(stop)
    value.append(0.0)
    return np.array(time), np.array(value)


def test_pulse_widths_at_half_supply():
    time, value = pulse_wave([5e-9, 10e-9], [300e-12, 350e-12])
    starts, widths = measure.pulses(time, value, 0.6)
    assert np.allclose(starts, [5.01e-9, 10.01e-9], atol=1e-15)
    assert np.allclose(widths, [320e-12, 370e-12], atol=1e-15)


def test_pulse_cut_by_the_end_is_dropped():
    time, value = pulse_wave([5e-9], [300e-12], stop=60e-9)
    time, value = time[:-2], value[:-2]
    starts, widths = measure.pulses(time, value, 0.6)
    assert len(starts) == 0 and len(widths) == 0


def test_width_difference_in_both_directions():
    ref = np.array([5e-9, 10e-9, 15e-9])
    up = (ref + 30e-12, np.array([350e-12, 340e-12, 330e-12]))
    down = (ref + 80e-12, np.array([300e-12, 300e-12, 300e-12]))
    assert np.allclose(measure.width_difference(ref, up, down, 5e-9), [50e-12, 40e-12, 30e-12])
    assert np.allclose(measure.width_difference(ref, down, up, 5e-9), [-50e-12, -40e-12, -30e-12])


def test_missing_pump_pulse_fails():
    ref = np.array([5e-9, 10e-9])
    up = (np.array([5.03e-9]), np.array([350e-12]))
    down = (ref + 80e-12, np.array([300e-12, 300e-12]))
    with pytest.raises(MeasureError):
        measure.width_difference(ref, up, down, 5e-9)


# correction sign

def test_late_feedback_needs_wider_up_and_rising_vtune():
    assert measure.correction_sign(30e-12, 25e-12, 2e4, 10e-12) == 1
    assert measure.correction_sign(-30e-12, -25e-12, -2e4, 10e-12) == -1


def test_wrong_or_undecided_correction_is_zero():
    assert measure.correction_sign(30e-12, -25e-12, 2e4, 10e-12) == 0
    assert measure.correction_sign(30e-12, 25e-12, -2e4, 10e-12) == 0
    assert measure.correction_sign(-30e-12, 25e-12, 2e4, 10e-12) == 0
    assert measure.correction_sign(5e-12, 5e-12, 2e4, 10e-12) == 0
    with pytest.raises(MeasureError):
        measure.correction_sign(float("nan"), 25e-12, 2e4, 10e-12)


def test_slope_of_a_ramp():
    times = np.arange(10) * 5e-9
    assert measure.slope(times, 0.6 + 1e4 * times) == pytest.approx(1e4)
    assert measure.slope(times, 0.6 - 2e4 * times) == pytest.approx(-2e4)
    with pytest.raises(MeasureError):
        measure.slope(times[:2], times[:2])


# step response figures

def test_peak_skips_the_first_comparison():
    errors = np.array([200e-12, 150e-12, -60e-12, 20e-12])
    assert measure.peak_after_first(errors) == pytest.approx(150e-12)
    assert measure.peak_after_first(np.array([200e-12, 100e-12, -180e-12])) == pytest.approx(180e-12)
    with pytest.raises(MeasureError):
        measure.peak_after_first([200e-12])


def test_settling_time_from_the_last_excursion():
    times = np.arange(100) * 5e-9
    errors = decaying(tau=15)
    last = np.flatnonzero(np.abs(errors - errors[-20:].mean()) > 10e-12)[-1]
    assert measure.settling_time(times, errors, 0.0, 200e-12) == pytest.approx(times[last])
    assert measure.settling_time(times, errors, 10e-9, 200e-12) == pytest.approx(times[last] - 10e-9)
    assert measure.settling_time(times, np.zeros(100), 0.0, 200e-12) == 0.0


def test_largest_difference_in_both_orders():
    base = decaying(cycles=60)
    early = base.copy()
    early[1] += 30e-12
    late = base.copy()
    late[-1] -= 12e-12
    for other, expected in ((early, 30e-12), (late, 12e-12)):
        assert measure.largest_difference(base, other) == pytest.approx(expected)
        assert measure.largest_difference(other, base) == pytest.approx(expected)


def test_largest_difference_over_the_common_length():
    base = decaying(cycles=60)
    longer = np.concatenate([base, [1e-9]])
    assert measure.largest_difference(base, longer) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        measure.largest_difference(base[:10], base[:10])
    garbled = base.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        measure.largest_difference(base, garbled)
