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
