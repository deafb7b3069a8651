import json
import math
from pathlib import Path

import numpy as np
import pytest

import linear
from loop_model import Filter, Loop, pair_edges
from params import ParameterError, load_parameters

CASES = Path(__file__).parent / "cases"


def synthetic(kvco=216e6, icp=300e-6, r=10e3, c1=45e-12, c2=1.2e-12, on_time=300e-12, delay=150e-12,
              ratio_error=0.0, below=3.5, above=0.5, centre=6.0e9, step=60e6):
    """A loop with straight tuning rows, code 8 at centre at 0.6 V, each higher code step lower."""
    grid = [round(0.1 + 0.05 * index, 3) for index in range(19)]
    rows = [[centre + (8 - code) * step + kvco * (v - 0.6) for v in grid] for code in range(16)]
    return {
        "corner": "synthetic",
        "f_ref_hz": 200e6,
        "vco": {"codes": list(range(16)), "vtune_v": grid, "f_hz": rows},
        "ilfd": {"ratio": 3, "lock_below_pct": below, "lock_above_pct": above,
                 "ratio_error_pct": [[ratio_error] * len(grid) for _ in range(16)]},
        "pump": {"code": 1, "vctrl_v": [0.1, 0.6, 1.0], "up_a": [icp] * 3, "down_a": [icp] * 3,
                 "code_scale": [2 / 3, 1.0, 4 / 3, 5 / 3]},
        "filter": {"r_ohm": r, "c1_f": c1, "c2_f": c2},
        "pfd": {"on_time_s": on_time},
        "dividers": {"delay_s": delay},
        "window_v": [0.35, 0.85],
        "preset_v": 0.6,
    }


def test_filter_conserves_charge():
    lpf = Filter(10e3, 45e-12, 1.2e-12, vctrl=0.6)
    before = lpf.charge
    lpf.advance(300e-6, 2e-9)
    lpf.advance(-100e-6, 5e-9)
    assert lpf.charge - before == pytest.approx(300e-6 * 2e-9 - 100e-6 * 5e-9, rel=1e-9)
    assert lpf.charge == pytest.approx(45e-12 * lpf.vzero + 1.2e-12 * lpf.vctrl, rel=1e-12)


def test_filter_settles_to_the_drop_across_r():
    lpf = Filter(10e3, 45e-12, 1.2e-12, vctrl=0.6)
    lpf.advance(100e-6, 1e-6)
    assert lpf.vctrl - lpf.vzero == pytest.approx(100e-6 * 10e3 * 45 / 46.2, rel=1e-6)
    assert lpf.vctrl - lpf.vzero > 0


def test_filter_integral_matches_its_trajectory():
    lpf = Filter(10e3, 45e-12, 1.2e-12, vctrl=0.6)
    lpf.advance(300e-6, 1e-9)
    times = np.linspace(0, 20e-9, 20001)
    values = [lpf.vctrl_after(-200e-6, t) for t in times]
    assert lpf.vctrl_integral(-200e-6, 20e-9) == pytest.approx(np.trapezoid(values, times), rel=1e-7)


def test_vco_phase_follows_a_known_ramp():
    # at a 1 MHz reference the detector is released half way through the first
    # period, and the next feedback edge leaves the down current on until the
    # second reference edge, a constant current into a filter with R near zero
    loop = Loop(synthetic(c2=20e-12, r=1.0), f_ref_hz=1e6)
    loop.enabled = True
    loop.preset = False
    loop.advance(0.6e-6)
    assert loop.down and not loop.up
    start, v0 = loop.time, loop.vtune
    edges = [t for t, kind in loop.advance(0.95e-6) if kind == "fb"]
    current, total = -300e-6, 65e-12
    slope = 216e6 * current / total
    f0 = loop.frequency(8, v0)
    counts = [(f0 * t + 0.5 * slope * t * t) / 30 for t in np.array(edges) - loop.delay - start]
    assert len(edges) > 50
    assert np.allclose(np.diff(counts), 1.0, atol=1e-4)
    assert loop.vtune == pytest.approx(v0 + current * (0.95e-6 - start) / total, abs=1e-5)


def test_vco_phase_follows_the_preset_pull():
    loop = Loop(synthetic())
    loop.enabled = True
    loop.filter.set(0.3, 0.3)
    tau = loop.preset_pull.tau
    edges = np.array([t for t, kind in loop.advance(100e-9) if kind == "fb"]) - loop.delay
    cycles = (6.0e9 - 216e6 * 0.6) * edges + 216e6 * (0.6 * edges - 0.3 * tau * (1 - np.exp(-edges / tau)))
    assert np.allclose(cycles / 30, np.arange(1, len(edges) + 1), atol=1e-4)
    assert loop.vtune == pytest.approx(0.6 - 0.3 * math.exp(-100e-9 / tau), abs=1e-9)


def divider_rate(ratio_error, count=40):
    loop = Loop(synthetic(ratio_error=ratio_error))
    loop.enabled = True
    edges = [t for t, kind in loop.advance(count * 5e-9) if kind == "fb"]
    return (len(edges) - 1) / (edges[-1] - edges[0]) * 10 / loop.frequency(8, 0.6), loop.ilfd_locked


def test_divider_divides_by_three_inside_its_range():
    rate, locked = divider_rate(2.0)
    assert locked
    assert rate == pytest.approx(1 / 3, rel=1e-9)


def test_divider_beats_outside_its_range():
    rate, locked = divider_rate(5.0)
    assert not locked
    beat = math.sqrt(0.05 ** 2 - (0.035 * 1.05) ** 2)
    assert rate == pytest.approx((1 + beat) / 3, rel=1e-6)
    rate, locked = divider_rate(-5.0)
    beat = math.sqrt(0.05 ** 2 - (0.005 * 0.95) ** 2)
    assert not locked
    assert rate == pytest.approx((1 - beat) / 3, rel=1e-6)


def test_wrong_divider_ratio_moves_the_feedback():
    loop = Loop(synthetic())
    loop.enabled = True
    loop.divider_ratio = 4
    edges = [t for t, kind in loop.advance(200e-9) if kind == "fb"]
    assert (len(edges) - 1) / (edges[-1] - edges[0]) == pytest.approx(6.0e9 / 40, rel=1e-6)


def test_step_response_of_a_type_two_loop():
    # a small C2, on-time and delay leave the classic second-order loop
    icp, kvco, c1, r, ratio = 100e-6, 100e6, 100e-12, 5e3, 30
    parameters = synthetic(kvco=kvco, icp=icp, c1=c1, r=r, c2=1e-16, on_time=1e-12, delay=0.0)
    loop = Loop(parameters)
    step = 20e-12
    times, errors = loop.step_response(step, 1000)
    natural = math.sqrt(icp * kvco / (ratio * c1))
    damping = r * c1 * natural / 2
    damped = natural * math.sqrt(1 - damping ** 2)
    expected = step * np.exp(-damping * natural * times) * (
        np.cos(damped * times) - damping * natural / damped * np.sin(damped * times))
    assert errors[0] == pytest.approx(step, rel=1e-3)
    assert np.max(np.abs(errors - expected)) < 0.03 * step


def test_step_from_preset_carries_the_step_at_the_first_comparison():
    loop = Loop(synthetic())
    times, errors = loop.step_response(200e-12, 200, start="preset")
    assert times[0] == 0
    assert errors[0] == pytest.approx(200e-12, abs=1e-12)
    assert abs(errors[-20:]).max() < 10e-12


def test_window_flags():
    loop = Loop(synthetic())
    loop.filter.set(0.3, 0.3)
    assert loop.vlow and not loop.vhigh
    loop.filter.set(0.9, 0.9)
    assert loop.vhigh and not loop.vlow
    loop.filter.set(0.6, 0.6)
    assert not loop.vhigh and not loop.vlow


def test_a_leading_reference_raises_vtune():
    loop = Loop(synthetic())
    loop.place_in_lock(8)
    before = loop.vtune
    loop.modulate_reference(lambda nominal: -100e-12)
    loop.advance(loop.time + 3 * 5e-9)
    assert loop.vtune > before


def test_release_waits_for_a_falling_reference_edge():
    loop = Loop(synthetic())
    loop.enabled = True
    loop.advance(7.4e-9)
    loop.preset = False
    loop.advance(7.45e-9)
    assert loop.held
    loop.advance(7.6e-9)
    assert not loop.held


def test_edges_come_in_order_and_inside_the_span():
    loop = Loop(synthetic())
    loop.enabled = True
    loop.preset = False
    first = loop.advance(100e-9)
    second = loop.advance(250e-9)
    times = [t for t, _ in first + second]
    assert times == sorted(times)
    assert all(0 < t <= 100e-9 for t, _ in first)
    assert all(100e-9 < t <= 250e-9 for t, _ in second)
    assert {kind for _, kind in first} == {"ref", "fb"}


def test_pair_edges_takes_the_nearest_feedback_edge():
    edges = [(1e-9, "ref"), (1.2e-9, "fb"), (6e-9, "ref"), (5.9e-9, "fb")]
    times, errors = pair_edges(sorted(edges), 5e-9)
    assert np.allclose(times, [0, 5e-9])
    assert np.allclose(errors, [0.2e-9, -0.1e-9])


def test_bandwidth_agrees_with_the_linear_loop():
    from response import closed_loop

    parameters = load_parameters(synthetic(on_time=1e-12, delay=0.0))
    found = closed_loop(parameters, 8, 200e6)
    expected = linear.response(300e-6, 10e3, 45e-12, 1.2e-12, 216e6, 30)
    assert found["bandwidth_hz"] == pytest.approx(expected["bandwidth_hz"], rel=0.03)
    assert found["peaking_db"] == pytest.approx(expected["peaking_db"], abs=0.15)


def test_half_the_pump_current_lowers_the_bandwidth():
    from response import closed_loop

    full = closed_loop(load_parameters(synthetic()), 8, 200e6)["bandwidth_hz"]
    half = closed_loop(load_parameters(synthetic(icp=150e-6)), 8, 200e6)["bandwidth_hz"]
    assert 1.6 < full / half < 2.4


def test_operating_points_cover_every_band_that_reaches_a_target():
    from response import operating_points

    found = operating_points(load_parameters(synthetic()))
    bands = {(target, band) for target, band, _ in found}
    # 108 MHz of tuning in the window and 60 MHz a step: one or two bands each
    assert bands == {(5.85e9, 10), (5.85e9, 11), (6.0e9, 8), (6.15e9, 5), (6.15e9, 6)}
    for target, band, vtune in found:
        assert 0.35 <= vtune <= 0.85
        assert 6.0e9 + (8 - band) * 60e6 + 216e6 * (vtune - 0.6) == pytest.approx(target, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_both_orders(order):
    from response import worst

    results = [{"bandwidth_hz": 3.2e6, "peaking_db": 0.4, "band": 3},
               {"bandwidth_hz": 5.5e6, "peaking_db": 1.1, "band": 7},
               {"bandwidth_hz": 4.1e6, "peaking_db": 0.2, "band": 9}][::order]
    lowest, highest, peaking = worst(results)
    assert lowest["band"] == 3 and highest["band"] == 7 and peaking["band"] == 7


@pytest.mark.parametrize("low, high, picked", [(3.2e6, 5.5e6, 3.2e6), (3.6e6, 5.9e6, 5.9e6),
                                               (2.5e6, 6.4e6, 2.5e6), (3.9e6, 6.4e6, 6.4e6)])
def test_the_bandwidth_nearer_a_bound_is_printed(low, high, picked):
    from response import nearer_bound

    assert nearer_bound(low, high) == picked


def test_response_summary_known_answer():
    from response import summarise

    frequency = np.geomspace(1e5, 1e8, 400)
    pole = 4e6
    gain = np.abs(1 / (1 + 1j * frequency / pole))
    found = summarise(frequency, gain)
    assert found["bandwidth_hz"] == pytest.approx(pole, rel=2e-3)
    assert found["peaking_db"] == 0


@pytest.mark.parametrize("damage", [
    lambda p: p.pop("filter"),
    lambda p: p["vco"]["f_hz"].pop(),
    lambda p: p["vco"]["f_hz"][3].reverse(),
    lambda p: p["pump"].update(up_a=[300e-6, float("nan"), 300e-6]),
    lambda p: p["pump"].update(code_scale=[1, 2, 3, 4]),
    lambda p: p["vco"].update(codes=list(range(15))),
    lambda p: p.update(preset_v=0.9),
    lambda p: p["ilfd"].update(lock_below_pct=-1, lock_above_pct=0.5),
    lambda p: p["pfd"].update(on_time_s="300p"),
    lambda p: p["pump"].update(servo={"rep_f": 0.5e-12, "share_f": -0.1e-12, "gain_a_per_v_s": 2000.0,
                                      "up_scale": 1.0, "down_scale": 1.0}),
    lambda p: p["pump"].update(servo={"rep_f": 0.5e-12, "share_f": 0.1e-12, "up_scale": 1.0, "down_scale": 1.0}),
    lambda p: p["pump"].update(servo={"rep_f": 0.5e-12, "share_f": 0.1e-12, "gain_a_per_v_s": 2000.0}),
    lambda p: p["pump"].update(servo={"rep_f": 0.5e-12, "share_f": 0.1e-12, "gain_a_per_v_s": 2000.0,
                                      "up_scale": 1.0, "down_scale": "1.4"}),
])
def test_damaged_parameters_fail(damage):
    parameters = synthetic()
    damage(parameters)
    with pytest.raises(ParameterError):
        Loop(parameters)


def test_garbled_or_missing_parameter_files_fail(tmp_path):
    with pytest.raises(ParameterError):
        load_parameters(CASES / "model_garbled.json")
    with pytest.raises(ParameterError):
        load_parameters(tmp_path / "absent.json")


def test_parameters_survive_a_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(synthetic()))
    assert load_parameters(path) == load_parameters(synthetic())


def test_servo_is_at_rest_in_lock_and_remembers_a_pull_in():
    plain = synthetic()
    servo = synthetic()
    servo["pump"]["servo"] = {"rep_f": 0.5e-12, "share_f": 0.15e-12, "gain_a_per_v_s": 2000.0,
                              "up_scale": 1.0, "down_scale": 1.0}
    _, small_plain = Loop(plain).step_response(20e-12, 200)
    _, small_servo = Loop(servo).step_response(20e-12, 200)
    assert np.mean(small_servo[-20:]) == pytest.approx(np.mean(small_plain[-20:]), abs=0.5e-12)
    _, large_plain = Loop(plain).step_response(200e-12, 200, vtune_start=0.65)
    _, large_servo = Loop(servo).step_response(200e-12, 200, vtune_start=0.65)
    assert np.max(np.abs(large_servo - large_plain)) > 10e-12
    assert np.mean(large_servo[-20:]) == pytest.approx(np.mean(large_plain[-20:]), abs=2e-12)


def test_servo_works_on_the_pump_own_currents():
    # with no sharing and no trim the servo leaves only its currents, which act as up_a and
    # down_a scaled by up_scale and down_scale
    scaled = synthetic()
    scaled["pump"]["up_a"] = [1.2 * value for value in scaled["pump"]["up_a"]]
    scaled["pump"]["down_a"] = [1.6 * value for value in scaled["pump"]["down_a"]]
    servo = synthetic()
    servo["pump"]["servo"] = {"rep_f": 0.5e-12, "share_f": 1e-21, "gain_a_per_v_s": 1e-6,
                              "up_scale": 1.2, "down_scale": 1.6}
    swapped = synthetic()
    swapped["pump"]["servo"] = dict(servo["pump"]["servo"], up_scale=1.6, down_scale=1.2)
    for step in (150e-12, -150e-12):
        _, expected = Loop(scaled).step_response(step, 60)
        _, found = Loop(servo).step_response(step, 60)
        _, other = Loop(swapped).step_response(step, 60)
        assert np.max(np.abs(found - expected)) < 0.05e-12
        assert np.max(np.abs(other - expected)) > 2e-12


def test_rising_root_finds_the_crossing_and_its_side():
    from loop_model import rising_root
    assert rising_root(lambda x: 2 * x, 1.0, -1.0, 2.0) == pytest.approx(0.5, abs=1e-9)
    assert rising_root(lambda x: x ** 3, -8.0, -3.0, 3.0) == pytest.approx(-2.0, abs=1e-9)
    assert rising_root(lambda x: 2 * x, 10.0, -1.0, 2.0) == pytest.approx(2.0, abs=1e-9)
