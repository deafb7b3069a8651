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
        loop_full.model_comparison({}, 3, 1, np.zeros(30), 0.6)
    assert asked == {"whole": True, "servo": True}
