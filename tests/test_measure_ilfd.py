import math

import numpy as np
import pytest

import measure_ilfd as ilfd
from measure_vco import MeasureError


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
    with pytest.raises(MeasureError):
        ilfd.rising_crossings(time, np.full(11, np.nan))
    with pytest.raises(MeasureError):
        ilfd.rising_crossings(time[::-1], np.zeros(11))
    with pytest.raises(MeasureError):
        ilfd.rising_crossings(time, np.zeros(10))


def test_three_cycles_a_divider_cycle():
    vco = edges(6e9, 300)
    divider = edges(2e9, 90, start=0.3e-9)
    assert set(ilfd.cycles_per_period(vco, divider)) == {3}
    assert ilfd.slips(vco, divider) == 0
    assert set(ilfd.cycles_per_period(vco, edges(3e9, 120, start=0.3e-9))) == {2}


def test_injection_phase_and_its_sign():
    vco = edges(6e9, 300)
    early = ilfd.injection_phase(vco, edges(2e9, 90, start=0.3e-9 / 6))
    late = ilfd.injection_phase(vco, edges(2e9, 90, start=0.4e-9 / 6))
    assert np.allclose(early, 0.3, atol=1e-9)
    assert np.allclose(late - early, 0.1, atol=1e-9)


def test_a_beat_moves_the_injection_phase_by_whole_cycles():
    vco = edges(6e9, 3000)
    beating = edges(2e9 * 0.999, 900, start=0.1e-9)
    phase = ilfd.injection_phase(vco, beating)
    assert phase[-1] - phase[0] == pytest.approx(3 * 899 * (1 / 0.999 - 1), rel=1e-6)
    assert set(ilfd.cycles_per_period(vco, beating)) == {3}
    assert ilfd.slips(vco, beating) == 3
    assert ilfd.slips(vco, edges(2e9, 900, start=0.1e-9)) == 0


def test_divider_edges_outside_the_vco_edges_fail():
    with pytest.raises(MeasureError):
        ilfd.cycles_per_period(edges(6e9, 30), edges(2e9, 20))


def test_frequency_and_swing():
    assert ilfd.frequency(edges(2e9, 11)) == pytest.approx(2e9)
    with pytest.raises(MeasureError):
        ilfd.frequency(edges(2e9, 2))
    assert ilfd.peak_swing(0.3 * np.sin(np.linspace(0, 20, 2001))) == pytest.approx(0.3, rel=1e-3)
    with pytest.raises(MeasureError):
        ilfd.peak_swing([])


def test_settled_value_of_a_known_exponential():
    time = np.arange(12) * 0.5e-9
    values = 0.2 + 0.05 * np.exp(-time / 2e-9)
    final, tau, sigma = ilfd.settled_value(time, values)
    assert final == pytest.approx(0.2, abs=2e-4)
    assert tau == pytest.approx(2e-9, rel=0.05)
    assert sigma < 3e-4
    rising = 0.2 - 0.05 * np.exp(-time / 2e-9)
    assert ilfd.settled_value(time, rising)[0] == pytest.approx(0.2, abs=2e-4)


def test_a_drift_does_not_settle():
    time = np.arange(12) * 0.5e-9
    _, tau, _ = ilfd.settled_value(time, 0.01 * time / 1e-9)
    assert tau > time[-1] - time[0]


def test_settled_value_needs_points_and_clean_data():
    with pytest.raises(MeasureError):
        ilfd.settled_value(np.arange(4.0), np.arange(4.0))
    values = np.ones(8)
    values[3] = np.nan
    with pytest.raises(MeasureError):
        ilfd.settled_value(np.arange(8.0), values)


def record(phase, frequency=5.7e9, stop=60e-9):
    """VCO edges and divider edges whose injection phase follows phase(t), in VCO cycles."""
    vco = edges(frequency, int(stop * frequency) + 1)
    divider, cycle = [], 0
    while True:
        time = (3 * cycle + phase(3 * cycle / frequency)) / frequency
        if time > vco[-1]:
            break
        if time > vco[0]:
            divider.append(time)
        cycle += 1
    return vco, np.array(divider)


def held(phase, stop=60e-9, **record_options):
    vco, divider = record(phase, stop=stop, **record_options)
    return ilfd.hold(vco, divider, stop - 0.1e-9, ilfd.HOLD_CYCLES, ilfd.HOLD_DRIFT)


def window(frequency=5.7e9):
    """Time over which the rule's cycles run."""
    return 3 * ilfd.HOLD_CYCLES / frequency


def test_a_settled_record_holds_at_its_phase():
    for final in (0.3, 0.75, 2.4):
        decision, phase, movement = held(lambda t: final + 0.2 * math.exp(-t / 3e-9))
        assert decision
        assert phase % 1.0 == pytest.approx(final % 1.0, abs=1e-3)
        assert movement < 0.1 * ilfd.HOLD_DRIFT


def test_a_phase_across_a_whole_cycle_still_holds():
    assert held(lambda t: 0.9998 + 0.0005 * math.sin(t / 0.3e-9))[0]


def test_a_slip_late_in_the_window_does_not_hold():
    late = 60e-9 - 0.3 * window()
    assert not held(lambda t: 0.4 + (1.0 if t > late else 0.0))[0]
    assert not held(lambda t: 0.4 + min(1.0, max(0.0, (t - late) / 1e-9)))[0]
    # the same slip before the window is over by then
    assert held(lambda t: 0.4 + (1.0 if t > 60e-9 - 3 * window() else 0.0))[0]


def test_a_drift_just_past_the_bound_does_not_hold_either_way():
    rate = ilfd.HOLD_DRIFT / window()
    for sign in (1, -1):
        assert not held(lambda t: 0.3 + sign * 1.2 * rate * t)[0]
        assert held(lambda t: 0.3 + sign * 0.8 * rate * t)[0]
        assert not held(lambda t: 0.3 + sign * 2 * 0.8 * rate * t)[0]


def test_a_beat_does_not_hold_and_its_movement_is_its_rate():
    decision, _, movement = held(lambda t: 0.4 - t / 40e-9)
    assert not decision
    assert movement == pytest.approx(window() / 40e-9, rel=0.1)


def test_a_divider_at_another_ratio_or_stopped_does_not_hold():
    vco = edges(6e9, 400)
    assert not ilfd.hold(vco, edges(1.5e9, 100, start=0.1e-9), 60e-9, ilfd.HOLD_CYCLES, ilfd.HOLD_DRIFT)[0]
    vco, divider = record(lambda t: 0.3)
    stopped = divider[divider < 50e-9]
    assert not ilfd.hold(vco, stopped, 59.9e-9, ilfd.HOLD_CYCLES, ilfd.HOLD_DRIFT)[0]
    assert not ilfd.hold(vco, np.array([]), 59.9e-9, ilfd.HOLD_CYCLES, ilfd.HOLD_DRIFT)[0]


def test_a_garbled_or_short_record_fails():
    vco, divider = record(lambda t: 0.3)
    spoiled = divider.copy()
    spoiled[-5] = math.nan
    for fast, slow, stop in ((vco, spoiled, 59.9e-9), (vco[::-1], divider, 59.9e-9), (vco, divider[::-1], 59.9e-9),
                             (vco.reshape(-1, 1), divider, 59.9e-9), (vco[:20], divider[:5], 59.9e-9),
                             (vco[vco > 55e-9], divider, 59.9e-9), (vco[vco < 40e-9], divider, 59.9e-9)):
        with pytest.raises(MeasureError):
            ilfd.hold(fast, slow, stop, ilfd.HOLD_CYCLES, ilfd.HOLD_DRIFT)


def test_unwrapped_phases_keep_their_order_across_a_cycle():
    unwrapped = ilfd.unwrap_phases([0.98, 0.02, 0.05, 0.95])
    assert np.allclose(np.diff(unwrapped), [0.04, 0.03, -0.10])
    with pytest.raises(MeasureError):
        ilfd.unwrap_phases([])
    with pytest.raises(MeasureError):
        ilfd.unwrap_phases([0.1, math.nan])


def test_probe_sides_take_the_late_phases_to_the_low_edge():
    phases = [0.40, 0.10, 0.38, 0.25, 0.12, 0.30]
    sides, _ = ilfd.probe_sides(phases, 0.03)
    assert sides.tolist() == [1, -1, 1, 0, -1, 0]
    sides, _ = ilfd.probe_sides(phases[::-1], 0.03)
    assert sides.tolist() == [0, -1, 0, 1, -1, 1]
    assert ilfd.nearer_side(0.33, phases) == 1
    assert ilfd.nearer_side(0.17, phases) == -1
    # across the wrap the late side is still the low edge
    assert ilfd.probe_sides([0.97, 0.07, 0.02], 0.03)[0].tolist() == [-1, 1, 0]


def test_probe_capacitance_is_twice_the_tank_share():
    tank = 1 / ((2 * math.pi * 2e9) ** 2 * 6.75e-9)
    assert ilfd.probe_capacitance(2e9, 6.75e-9, 0.005) == pytest.approx(2 * 0.005 * tank, rel=1e-12)
    assert ilfd.probe_capacitance(2e9, 6.75e-9, 0.005) == pytest.approx(9.38e-15, rel=2e-3)
    assert ilfd.probe_capacitance(6e9, 0.75e-9, 0.01) == pytest.approx(2 * ilfd.probe_capacitance(6e9, 0.75e-9, 0.005))
    for arguments in ((0, 1e-9, 0.005), (2e9, -1e-9, 0.005), (2e9, 1e-9, 0.0), (2e9, 1e-9, 0.5)):
        with pytest.raises(MeasureError):
            ilfd.probe_capacitance(*arguments)


def test_least_held_in_both_orders():
    first = {(0, 0.85): [(0.005, False), (0.0035, True)], (8, 0.6): [(0.005, True)]}
    second = dict(reversed(list(first.items())))
    for probes in (first, second):
        assert ilfd.least_held(probes) == ((0, 0.85), 0.0035, 0.005)
    assert ilfd.least_held({(1, 0.35): [(0.005, False), (0.001, False)]}) == ((1, 0.35), 0.0, 0.001)
    assert ilfd.least_held({(1, 0.35): [(0.005, True), (0.0075, True)]}) == ((1, 0.35), 0.0075, None)
    with pytest.raises(MeasureError):
        ilfd.least_held({})
    with pytest.raises(MeasureError):
        ilfd.least_held({(1, 0.35): []})


def test_stepped_search_goes_down_for_slips_and_up_when_all_held():
    down, up = (0.005, 0.0035, 0.002), (0.005, 0.0075)
    trials = {"a": [(0.005, False)], "b": [(0.005, True)]}
    assert ilfd.next_detunings(trials, down, up) == {"a": 0.0035}
    trials["a"].append((0.0035, True))
    assert ilfd.next_detunings(trials, down, up) == {}
    trials = {"a": [(0.005, True)], "b": [(0.005, True)]}
    assert ilfd.next_detunings(trials, down, up) == {"a": 0.0075, "b": 0.0075}
    trials = {"a": [(0.005, True), (0.0075, True)], "b": [(0.005, True), (0.0075, False)]}
    assert ilfd.next_detunings(trials, down, up) == {}
    trials = {"a": [(0.005, False), (0.0035, False), (0.002, False)]}
    assert ilfd.next_detunings(trials, down, up) == {}


def test_nearer_side_of_an_end_either_way():
    phases = [0.10, 0.20, 0.30]
    assert ilfd.nearer_side(0.28, phases) == 1
    assert ilfd.nearer_side(0.12, phases) == -1
    assert ilfd.nearer_side(0.28, phases[::-1]) == 1
    assert ilfd.nearer_side(0.12, phases[::-1]) == -1
    # across the wrap of a whole cycle
    assert ilfd.nearer_side(0.97, [0.90, 0.95, 0.05]) == -1
    assert ilfd.nearer_side(0.04, [0.90, 0.95, 0.05]) == 1


def test_a_retest_after_a_jump_of_codes_gets_a_start(monkeypatch, tmp_path):
    import ilfd as bench

    monkeypatch.setenv("ILFD_CODES", "0 8 15")
    runs = []

    def deck(env, name, segments, probes, step):
        runs.append((name, segments))
        return {}, 1.0

    def judge(record, begin, end):
        name, segments = runs[-1]
        point = [s[1:3] for s, e in zip(segments, bench.segment_ends(segments)) if e == end][0]
        return {"held": name == "retest" or point[0] == 0}

    monkeypatch.setattr(bench, "locked_deck", deck)
    monkeypatch.setattr(bench, "judge", judge)
    monkeypatch.setattr(bench, "write_trace", lambda path, record: None)
    results, cpu = bench.hold_test({"SIGNOFF_DIR": str(tmp_path)}, 1e-13, 5.3e9)
    assert cpu == 2.0 and all(r["held"] for r in results.values())
    window = bench.rule_window(5.3e9)
    retest = runs[1][1]
    assert [s[1] for s in retest] == [8, 8, 8, 15, 15, 15]
    lengths = [round((s[0] - window) * 1e9, 3) for s in retest]
    assert lengths == [40.0, 10.0, 10.0, 40.0, 10.0, 10.0]


def test_a_probe_goes_on_the_divider_toward_the_low_edge_and_on_the_vco_toward_the_high():
    import ilfd as bench

    tanks = {"vco": {(0, 0.6): {"f": 6e9}}, "divider": {(0, 0.6): {"f": 2e9}},
             "vco_coil": 0.75e-9, "divider_coil": 6.75e-9}
    tank = 1 / ((2 * math.pi * 6e9) ** 2 * 0.75e-9)
    step = 1 / (50 * 6.5e9)
    shift = bench.warp(6e9, 2e9, step)
    low = bench.detuning_capacitor(tanks, (0, 0.6), 1, 0.005, step)
    high = bench.detuning_capacitor(tanks, (0, 0.6), -1, 0.005, step)
    assert low[0] == "ilfd" and high[0] == "vco"
    assert low[1] == pytest.approx(2 * tank * (0.005 + shift), rel=1e-9)
    assert high[1] == pytest.approx(2 * tank * (0.005 - shift), rel=1e-9)
    assert 0.5e-3 < shift < 2e-3


def test_a_probe_round_sizes_its_capacitors_and_pairs_each_nominal_with_its_probe(monkeypatch):
    import ilfd as bench

    tanks = {"vco": {(0, 0.6): {"f": 6e9}, (15, 0.85): {"f": 5.5e9}},
             "divider": {(0, 0.6): {"f": 2e9}, (15, 0.85): {"f": 1.84e9}},
             "vco_coil": 0.75e-9, "divider_coil": 6.75e-9}
    seen = {}

    def deck(env, name, segments, probes, step):
        seen.update(name=name, segments=segments, probes=probes)
        return {}, 3.0

    def judge(record, begin, end):
        return {"held": True, "at": round(end * 1e9, 3)}

    monkeypatch.setattr(bench, "locked_deck", deck)
    monkeypatch.setattr(bench, "judge", judge)
    trials = [((0, 0.6), 1, 0.005), ((15, 0.85), -1, 0.004)]
    found, cpu = bench.probe_round({}, 2, trials, tanks, 1 / (50 * 6.5e9), 5.5e9)
    assert seen["name"] == "probe2" and cpu == 3.0
    assert [p[0] for p in seen["probes"]] == ["ilfd", "vco"]
    assert [s[3] for s in seen["segments"]] == [None, 0, None, 1]
    ends = bench.segment_ends(seen["segments"])
    assert [(n["at"], p["at"]) for n, p in found] == [(round(ends[0] * 1e9, 3), round(ends[1] * 1e9, 3)),
                                                      (round(ends[2] * 1e9, 3), round(ends[3] * 1e9, 3))]


def test_only_a_stop_within_the_first_picosecond_runs_again():
    import ilfd as bench
    start = "doAnalyses: TRAN:  Timestep too small; time = 1.8592e-14, timestep = 1.16197e-23: trouble"
    late = "doAnalyses: TRAN:  Timestep too small; time = 4.2e-09, timestep = 1.1e-21: trouble"
    assert bench.failed_at_start(start)
    assert not bench.failed_at_start(late)
    assert not bench.failed_at_start("Error: incomplete or empty netlist")


def test_the_second_start_changes_the_first_step_alone():
    import ilfd as bench
    deck = "title\nr1 a 0 1\n.tran 5.0000e-13 1.0000e-08 0 2.5000e-12\n.end\n"
    again = bench.first_step_again(deck)
    assert again.splitlines()[2] == f".tran {2.5e-12 / 7:.4e} 1.0000e-08 0 2.5000e-12"
    assert again.splitlines()[:2] == deck.splitlines()[:2]
    with pytest.raises(MeasureError):
        bench.first_step_again("title\n.end\n")
    with pytest.raises(MeasureError):
        bench.first_step_again("title\n.tran 1e-12 1e-9\n.end\n")


def test_a_deck_that_stops_at_its_start_runs_again_once(monkeypatch, tmp_path):
    import ilfd as bench
    import ngspice
    decks = []

    def fake_run(folder, name, text):
        decks.append(text)
        log = "Timestep too small; time = 2e-14, timestep = 1e-23" if len(decks) < 3 else "ok"
        (folder / f"{name}.log").write_text(log)
        if len(decks) in (1, 2):
            raise ngspice.BenchError("ngspice failed")
        return log, 1.0

    monkeypatch.setattr(ngspice, "run", fake_run)
    deck = "t\n.tran 5.0000e-13 1.0000e-08 0 2.5000e-12\n.end\n"
    # the second start also stops, and that is a failure, not a third start
    with pytest.raises(ngspice.BenchError):
        bench.simulate({"SIGNOFF_DIR": str(tmp_path)}, "survey", deck, [])
    assert len(decks) == 2 and decks[1] != decks[0]


def test_a_nominal_point_not_held_again_is_captured_in_the_next_round(monkeypatch):
    import ilfd as bench

    points = [(0, 0.35), (0, 0.85), (1, 0.85)]
    tanks = {"vco": {p: {"f": 6e9} for p in points}, "divider": {p: {"f": 2e9} for p in points},
             "vco_coil": 0.75e-9, "divider_coil": 6.75e-9}
    seen = []

    def deck(env, name, segments, probes, step):
        seen.append(segments)
        return {}, 1.0

    monkeypatch.setattr(bench, "locked_deck", deck)
    monkeypatch.setattr(bench, "judge", lambda record, begin, end: {"held": True})
    trials = [((0, 0.35), 1, 0.005), ((0, 0.85), 1, 0.005), ((1, 0.85), 1, 0.005)]
    window = bench.rule_window(5.5e9)
    step = 1 / (50 * 6.5e9)
    bench.probe_round({}, 0, trials, tanks, step, 5.5e9)
    bench.probe_round({}, 1, trials, tanks, step, 5.5e9, {(1, 0.85, 1)})
    entries = [[round((s[0] - window) * 1e9, 3) for s in segments[::2]] for segments in seen]
    assert entries[0] == [40.0, 10.0, 10.0]
    assert entries[1] == [40.0, 10.0, 40.0]


def test_each_point_climbs_until_it_slips_and_descends_until_it_holds():
    down, up = (0.0075, 0.005, 0.0025), (0.015, 0.02)
    trials = {
        "held": [(0.01, True)],
        "slipped": [(0.01, False)],
        "done": [(0.01, True), (0.015, False)],
        "lower": [(0.01, False), (0.0075, False)],
        "top": [(0.01, True), (0.015, True), (0.02, True)],
        "bottom": [(0.01, False), (0.0075, False), (0.005, False), (0.0025, False)],
    }
    assert ilfd.ladder_steps(trials, down, up) == {"held": 0.015, "slipped": 0.0075, "lower": 0.005}
    with pytest.raises(MeasureError):
        ilfd.ladder_steps({"empty": []}, down, up)


def test_phase_return_across_a_cycle_and_either_way():
    assert ilfd.phase_return(0.10, 0.13) == pytest.approx(0.03)
    assert ilfd.phase_return(0.13, 0.10) == pytest.approx(0.03)
    assert ilfd.phase_return(0.99, 0.01) == pytest.approx(0.02)
    assert ilfd.phase_return(0.2, 0.7) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        ilfd.phase_return(math.nan, 0.1)


def test_a_supply_step_goes_down_and_comes_back():
    import ilfd as bench

    words = [float(w) for w in bench.step_supply(1.14, -0.05, 100e-9).split()]
    times, levels = words[0::2], words[1::2]
    assert levels == pytest.approx([1.14, 1.14, 1.09, 1.09, 1.14])
    assert times[2] - times[1] == pytest.approx(bench.STEP_EDGE)
    assert times[3] - times[2] == pytest.approx(bench.STEP_HOLD)
    assert times[1] == pytest.approx(100e-9)
    upward = [float(w) for w in bench.step_supply(1.14, 0.05, 100e-9).split()][1::2]
    assert upward[2] == pytest.approx(1.19)


def test_time_mean_weights_uneven_steps():
    time = np.array([0.0, 1.0, 3.0])
    assert ilfd.time_mean(time, np.array([0.0, 2.0, 2.0])) == pytest.approx(5.0 / 3.0)
    assert ilfd.time_mean(time, np.array([2.0, 2.0, 0.0])) == pytest.approx(4.0 / 3.0)
    with pytest.raises(MeasureError):
        ilfd.time_mean(time[::-1], np.zeros(3))
    with pytest.raises(MeasureError):
        ilfd.time_mean(time, np.array([0.0, math.nan, 1.0]))
