import math
from pathlib import Path

import numpy as np
import pytest

import measure_dcc as dcc

CASES = Path(__file__).parent / "cases"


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


def test_mean_of_a_clock_and_of_a_ramp():
    time, volts = clock(0.3, points=1000)
    assert dcc.mean(time, volts, 0, 2e-9) == pytest.approx(0.36, abs=2e-3)
    ramp = np.linspace(0, 1e-9, 11)
    assert dcc.mean(ramp, 2 * ramp / 1e-9, 0.25e-9, 0.75e-9) == pytest.approx(1.0, rel=1e-9)
    assert dcc.mean(ramp, 2 * ramp / 1e-9, 0.5e-9, 1e-9) == pytest.approx(1.5, rel=1e-9)


def test_window_interpolates_its_ends_and_refuses_outside():
    moments, levels = dcc.window([0, 1, 2], [0, 10, 20], 0.5, 1.5)
    assert list(moments) == [0.5, 1, 1.5]
    assert list(levels) == [5, 10, 15]
    with pytest.raises(ValueError):
        dcc.window([0, 1, 2], [0, 10, 20], 0.5, 2.5)
    with pytest.raises(ValueError):
        dcc.window([0, 2, 1], [0, 10, 20], 0.5, 1.5)


def test_predict_between_and_beyond_measured_codes():
    levels = {32: 0.60, 48: 0.64}
    assert dcc.predict(levels, 40) == pytest.approx(0.62)
    assert dcc.predict(levels, 63) == pytest.approx(0.6775)
    assert dcc.predict(levels, 16) == pytest.approx(0.56)
    assert dcc.predict({32: 0.6}, 48) == 0.6
    with pytest.raises(ValueError):
        dcc.predict({}, 32)


def test_predict_reaches_out_from_the_farthest_code():
    levels = {32: 0.60, 33: 0.61, 48: 0.64}
    assert dcc.predict(levels, 0) == pytest.approx(0.60 - 32 * 0.0025)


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


def test_known_answers_count_only_clear_duties():
    decisions = [(32, 50.4, True), (16, 46.5, False), (24, 48.5, True)]
    assert dcc.unchecked_sides(decisions, 2.0) == ["high"]
    assert dcc.unchecked_sides(decisions + [(63, 60.0, True)], 2.0) == []
    assert dcc.unchecked_sides([(32, 50.4, False)], 2.0) == ["low", "high"]


def test_known_answers_catch_a_swapped_comparator_on_either_side():
    with pytest.raises(ValueError):
        dcc.unchecked_sides([(16, 46.5, True)], 2.0)
    with pytest.raises(ValueError):
        dcc.unchecked_sides([(63, 60.0, False)], 2.0)


def test_trim_sign_in_both_orders():
    dcc.check_trim_sign([(32, 50.0), (16, 47.0), (63, 58.0), (33, 49.9)])
    with pytest.raises(ValueError):
        dcc.check_trim_sign([(32, 50.0), (16, 53.0)])
    with pytest.raises(ValueError):
        dcc.check_trim_sign([(16, 53.0), (32, 50.0)])
    dcc.check_trim_sign([(32, 50.0), (33, 49.9)])


def test_table_of_named_columns():
    columns = dcc.read_table(CASES / "dcc_wrdata.txt", ["time", "v(out)"])
    assert list(columns["v(out)"]) == [0.0, 1.2, 0.0]
    with pytest.raises(ValueError):
        dcc.read_table(CASES / "dcc_wrdata.txt", ["time", "v(absent)"])


def test_garbled_or_missing_tables_fail(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("time v(out)\n0 0\n1e-9\n")
    with pytest.raises(ValueError):
        dcc.read_table(short, ["time"])
    text = tmp_path / "text.txt"
    text.write_text("time v(out)\n0 0\n1e-9 high\n")
    with pytest.raises(ValueError):
        dcc.read_table(text, ["time"])
    with pytest.raises(ValueError):
        dcc.read_table(tmp_path / "none.txt", ["time"])
