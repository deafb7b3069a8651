import math

import numpy as np
import pytest

import measure_dcc as dcc


def clock(duty, cycles=6, period=500e-12, points=200):
    time = np.arange(cycles * points + 1) * period / points
    phase = (time / period) % 1.0
    volts = np.where(phase < duty, 1.2, 0.0)
    return list(time), list(volts)


def test_duty_of_known_clocks():
    for share in (0.3, 0.5, 0.62):
        time, volts = clock(share)
        assert dcc.duty(time, volts, 0.6) == pytest.approx(100 * share, abs=0.6)


def test_inverted_clock_has_the_complement():
    time, volts = clock(0.4)
    inverted = [1.2 - value for value in volts]
    assert dcc.duty(time, inverted, 0.6) == pytest.approx(60, abs=0.6)


def test_period():
    time, volts = clock(0.5)
    assert dcc.period(time, volts, 0.6) == pytest.approx(500e-12, rel=1e-6)


def test_sine_duty_depends_on_threshold():
    time = list(np.linspace(0, 5e-9, 5001))
    volts = list(0.6 + 0.5 * np.sin(2 * math.pi * 1e9 * np.array(time)))
    assert dcc.duty(time, volts, 0.6) == pytest.approx(50, abs=0.1)
    assert dcc.duty(time, volts, 0.85) == pytest.approx(100 * (0.5 - math.asin(0.5) / math.pi), abs=0.2)


def test_garbled_waveforms_fail():
    time, volts = clock(0.5)
    with pytest.raises(ValueError):
        dcc.duty(time[:-1], volts, 0.6)
    broken = list(volts)
    broken[10] = float("nan")
    with pytest.raises(ValueError):
        dcc.duty(time, broken, 0.6)
    with pytest.raises(ValueError):
        dcc.duty(time, [0.0] * len(time), 0.6)


def test_search_finds_the_code_in_both_directions():
    for target in (0, 1, 17, 32, 45, 63):
        code, trials = dcc.search(lambda trial: trial > target)
        assert code == target
        assert trials[0] == 32
        assert len(trials) == 6


def test_search_with_a_reversed_comparator_goes_the_wrong_way():
    code, _ = dcc.search(lambda trial: trial <= 20)
    assert code == 63


def test_mean_code_rounds_up():
    assert dcc.mean_code(30, 33) == 32
    assert dcc.mean_code(33, 30) == 32
    assert dcc.mean_code(30, 32) == 31


def test_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    assert dcc.read_columns(good, 2) == [[0, 1e-9], [1, 3], [2, 4]]
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 2\n1e-9 3 1e-9\n")
    with pytest.raises(ValueError):
        dcc.read_columns(bad, 2)
    with pytest.raises(ValueError):
        dcc.window(dcc.read_columns(good, 2), 5e-9, 6e-9)
