import re

import numpy as np
import pytest

import loop_full
import loop_runs


def falling(start=6.5e9, step=60e6):
    calls = []

    def frequency(code):
        calls.append(code)
        return start - step * code

    return frequency, calls


def test_nearest_code_from_either_side():
    frequency, calls = falling()
    assert loop_full.nearest_code(frequency) == 8
    assert len(set(calls)) <= 6
    frequency, _ = falling(start=6.5e9 + 40e6)
    assert loop_full.nearest_code(frequency) == 9


def test_nearest_code_at_the_ends():
    assert loop_full.nearest_code(falling(start=5.9e9)[0]) == 0
    assert loop_full.nearest_code(falling(start=7.5e9)[0]) == 15


def test_nearer_neighbour_wins_in_both_orders():
    assert loop_full.nearest_code(falling(start=6.0e9 + 60e6 * 8.4)[0]) == 8
    assert loop_full.nearest_code(falling(start=6.0e9 + 60e6 * 8.6)[0]) == 9


# closed deck

def test_closed_deck_saves_what_it_measures_and_sees_three_feedback_rises(monkeypatch):
    monkeypatch.setattr(loop_runs, "kit_cells", lambda: "/kit/cells.spice")
    env = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice", "SIGNOFF_VDD": "1.2"}
    text, hold = loop_full.closed_deck(env, "closed", 6, 1, 0.02)
    saved = set(next(line for line in text.splitlines() if line.startswith(".save ")).split()[1:])
    measured = set(re.findall(r"v\([\w.]+\)", "\n".join(line for line in text.splitlines()
                                                        if line.startswith("meas "))))
    assert measured and measured <= saved
    last = next(line for line in text.splitlines() if line.startswith("meas tran fb_last"))
    rises = int(re.search(r"rise=(\d+)", last).group(1))
    start = float(re.search(r"td=(\S+)", last).group(1))
    assert f"stop when time > {hold:.6e}" in text
    assert hold - start >= (rises + 0.05) * loop_full.PERIOD
    assert np.isclose(hold - start, 3.1 * loop_full.PERIOD)


# model comparison

def test_model_comparison_fits_the_pump_with_its_servo(monkeypatch):
    import loop as benches

    asked = {}

    def parameters(env, cpu, whole=True, servo=None):
        asked.update(whole=whole, servo=servo)
        raise RuntimeError("stop after the request")

    monkeypatch.setattr(benches, "measure_parameters", parameters)
    with pytest.raises(RuntimeError):
        loop_full.model_comparison({}, 3, 1, np.zeros(30), 0.6, np.zeros(40), np.zeros(20))
    assert asked == {"whole": True, "servo": True}


# step in lock

def test_closed_deck_moves_the_reference_earlier_by_the_step_after_the_closed_time(monkeypatch):
    monkeypatch.setattr(loop_runs, "kit_cells", lambda: "/kit/cells.spice")
    env = {"SIGNOFF_HEADER": "/h/header.spice", "SIGNOFF_NETLIST": "/h/cells.spice", "SIGNOFF_VDD": "1.2"}
    text, _ = loop_full.closed_deck(env, "closed", 6, 1, 0.02)
    lines = text.splitlines()
    alters = [index for index, line in enumerate(lines) if line.startswith("alter @vref[pulse]")]
    assert len(alters) == 2
    first = next(line for line in lines[:alters[0]][::-1] if line.startswith("let reference[2]"))
    second = next(line for line in lines[:alters[1]][::-1] if line.startswith("let reference[2]"))
    period = float(re.search(r"- (\S+)$", first).group(1))
    moved = float(re.search(r"- (\S+)$", second).group(1))
    assert np.isclose(period, loop_full.PERIOD)
    assert np.isclose(moved - period, loop_full.STEP)
    assert any(line.startswith("stop when time > $&step_at") for line in lines[alters[0]:alters[1]])
    saved = next(line for line in lines if line.startswith(".save ")).split()
    assert "v(xdut.xcp.trim)" in saved and "v(xdut.xcp.rep)" in saved


def test_split_at_step_keeps_the_step_in_the_later_part():
    times = np.arange(10) * 5e-9
    (before, early), (after, late) = loop_full.split_at_step(times, np.arange(10) * 1e-12, 32e-9)
    assert len(before) == 7 and after[0] == 35e-9 and late[0] == 7e-12


def test_split_at_step_fails_without_comparisons_on_both_sides():
    times = np.arange(10) * 5e-9
    with pytest.raises(loop_full.MeasureError):
        loop_full.split_at_step(times, np.zeros(10), 100e-9)
    with pytest.raises(loop_full.MeasureError):
        loop_full.split_at_step(times, np.zeros(10), -1e-9)


class Stepped:
    """A model whose answer to a step is a fixed response plus its balance."""

    answers = {}

    def __init__(self, parameters, f_ref_hz):
        self.band = self.icp = None

    def step_response(self, step, cycles, start=None):
        assert start == "lock"
        return np.arange(cycles), self.answers[step][:cycles]


def test_step_error_compares_both_responses_from_their_own_balance(monkeypatch):
    import loop_model

    decay = 200e-12 * np.exp(-np.arange(40) / 8.0)
    Stepped.answers = {loop_full.STEP: decay + 10e-12, 0.0: np.full(20, 10e-12)}
    monkeypatch.setattr(loop_model, "Loop", Stepped)
    before = np.full(20, 30e-12)
    assert loop_full.step_error({}, 3, 1, decay + 30e-12, before) == pytest.approx(0.0, abs=1e-9)
    late = decay + 30e-12
    late[5] += 40e-12
    assert loop_full.step_error({}, 3, 1, late, before) == pytest.approx(0.2)
    # a run standing off its balance by half the step reads as half the step
    assert loop_full.step_error({}, 3, 1, decay + 130e-12, before) == pytest.approx(0.5)


def test_step_error_fails_without_the_comparisons_before_the_step(monkeypatch):
    import loop_model

    Stepped.answers = {loop_full.STEP: np.zeros(40), 0.0: np.zeros(20)}
    monkeypatch.setattr(loop_model, "Loop", Stepped)
    with pytest.raises(loop_full.MeasureError):
        loop_full.step_error({}, 3, 1, np.zeros(40), np.zeros(5))
    with pytest.raises(loop_full.MeasureError):
        loop_full.step_error({}, 3, 1, np.zeros(40), np.full(20, np.nan))
