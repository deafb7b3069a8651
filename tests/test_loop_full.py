import pytest

import loop_full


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
