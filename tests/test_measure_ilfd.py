import math

import numpy as np
import pytest

import measure_ilfd as ilfd


def edges(frequency, count, start=0.0):
    return start + np.arange(count) / frequency


def test_hysteresis_rejects_a_ripple_at_zero():
    time = np.linspace(0, 3.5e-9, 35001)
    signal = np.sin(2 * math.pi * 1e9 * time) + 0.2 * np.sin(2 * math.pi * 50e9 * time)
    plain = ilfd.rising_crossings(time, signal)
    held = ilfd.rising_crossings(time, signal, hysteresis=0.3)
    assert len(plain) > len(held)
    assert len(held) == 3
    assert np.allclose(held, [1e-9, 2e-9, 3e-9], atol=40e-12)


def test_garbled_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        ilfd.rising_crossings(time, np.full(11, np.nan))
    with pytest.raises(ValueError):
        ilfd.rising_crossings(time[::-1], np.zeros(11))
    with pytest.raises(ValueError):
        ilfd.rising_crossings(time, np.zeros(10))


def test_three_cycles_a_divider_cycle():
    vco = edges(6e9, 300)
    divider = edges(2e9, 90, start=0.3e-9)
    assert set(ilfd.cycles_per_period(vco, divider)) == {3}
    assert ilfd.phase_drift(vco, divider) == pytest.approx(0, abs=1e-9)
    assert ilfd.locked_by_three(vco, divider)


def test_divide_by_two_and_a_beat_are_not_lock():
    vco = edges(6e9, 300)
    assert not ilfd.locked_by_three(vco, edges(3e9, 120, start=0.3e-9))
    beating = edges(2e9 * 1.003, 90, start=0.3e-9)
    assert set(ilfd.cycles_per_period(vco, beating)) == {3}
    assert not ilfd.locked_by_three(vco, beating)


def test_too_few_cycles_are_not_lock():
    vco = edges(6e9, 300)
    assert not ilfd.locked_by_three(vco, edges(2e9, 5, start=0.3e-9))


def test_divider_edges_outside_the_vco_edges_fail():
    with pytest.raises(ValueError):
        ilfd.cycles_per_period(edges(6e9, 30), edges(2e9, 20))


def test_longest_run_in_both_orders():
    assert ilfd.longest_run([True, True, False, True, True, True]) == (3, 5)
    assert ilfd.longest_run([True, True, True, False, True, True]) == (0, 2)
    assert ilfd.longest_run([True, False, True]) == (0, 0)
    assert ilfd.longest_run([False, False]) == (0, -1)


def test_frequency_and_swing():
    assert ilfd.frequency(edges(2e9, 11)) == pytest.approx(2e9)
    with pytest.raises(ValueError):
        ilfd.frequency(edges(2e9, 2))
    assert ilfd.peak_swing(0.3 * np.sin(np.linspace(0, 20, 2001))) == pytest.approx(0.3, rel=1e-3)
    with pytest.raises(ValueError):
        ilfd.peak_swing([])
