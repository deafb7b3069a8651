import math

import pytest

import linear


def second_order(icp, resistance, c1, kvco, ratio):
    natural = math.sqrt(icp * kvco / (ratio * c1))
    damping = resistance * c1 * natural / 2
    a = 1 + 2 * damping ** 2
    return natural * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)


def test_bandwidth_of_a_second_order_loop():
    loop = (400e-6, 10e3, 45e-12, 1e-18, 150e6, 30)
    found = linear.response(*loop)
    assert found["bandwidth_hz"] == pytest.approx(second_order(400e-6, 10e3, 45e-12, 150e6, 30), rel=2e-3)


def test_gain_moves_bandwidth_the_right_way():
    slow = linear.response(400e-6, 10e3, 45e-12, 1.2e-12, 75e6, 30)["bandwidth_hz"]
    fast = linear.response(400e-6, 10e3, 45e-12, 1.2e-12, 150e6, 30)["bandwidth_hz"]
    assert 1.6 < fast / slow < 2.2


def test_low_damping_peaks():
    found = linear.response(400e-6, 1e3, 45e-12, 1.2e-12, 150e6, 30)
    assert found["peaking_db"] > 3
    assert found["phase_margin_deg"] < 45


def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        linear.response(0, 10e3, 45e-12, 1.2e-12, 150e6, 30)
