import math

import numpy as np
import pytest

import measure_pump as pump
from measure_pump import MeasureError

PERIOD = 5e-9


def test_charge_of_a_constant_current():
    time = np.linspace(0, 20e-9, 2001)
    current = np.full_like(time, 1e-3)
    assert pump.charge_per_cycle(time, current, 2e-9, PERIOD, 3) == pytest.approx(5e-12)


def test_charge_of_a_pulse_train_keeps_its_sign():
    time = np.linspace(0, 20e-9, 20001)
    pulse = np.where((time % PERIOD) < 100e-12, 400e-6, 0.0)
    charge = pump.charge_per_cycle(time, pulse, 0, PERIOD, 3)
    assert charge == pytest.approx(40e-15, rel=0.02)
    assert pump.charge_per_cycle(time, -pulse, 0, PERIOD, 3) == pytest.approx(-charge)


def test_charge_window_must_lie_inside():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        pump.charge_per_cycle(time, np.ones_like(time), 6e-9, PERIOD, 1)
    with pytest.raises(MeasureError):
        pump.charge_per_cycle(time, np.ones_like(time), 0, -PERIOD, 1)


def test_fourier_peak_of_a_ripple_on_a_drift():
    time = np.linspace(0, 30e-9, 30001)
    ripple = 0.6 + 2e-3 * np.sin(2 * math.pi * time / PERIOD) + 1e6 * time
    assert pump.fourier_peak(time, ripple, 5e-9, PERIOD, 4) == pytest.approx(2e-3, rel=1e-3)
    assert pump.fourier_peak(time, ripple, 5e-9, PERIOD, 4, harmonic=2) < 2e-5


def test_second_harmonic_is_not_the_first():
    time = np.linspace(0, 30e-9, 30001)
    ripple = 1e-3 * np.cos(4 * math.pi * time / PERIOD)
    assert pump.fourier_peak(time, ripple, 5e-9, PERIOD, 4, harmonic=2) == pytest.approx(1e-3, rel=1e-3)
    assert pump.fourier_peak(time, ripple, 5e-9, PERIOD, 4) < 1e-5


def test_spur_of_a_known_ripple():
    assert pump.spur_dbc(200e6, 1e-3, 200e6) == pytest.approx(20 * math.log10(5e-4))
    assert pump.spur_dbc(400e6, 1e-3, 200e6) - pump.spur_dbc(200e6, 1e-3, 200e6) == pytest.approx(6.0206, abs=1e-3)


def test_spur_needs_gain_and_ripple():
    with pytest.raises(MeasureError):
        pump.spur_dbc(0, 1e-3, 200e6)
    with pytest.raises(MeasureError):
        pump.spur_dbc(200e6, 0, 200e6)


def test_cycle_charges_of_a_pulse_train():
    time = np.linspace(0, 20e-9, 20001)
    pulse = np.where((time % PERIOD) < 100e-12, 300e-6, 0.0) * np.where(time < 10e-9, 1, -1)
    charges = pump.cycle_charges(time, pulse, [0, 5e-9, 10e-9, 15e-9], PERIOD / 2)
    assert charges == pytest.approx([30e-15, 30e-15, -30e-15, -30e-15], rel=0.02)
    with pytest.raises(MeasureError):
        pump.cycle_charges(time, pulse, [18e-9], PERIOD)


def test_edge_offsets_keep_their_sign():
    ref = np.array([1.0e-9, 6.0e-9, 11.0e-9])
    fb = ref + np.array([12e-12, -7e-12, 3e-12])
    offsets = pump.edge_offsets(ref, fb, [1e-9, 6e-9, 11e-9], 0.5e-9)
    assert offsets == pytest.approx([12e-12, -7e-12, 3e-12], abs=1e-15)
    with pytest.raises(MeasureError):
        pump.edge_offsets(ref, fb[:2], [1e-9, 6e-9, 11e-9], 0.5e-9)
    with pytest.raises(MeasureError):
        pump.edge_offsets(np.sort(np.concatenate([ref, ref + 0.1e-9])), fb, [1e-9], 0.5e-9)


SIGNS = (1, -1, -1, 1)


def linear_pump(centre, step, balance, slope, alternation):
    offsets = centre + step * np.array(SIGNS) + np.array([0.5, -0.5, 0.5, -0.5]) * 1e-12
    charges = slope * (offsets - balance) + alternation * np.array([1, -1, 1, -1])
    return offsets, charges


def test_balance_of_a_linear_pump_with_alternating_load():
    offsets, charges = linear_pump(5e-12, 15e-12, 9e-12, 300e-6, 1e-15)
    offset, slope = pump.balance(offsets, charges, SIGNS, 300e-6)
    assert offset == pytest.approx(9e-12, abs=0.05e-12)
    assert slope == pytest.approx(300e-6, rel=0.01)
    offsets, charges = linear_pump(5e-12, 15e-12, -12e-12, 200e-6, -1e-15)
    offset, slope = pump.balance(offsets, charges, SIGNS, 300e-6)
    assert offset == pytest.approx(-12e-12, abs=0.05e-12)
    assert slope == pytest.approx(200e-6, rel=0.01)


def test_reversed_pump_and_dead_zone_fail():
    offsets, charges = linear_pump(5e-12, 15e-12, 9e-12, 300e-6, 0)
    with pytest.raises(MeasureError, match="reversed"):
        pump.balance(offsets, -charges, SIGNS, 300e-6)
    with pytest.raises(MeasureError):
        pump.balance(offsets, charges / 10, SIGNS, 300e-6)
    with pytest.raises(MeasureError):
        pump.balance(offsets, charges * 10, SIGNS, 300e-6)


def test_balance_needs_both_cycle_parities_in_each_group():
    offsets, charges = linear_pump(5e-12, 15e-12, 9e-12, 300e-6, 0)
    with pytest.raises(MeasureError):
        pump.balance(offsets, charges, (1, -1, 1, -1), 300e-6)
    with pytest.raises(MeasureError):
        pump.balance(offsets[:3], charges, SIGNS, 300e-6)
    with pytest.raises(MeasureError):
        pump.balance(offsets, charges, (1, -1, -1, 2), 300e-6)
    with pytest.raises(MeasureError):
        pump.balance(offsets, charges, (-1, 1, 1, -1), 300e-6)


def test_window_comparators_against_the_stated_polarity():
    points = [0.30, 0.60, 0.90]
    read = pump.window_flags(points, [1.2, 0.0, 0.0], [0.0, 0.0, 1.2], 0.35, 0.85, 0.6)
    assert read == [(0.30, 1, 0), (0.60, 0, 0), (0.90, 0, 1)]
    with pytest.raises(MeasureError, match="vlow"):
        pump.window_flags(points, [0.0, 1.2, 1.2], [0.0, 0.0, 1.2], 0.35, 0.85, 0.6)
    with pytest.raises(MeasureError):
        pump.window_flags(points, [1.2, 0.0, 0.0], [1.2, 0.0, 0.0], 0.35, 0.85, 0.6)
    with pytest.raises(MeasureError):
        pump.window_flags([0.36], [1.2], [0.0], 0.35, 0.85, 0.6)
    with pytest.raises(MeasureError):
        pump.window_flags(points, [1.2, 0.0], [0.0, 0.0, 1.2], 0.35, 0.85, 0.6)


def test_worst_in_both_orders():
    assert pump.worst([1.0, -5.0, 3.0]) == (-5.0, 1)
    assert pump.worst([-5.0, 1.0, 3.0]) == (-5.0, 0)
    assert pump.worst([3.0, 1.0, -5.0], key=lambda value: value) == (3.0, 0)
    assert pump.worst([-5.0, 1.0, 3.0], key=lambda value: value) == (3.0, 2)
    with pytest.raises(MeasureError):
        pump.worst([])


def test_frequency_and_edges():
    time = np.linspace(0, 10e-9, 10001)
    value = np.sin(2 * math.pi * 2e9 * time)
    assert pump.rising_edges(time, value, 0.0)[1] == pytest.approx(1e-9, abs=1e-13)
    assert pump.frequency(time, value, 0, 10e-9) == pytest.approx(2e9, rel=1e-4)
    with pytest.raises(MeasureError):
        pump.frequency(time, value, 0, 11e-9)
    with pytest.raises(MeasureError):
        pump.frequency(time, value, 0, 3e-9)


def test_columns_read_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-9 2\n2e-9 3\n")
    assert list(pump.read_columns(good, ["time", "v(a)"])["v(a)"]) == [1, 2, 3]
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        pump.read_columns(bad, ["time", "v(a)"])
    with pytest.raises(MeasureError):
        pump.read_columns(good, ["time", "v(b)"])
    with pytest.raises(MeasureError):
        pump.read_columns(tmp_path / "none.txt", ["time"])
