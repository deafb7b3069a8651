import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "logic_tb"))

from tables import (DutyModel, TableError, accepted_codes, best_code, between, check_band_polarity,  # noqa: E402
                    frequency, interpolate, reshaped, scaled, target_hz, window_flags)

GRID = [round(0.2 + 0.1 * k, 1) for k in range(9)]


def table():
    rows = [[6.4e9 - 50e6 * code + 200e6 * (v - 0.6) for v in GRID] for code in range(16)]
    return {"vco": {"codes": list(range(16)), "vtune_v": GRID, "f_hz": rows}, "ilfd": {"ratio": 3},
            "dividers": {"delay_s": 0.0, "ratio": 10}, "window_v": [0.35, 0.85], "preset_v": 0.6}


def test_interpolation_known_answer_and_ends():
    assert interpolate([0, 1, 2], [0, 10, 40], 1.5) == pytest.approx(25)
    assert interpolate([0, 1, 2], [0, 10, 40], -1) == 0
    assert interpolate([0, 1, 2], [0, 10, 40], 3) == 40


def test_target_is_thirty_references():
    parameters = table()
    assert target_hz(parameters, 200e6) == pytest.approx(6.0e9)
    del parameters["dividers"]["ratio"]
    assert target_hz(parameters, 195e6) == pytest.approx(5.85e9)


def test_accepted_codes_known_answer():
    assert accepted_codes(table(), 200e6) == [7, 8, 9]
    assert accepted_codes(table(), 205e6) == [4, 5, 6]


def test_best_code_picks_the_nearer_centre_either_way():
    assert best_code(table(), 200e6) == 8
    assert best_code(table(), 201e6) == 7
    assert best_code(table(), 199e6) == 9


def test_best_code_fails_out_of_range():
    with pytest.raises(TableError):
        best_code(table(), 300e6)


def test_scaled_copy():
    parameters = table()
    double = scaled(parameters, 2.0)
    assert frequency(double, 8, 0.6) == pytest.approx(2 * 6.0e9)
    assert frequency(parameters, 8, 0.6) == pytest.approx(6.0e9)


def test_reshaped_steps_and_reach():
    shaped = reshaped(table(), 2.0, 0.5)
    assert frequency(shaped, 8, 0.6) == pytest.approx(6.0e9)
    assert frequency(shaped, 8, 0.6) - frequency(shaped, 9, 0.6) == pytest.approx(100e6)
    assert frequency(shaped, 3, 0.85) - frequency(shaped, 3, 0.35) == pytest.approx(50e6)


def test_reshaped_reach_above_the_preset_on_its_own():
    shaped = reshaped(table(), 1.0, 0.5, reach_above=2.0)
    assert frequency(shaped, 8, 0.6) == pytest.approx(6.0e9)
    assert frequency(shaped, 8, 0.6) - frequency(shaped, 8, 0.4) == pytest.approx(20e6)
    assert frequency(shaped, 8, 0.8) - frequency(shaped, 8, 0.6) == pytest.approx(80e6)
    assert frequency(shaped, 8, 0.6) - frequency(shaped, 9, 0.6) == pytest.approx(50e6)


def test_between_places_the_target_on_the_nearer_side():
    nearer_second = between(table(), 8, 0.8, 200e6)
    upper, lower = frequency(nearer_second, 8, 0.6), frequency(nearer_second, 9, 0.6)
    assert (upper - 6.0e9) / (upper - lower) == pytest.approx(0.8)
    nearer_first = between(table(), 8, 0.2, 200e6)
    upper, lower = frequency(nearer_first, 8, 0.6), frequency(nearer_first, 9, 0.6)
    assert (upper - 6.0e9) / (upper - lower) == pytest.approx(0.2)
    assert frequency(nearer_first, 8, 0.6) < frequency(nearer_second, 8, 0.6)


def test_band_polarity_accepts_the_table():
    check_band_polarity(table())


def test_band_polarity_rejects_swapped_or_equal_rows():
    parameters = table()
    rows = parameters["vco"]["f_hz"]
    rows[4], rows[5] = rows[5], rows[4]
    with pytest.raises(TableError):
        check_band_polarity(parameters)
    parameters = table()
    parameters["vco"]["f_hz"][10] = list(parameters["vco"]["f_hz"][9])
    with pytest.raises(TableError):
        check_band_polarity(parameters)


def test_window_flags():
    assert window_flags(0.30, 0.35, 0.85) == (1, 0)
    assert window_flags(0.60, 0.35, 0.85) == (0, 0)
    assert window_flags(0.90, 0.35, 0.85) == (0, 1)


def test_duty_model_polarity():
    duty = DutyModel(duty_at_zero=0.469, step=0.001, offset=0.0)
    assert duty.duty(31) == pytest.approx(0.5)
    assert duty.ideal_code() == pytest.approx(31)
    assert duty.answer(0.501, 0) == 1 and duty.answer(0.499, 0) == 0
    assert duty.answer(0.501, 1) == 1 and duty.answer(0.499, 1) == 0


def test_comparator_offset_changes_sign_with_chop():
    duty = DutyModel(duty_at_zero=0.469, step=0.001, offset=0.002)
    assert duty.answer(0.499, 0) == 1
    assert duty.answer(0.499, 1) == 0
    assert duty.answer(0.501, 1) == 0
