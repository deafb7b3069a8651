import math
from pathlib import Path

import numpy as np
import pytest

import measure_model as measure
from measure_model import MeasureError
from model_blocks import stage_delay

CASES = Path(__file__).parent / "cases"


def sine(frequency, stop=10e-9, step=1e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * math.pi * frequency * time + phase)


def test_crossings_of_a_sine():
    time, value = sine(1e9, phase=-0.5 * math.pi)
    rising = measure.rising_crossings(time, value)
    falling = measure.falling_crossings(time, value)
    assert rising[0] == pytest.approx(0.25e-9, abs=1e-15)
    assert falling[0] == pytest.approx(0.75e-9, abs=1e-15)
    assert measure.window_frequency(rising, 1e-9, 9e-9) == pytest.approx(1e9, rel=1e-6)
    both = measure.all_crossings(time, value)
    assert measure.window_frequency(both, 1e-9, 9e-9, per_cycle=2) == pytest.approx(1e9, rel=1e-6)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        measure.rising_crossings([0, 1, 1], [0, 1, 2])
    with pytest.raises(MeasureError):
        measure.rising_crossings([0, 1, 2], [0, float("nan"), 2])
    with pytest.raises(MeasureError):
        measure.window_frequency(np.array([1e-9, 2e-9]), 0, 5e-9)


def test_columns_of_a_wrdata_file():
    columns = measure.read_columns(CASES / "model_wrdata.txt", ["time", "v(outp)"])
    assert np.allclose(columns["v(outp)"], [0.1, 0.2, 0.3])
    with pytest.raises(MeasureError):
        measure.read_columns(CASES / "model_wrdata.txt", ["time", "v(absent)"])
    with pytest.raises(MeasureError):
        measure.read_columns(CASES / "model_wrdata_garbled.txt", ["time"])
    with pytest.raises(MeasureError):
        measure.read_columns(CASES / "no_such_file.txt", ["time"])


def test_cycle_points_follow_a_chirp_and_average_the_control():
    # frequency 5 GHz + 1 GHz/ns, control ramps 0.1 V/ns with a ripple at twice the frequency
    time = np.arange(0, 4e-9, 0.2e-12)
    phase = 2 * math.pi * (5e9 * time + 0.5e18 * time ** 2)
    control = 0.1e9 * time + 0.05 * np.sin(2 * phase)
    edges = measure.all_crossings(time, np.sin(phase))
    middle, frequency, mean = measure.cycle_points(edges, time, control)
    assert np.allclose(frequency, 5e9 + 1e18 * middle, rtol=1e-4)
    assert np.allclose(mean, 0.1e9 * middle, atol=2e-3)


def test_local_fit_reads_a_parabola():
    control = np.linspace(0.2, 1.0, 200)
    value = 3 + 2 * control - 4 * control ** 2
    fitted = measure.local_fit(control, value, [0.3, 0.6, 0.9], 0.05)
    assert np.allclose(fitted, 3 + 2 * np.array([0.3, 0.6, 0.9]) - 4 * np.array([0.3, 0.6, 0.9]) ** 2)
    with pytest.raises(MeasureError):
        measure.local_fit(control, value, [1.2], 0.05)


def test_injection_phase_and_held_ratio():
    fast = np.arange(200) * 1e-10
    slow = fast[::3][:60] + 0.25e-10
    phases = measure.injection_phase(fast, slow)
    assert np.allclose(phases, 0.25)
    assert measure.circular_mean(phases) == pytest.approx(0.25)
    assert measure.held_ratio(fast, slow)
    slipped = np.concatenate([slow[:30], slow[30:] + 1e-10])
    assert not measure.held_ratio(fast, slipped)


def test_circular_mean_across_zero_and_a_drifting_phase():
    assert measure.circular_mean([0.98, 0.02]) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.circular_mean(np.linspace(0, 1, 10, endpoint=False))


def divider_edges(fast, offset, count, slip_every=None):
    """Every third fast edge moved by offset, with an extra fast cycle every slip_every cycles."""
    index = 3 * np.arange(count)
    if slip_every:
        index += np.arange(count) // slip_every
    return fast[index] + offset


def test_settled_phase_of_a_locked_divider():
    fast = np.arange(400) * 1e-10
    slow = divider_edges(fast, 0.3e-10, 120)
    phase = measure.settled_phase(fast, slow, 2e-9, 10e-9, 0.01)
    assert phase == pytest.approx(0.3)
    # a window whose second half holds a single divider edge
    sparse = np.arange(0, 20e-9, 0.1667e-9)
    edges = sparse[::3][:30] + 0.05e-9
    assert measure.settled_phase(sparse, edges, edges[12] - 0.01e-9, edges[12] + 1.3e-9, 0.01) is not None


def test_a_divider_edge_past_the_last_source_edge_is_left_out():
    fast = np.arange(100) * 1e-10
    slow = divider_edges(fast, 0.3e-10, 33)
    slow = np.append(slow[slow < fast[-1]], fast[-1] + 0.3e-10)
    assert measure.settled_phase(fast, slow, 6e-9, fast[-1] + 0.5e-10, 0.01) == pytest.approx(0.3)


def test_a_creeping_phase_is_not_settled():
    fast = np.arange(400) * 1e-10
    slow = divider_edges(fast, 0.0, 120)
    # 0.02 of a fast cycle a ns, twice the allowed drift over half of a 2 ns window
    creeping = slow + 0.02e-10 * slow / 1e-9
    assert measure.settled_phase(fast, creeping, 8e-9, 10e-9, 0.01) is None
    assert measure.settled_phase(fast, creeping, 8e-9, 10e-9, 0.03) is not None


def test_a_slipping_divider_is_not_settled():
    fast = np.arange(400) * 1e-10
    slow = divider_edges(fast, 0.2e-10, 100, slip_every=7)
    assert measure.settled_phase(fast, slow, 2e-9, 10e-9, 0.01) is None


def test_a_stopped_divider_is_not_settled_and_a_stopped_source_fails():
    fast = np.arange(400) * 1e-10
    slow = divider_edges(fast, 0.2e-10, 10)
    assert measure.settled_phase(fast, slow, 20e-9, 30e-9, 0.01) is None
    with pytest.raises(MeasureError):
        measure.settled_phase(fast[:5], slow, 0.0, 3e-9, 0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_staircase_edge_stops_at_the_first_unlocked_level(sign):
    detunings = sign * np.array([0.0, 0.0025, 0.005, 0.0075, 0.01])
    edge, bounded = measure.staircase_edge(detunings, [True, True, False, True, False])
    assert edge == pytest.approx(sign * 0.0025)
    assert bounded
    edge, bounded = measure.staircase_edge(detunings, [True] * 5)
    assert edge == pytest.approx(sign * 0.01)
    assert not bounded


def test_staircase_edge_fails_without_lock_or_order():
    with pytest.raises(MeasureError):
        measure.staircase_edge([0.0, 0.01, 0.02], [False, True, True])
    with pytest.raises(MeasureError):
        measure.staircase_edge([0.0, 0.02, 0.01], [True, True, True])
    with pytest.raises(MeasureError):
        measure.staircase_edge([0.0, 0.01], [True])


def test_staircase_edge_ignores_the_order_past_the_first_unlocked_level():
    edge, bounded = measure.staircase_edge([0.0, 0.01, 0.02, 0.015], [True, True, False, False])
    assert edge == pytest.approx(0.01)
    assert bounded


def test_trap_frequency_between_steps():
    # 2 GHz simulated at 8 ps is 0.084% slow, and 0.033% slow at 5 ps
    carried = measure.trap_frequency(2.0e9, 8e-12, 5e-12)
    assert carried / 2.0e9 - 1 == pytest.approx(0.00051, abs=0.00003)
    assert measure.trap_frequency(2.0e9, 5e-12, 8e-12) < 2.0e9
    assert measure.trap_frequency(2.0e9, 5e-12, 5e-12) == pytest.approx(2.0e9)


def test_lock_schedule_starts_each_staircase_inside_the_range():
    from model_blocks import LOCK_FIRST, LOCK_HOLD, LOCK_STAIRCASES, lock_schedule

    above, below = lock_schedule(6, "above"), lock_schedule(6, "below")
    assert {level[0] for level in above} == {5}
    assert {level[0] for level in below} == {8}
    assert [level[1] for level in above] == list(LOCK_STAIRCASES["above"][1])
    assert all(np.diff([level[1] for level in above]) > 0)
    assert all(np.diff([level[1] for level in below]) < 0)
    assert all(later[2] == earlier[3] for earlier, later in zip(above, above[1:]))
    assert above[0][3] == pytest.approx(LOCK_FIRST)
    assert above[1][3] - above[1][2] == pytest.approx(LOCK_HOLD)
    assert lock_schedule(0, "above")[0][0] == 0
    assert lock_schedule(15, "below")[0][0] == 15


def test_pulse_charge_of_a_rectangle():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time > 2e-9) & (time < 2.5e-9), 300e-6, 0.0)
    charges = measure.pulse_charges(time, current, [1e-9, 5e-9], 3e-9)
    assert charges[0] == pytest.approx(150e-15, rel=1e-3)
    assert charges[1] == pytest.approx(0, abs=1e-18)
    with pytest.raises(MeasureError):
        measure.pulse_charges(time, current, [9e-9], 3e-9)


def test_filter_fit_known_answer():
    frequency = np.geomspace(10e3, 30e6, 34)
    admittance = measure.filter_admittance(frequency, 10e3, 45e-12, 1.2e-12)
    r, c1, c2 = measure.fit_filter(frequency, admittance)
    assert r == pytest.approx(10e3, rel=1e-3)
    assert c1 == pytest.approx(45e-12, rel=1e-3)
    assert c2 == pytest.approx(1.2e-12, rel=1e-3)


def test_filter_fit_rejects_a_lone_capacitor():
    frequency = np.geomspace(10e3, 30e6, 34)
    with pytest.raises(MeasureError):
        measure.fit_filter(frequency, 2j * math.pi * frequency * 1e-12 + 1e-3)


def test_stage_delay_takes_the_latest_trigger():
    triggers = np.arange(10) * 0.5e-9
    outputs = triggers[1::2] + 60e-12
    assert stage_delay(triggers, outputs, 0.0) == pytest.approx(60e-12)
    with pytest.raises(MeasureError):
        stage_delay(triggers, outputs, 10e-9)


def test_reaches_within_the_window_only():
    from model_blocks import GRID, reaches

    row = 6.0e9 + 200e6 * (GRID - 0.6)
    assert reaches(row, 5.96e9, (0.35, 0.85))
    assert not reaches(row, 5.94e9, (0.35, 0.85))
    assert reaches(row, 5.94e9, (0.3, 0.85))
    assert reaches(row, 5.94e9, (0.35, 0.85), margin=11e6)


def test_shaped_and_anchored_rows():
    from model_blocks import GRID, anchored, shaped

    row = 6.0e9 + 200e6 * (GRID - 0.6)
    rows = anchored({6: row * 0.999}, {6: 6.0e9, 9: 5.8e9})
    assert np.interp(0.6, GRID, rows[6]) == pytest.approx(6.0e9)
    other = shaped(rows, {6: 6.0e9, 9: 5.8e9}, 9)
    assert np.interp(0.6, GRID, other) == pytest.approx(5.8e9)
    assert np.allclose(other / rows[6], 5.8 / 6.0)


def test_only_exact_repeats_are_dropped():
    from model_blocks import without_repeats
    columns = {"time": np.array([0.0, 1.0, 2.0, 2.0]), "v(a)": np.array([0.1, 0.2, 0.3, 0.3])}
    kept = without_repeats(columns)
    assert list(kept["time"]) == [0.0, 1.0, 2.0]
    assert list(kept["v(a)"]) == [0.1, 0.2, 0.3]
    columns = {"time": np.array([0.0, 1.0, 2.0, 2.0]), "v(a)": np.array([0.1, 0.2, 0.3, 0.4])}
    kept = without_repeats(columns)
    assert list(kept["time"]) == [0.0, 1.0, 2.0, 2.0]
    with pytest.raises(MeasureError):
        measure.rising_crossings(kept["time"], kept["v(a)"], 0.25)


def test_repeats_dropped_from_an_ac_table():
    from model_blocks import without_repeats
    columns = {"frequency": np.array([1e4, 1e5, 1e5]), "real(i(vtune))": np.array([-1e-9, -2e-9, -2e-9])}
    kept = without_repeats(columns)
    assert list(kept["frequency"]) == [1e4, 1e5]
    assert list(kept["real(i(vtune))"]) == [-1e-9, -2e-9]


def test_needed_detunings_known_answer_and_garbled_errors():
    from model_blocks import needed_detunings

    below, above = needed_detunings([[0.5, 0.1], [-0.2, 0.0]])
    assert below == pytest.approx(1 - 1 / 1.005)
    assert above == pytest.approx(1 / 0.998 - 1)
    for garbled in ([], [[float("nan")]], [[-100.0]]):
        with pytest.raises(MeasureError):
            needed_detunings(garbled)


@pytest.mark.parametrize("side, sign", [("above", 1), ("below", -1)])
def test_staircase_stops_past_the_needed_detuning(side, sign):
    from model_blocks import LOCK_SPARE, staircase_count

    predicted = sign * np.array([-0.8, -0.5, 0.0, 0.5, 1.0, 1.5]) / 100
    assert staircase_count(side, predicted, 0.1e-2) == 4
    assert staircase_count(side, predicted, 0.5e-2 + LOCK_SPARE + 1e-4) == 6
    assert staircase_count(side, predicted, -0.1e-2 - LOCK_SPARE) == 3
    assert staircase_count(side, predicted, -5e-2) == 2
    assert staircase_count(side, predicted, 5e-2) == 6
    with pytest.raises(MeasureError):
        staircase_count(side, predicted[::-1], 0.1e-2)


def test_lock_schedule_keeps_the_first_levels():
    from model_blocks import lock_schedule

    assert [level[1] for level in lock_schedule(6, "below", 2)] == [1.1, 0.9]
    assert len(lock_schedule(6, "above", None)) == 7


def test_bank_levels_follow_a_bank_with_unequal_bits():
    from model_blocks import SURVEY_CODES, bank_levels, nearest_code

    weights = (2.7e-20, 0.061e-20, 0.118e-20, 0.25e-20, 0.47e-20)

    def exact(code):
        return (weights[0] + sum(weights[bit + 1] for bit in range(4) if (code >> bit) & 1)) ** -0.5

    levels = bank_levels({code: exact(code) for code in SURVEY_CODES})
    assert all(levels[code] == pytest.approx(exact(code), rel=1e-9) for code in range(16))
    surveyed = {code: exact(code) for code in SURVEY_CODES}
    surveyed[7] *= 1.001
    levels = bank_levels(surveyed)
    assert levels[7] == surveyed[7]
    assert all(levels[code] == pytest.approx(exact(code), rel=5e-4) for code in range(16) if code != 7)
    assert levels[12] < levels[11]
    assert nearest_code({4: 6.05e9, 5: 5.99e9, 6: 5.93e9}) == 5
    with pytest.raises(MeasureError):
        bank_levels({code: 6.2e9 - 0.05e9 * code for code in range(6)})


SERVO = dict(period=5e-9, on_time=440e-12, up=256e-6, down=289e-6, zero=6e-15)


def test_servo_charge_of_one_comparison():
    # a 250 ps early feedback steers the source onto rep for 250 ps, which lifts the
    # 0.5 pF rep by 128 mV, and the up switch then brings half of 0.2 pF at that level
    charges = measure.servo_charges([-250e-12, 0.0], rep_f=0.5e-12, share_f=0.2e-12, gain=0.0, **SERVO)
    assert charges[0] == pytest.approx(0.5 * 0.2e-12 * 256e-6 * 250e-12 / 0.5e-12, rel=1e-6)
    assert charges[1] == pytest.approx(0.2e-12 * 0.128 * 0.6, rel=1e-6)
    late = measure.servo_charges([250e-12], rep_f=0.5e-12, share_f=0.2e-12, gain=0.0, **SERVO)
    assert late[0] == pytest.approx(-0.5 * 0.2e-12 * 289e-6 * 250e-12 / 0.5e-12, rel=1e-6)
    assert np.allclose(measure.servo_charges([-250e-12] * 5, rep_f=0.5e-12, share_f=1e-18, gain=0.0, **SERVO), 0,
                       atol=1e-18)


def test_servo_fit_recovers_a_known_servo_and_rejects_garbled_charges():
    # the pump's own currents are 1.3 and 1.5 times the gains that start the fit
    offsets = np.array([0.0] + [-250e-12] * 12 + [0.0] * 3 + [250e-12] * 6)
    up, down = 1.3 * SERVO["up"], 1.5 * SERVO["down"]
    known = dict(SERVO, up=up, down=down)
    linear = np.where(offsets > 0, up, down) * offsets + SERVO["zero"]
    charges = linear + measure.servo_charges(offsets, rep_f=0.5e-12, share_f=0.3e-12, gain=3000.0, **known)
    share, gain, source, sink, misfit = measure.fit_servo(offsets, charges, SERVO["period"], SERVO["on_time"],
                                                          SERVO["up"], SERVO["down"], SERVO["zero"], 0.5e-12)
    assert share == pytest.approx(0.3e-12, rel=0.05)
    assert gain == pytest.approx(3000.0, rel=0.05)
    assert source == pytest.approx(up, rel=0.02)
    assert sink == pytest.approx(down, rel=0.02)
    assert misfit < 0.2e-15

    # the two sides swapped in the train swap the fitted currents
    mirrored = -offsets
    linear = np.where(mirrored > 0, up, down) * mirrored + SERVO["zero"]
    charges_mirrored = linear + measure.servo_charges(mirrored, rep_f=0.5e-12, share_f=0.3e-12, gain=3000.0, **known)
    _, _, source, sink, _ = measure.fit_servo(mirrored, charges_mirrored, SERVO["period"], SERVO["on_time"],
                                              SERVO["up"], SERVO["down"], SERVO["zero"], 0.5e-12)
    assert source == pytest.approx(up, rel=0.02)
    assert sink == pytest.approx(down, rel=0.02)

    for garbled in (offsets[:4], offsets[:-1]):
        with pytest.raises(MeasureError):
            measure.fit_servo(garbled, charges[:4], 5e-9, 440e-12, 256e-6, 289e-6, 6e-15, 0.5e-12)
    with pytest.raises(MeasureError):
        measure.fit_servo(offsets, np.full(len(offsets), np.nan), 5e-9, 440e-12, 256e-6, 289e-6, 6e-15, 0.5e-12)
    with pytest.raises(MeasureError):
        measure.fit_servo(np.minimum(offsets, 0), charges, 5e-9, 440e-12, 256e-6, 289e-6, 6e-15, 0.5e-12)
    with pytest.raises(MeasureError):
        measure.fit_servo(offsets, -charges, 5e-9, 440e-12, 256e-6, 289e-6, 6e-15, 0.5e-12)


def test_input_offsets_read_the_detector_inputs():
    time = np.linspace(0, 20e-9, 200001)
    reference = np.where((time % 5e-9) > 1e-9, 1.2, 0.0) * (time > 0.5e-9)
    feedback = np.where(((time - 30e-12) % 5e-9) > 1e-9, 1.2, 0.0) * (time > 0.5e-9)
    offsets = measure.input_offsets(time, reference, feedback, [6e-9, 11e-9, 16e-9], 0.6)
    assert np.allclose(offsets, 30e-12, atol=0.2e-12)
    with pytest.raises(MeasureError):
        measure.input_offsets(time, reference, np.zeros_like(time), [6e-9], 0.6)


def test_detector_gains_known_answer_in_both_orders():
    # 300 uA up, 280 uA down, 5 fC at zero, with the inputs 20 ps apart at the source's zero
    offsets = np.array([20e-12, 120e-12, -80e-12])
    charges = np.array([5e-15 + 300e-6 * 20e-12, 5e-15 + 300e-6 * 120e-12, 5e-15 - 280e-6 * 80e-12])
    zero, up, down = measure.detector_gains(offsets, charges)
    assert (zero, up, down) == pytest.approx((5e-15, 300e-6, 280e-6))
    zero, up, down = measure.detector_gains(-offsets[[0, 2, 1]], -charges[[0, 2, 1]] + 10e-15)
    assert (zero, up, down) == pytest.approx((5e-15, 280e-6, 300e-6))
    with pytest.raises(MeasureError):
        measure.detector_gains(offsets, -charges)
    with pytest.raises(MeasureError):
        measure.detector_gains(offsets[[1, 0, 2]], charges)
    with pytest.raises(MeasureError):
        measure.detector_gains(offsets[:2], charges[:2])


def test_bracketing_codes_take_the_neighbour_across_the_target_either_way():
    from model_blocks import bracketing_codes

    # the fast corner of one run: code 7 nearest at the survey's level, code 8 across
    assert bracketing_codes({6: 6.072e9, 7: 6.0219e9, 8: 5.9713e9}) == [7, 8]
    assert bracketing_codes({6: 6.072e9, 7: 6.0281e9, 8: 5.9913e9}) == [8, 7]
    # at the end of the bank there is no neighbour
    assert bracketing_codes({14: 6.06e9, 15: 6.01e9}) == [15]
    assert bracketing_codes({0: 5.99e9, 1: 5.94e9}) == [0]


def longest_run(offsets, sign):
    longest = count = 0
    for offset in offsets:
        count = count + 1 if offset * sign > 0 else 0
        longest = max(longest, count)
    return longest


def test_servo_train_holds_long_one_sided_runs_on_both_sides():
    from model_blocks import SERVO_OFFSETS, SERVO_RUN
    # a pull-in from below is a long run of late feedbacks (up pulses), one from above a
    # long run of early ones; the fit must see the pump reach its long-pulse charge on each
    assert SERVO_RUN >= 10
    assert longest_run(SERVO_OFFSETS, +1) >= SERVO_RUN
    assert longest_run(SERVO_OFFSETS, -1) >= SERVO_RUN
    assert SERVO_OFFSETS[0] == 0.0


def test_longest_run_counts_each_side_alone():
    assert longest_run([0, -1, -1, 1, 1, 1, 0, -1], +1) == 3
    assert longest_run([0, -1, -1, 1, 1, 1, 0, -1], -1) == 2
    assert longest_run([], +1) == 0
