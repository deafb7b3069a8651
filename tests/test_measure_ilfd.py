import json
import math
from pathlib import Path

import numpy as np
import pytest

import measure_ilfd as ilfd
from measure_vco import MeasureError


def edges(frequency, count, start=0.0):
    return start + np.arange(count) / frequency


def lopsided(phases, centre=-0.01, half=0.02, phase=0.75):
    return centre + half * np.sin(2 * math.pi * (np.asarray(phases) - phase))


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


def test_lock_fit_recovers_a_lopsided_range():
    phases = np.array([0.80, 0.84, 0.88])
    fit = ilfd.lock_fit(lopsided(phases), phases)
    assert fit["centre"] == pytest.approx(-0.01, abs=1e-9)
    assert fit["half"] == pytest.approx(0.02, abs=1e-9)
    assert fit["phase"] == pytest.approx(0.75, abs=1e-9)
    assert fit["residual"] < 1e-12


def test_lock_fit_needs_three_distinct_phases():
    with pytest.raises(MeasureError):
        ilfd.lock_fit([0.0, 0.001], [0.8, 0.82])
    with pytest.raises(MeasureError):
        ilfd.lock_fit([0.0, 0.001, 0.002], [0.8, 0.8, 0.8])
    with pytest.raises(MeasureError):
        ilfd.lock_fit([0.0, np.nan, 0.002], [0.8, 0.81, 0.82])


def test_margin_to_the_nearer_edge_in_both_orders():
    assert ilfd.margin(0.005, -0.01, 0.02) == pytest.approx(0.005)
    assert ilfd.margin(-0.025, -0.01, 0.02) == pytest.approx(0.005)
    assert ilfd.margin(0.004, -0.01, 0.02) == pytest.approx(0.006)
    assert ilfd.margin(0.02, -0.01, 0.02) == pytest.approx(-0.01)


def test_fitted_margin_and_its_uncertainty():
    phases = np.array([0.85, 0.82, 0.88])
    errors = lopsided(phases)
    expected = ilfd.margin(errors[0], -0.01, 0.02)
    assert ilfd.fitted_margin(errors, phases) == pytest.approx(expected, abs=1e-9)
    assert ilfd.margin_sigma(errors, phases, 0.0, 0.0) == 0
    small = ilfd.margin_sigma(errors, phases, 1e-6, 1e-5)
    large = ilfd.margin_sigma(errors, phases, 2e-6, 2e-5)
    assert 0 < small < 1e-3
    assert large == pytest.approx(2 * small, rel=0.05)


def test_shared_fit_recovers_each_group_centre():
    phases = np.array([0.80, 0.84, 0.88, 0.70, 0.75, 0.81])
    groups = np.array([0, 0, 0, 1, 1, 1])
    centres = np.array([-0.01, 0.004])
    errors = centres[groups] + 0.02 * np.sin(2 * math.pi * (phases - 0.75))
    fit = ilfd.lock_fit(errors, phases, groups, np.full(6, 1e-5))
    assert fit["centres"] == pytest.approx(centres, abs=1e-9)
    assert fit["half"] == pytest.approx(0.02, abs=1e-9)
    assert fit["freedom"] == 2
    upper = ilfd.group_margin(fit, 1, 0.014, scatter=False)
    lower = ilfd.group_margin(fit, 0, -0.025, scatter=False)
    assert upper[0] == pytest.approx(0.01, abs=1e-9)
    assert lower[0] == pytest.approx(0.005, abs=1e-9)
    assert 0 < upper[1] < 1e-3


def test_scatter_widens_the_margin_uncertainty():
    phases = np.array([0.80, 0.84, 0.88, 0.70, 0.75, 0.81])
    groups = np.array([0, 0, 0, 1, 1, 1])
    errors = np.array([-0.01, 0.004])[groups] + 0.02 * np.sin(2 * math.pi * (phases - 0.75))
    errors = errors + np.array([1, -1, 1, -1, 1, -1]) * 2e-4
    fit = ilfd.lock_fit(errors, phases, groups, np.full(6, 1e-5))
    measured = ilfd.group_margin(fit, 0, -0.02, scatter=False)[1]
    scattered = ilfd.group_margin(fit, 0, -0.02)[1]
    assert scattered > 5 * measured


def test_shared_fit_needs_every_group():
    with pytest.raises(MeasureError):
        ilfd.lock_fit([0.0, 0.001, 0.002, 0.003], [0.8, 0.81, 0.82, 0.83], [0, 0, 2, 2])
    with pytest.raises(MeasureError):
        ilfd.lock_fit([0.0, 0.001, 0.002], [0.8, 0.81, 0.82], [0, 1, 1])



def test_window_follows_the_median_settling():
    import ilfd as bench
    points = [{"tau": tau, "usable": True} for tau in (2e-9, 4e-9, 9e-9)]
    assert bench.next_hold(points) == pytest.approx(bench.SKIP + 2 * 4e-9)
    points.append({"tau": 1e-12, "usable": False})
    assert bench.next_hold(points) == pytest.approx(bench.SKIP + 2 * 4e-9)
    assert bench.next_hold([{"tau": 0.1e-9, "usable": True}]) == bench.SHORTEST
    assert bench.next_hold([{"tau": 50e-9, "usable": True}]) == bench.LONGEST
    assert bench.next_hold([{"tau": 2e-9, "usable": False}]) == bench.LONGEST


def synthetic_windows(code, centres, half=0.02, phase=0.75, shift=-0.0009, detuned=(-0.3, 0.3)):
    """Windows of one code on an exact lopsided characteristic, as points.json holds them."""
    rows = []
    for vtune, centre in centres.items():
        for index, offset in enumerate((0.0,) + tuple(detuned)):
            settled = phase + 0.05 + 0.04 * index * (1 if index == 1 else -1) + 0.1 * vtune
            error = centre + half * math.sin(2 * math.pi * (settled - phase))
            rows.append({"code": code, "vtune": vtune, "divider_vtune": round(vtune + offset * 0.1, 4),
                         "error": error, "error_sigma": 1e-5, "phase": settled % 1.0, "phase_sigma": 1e-4,
                         "tau": 2e-9, "usable": True, "three": True,
                         "true_error": error + shift if offset == 0.0 else None})
    return rows


def test_refit_recovers_known_margins_from_every_subset():
    import ilfd as bench
    rows = synthetic_windows(3, {0.35: -0.012, 0.6: -0.010, 0.85: -0.006})
    expected = {}
    for row in rows:
        if row["true_error"] is not None:
            centre = {0.35: -0.012, 0.6: -0.010, 0.85: -0.006}[row["vtune"]]
            expected[row["vtune"]] = ilfd.margin(row["true_error"], centre, 0.02)
    middle = {(0.6, -1.0), (0.6, 1.0)}
    for kept in (None, middle, middle | {(0.35, -1.0), (0.85, 1.0)}):
        found = bench.refit(rows, kept)
        assert len(found) == 3
        for row in found:
            assert row["margin"] == pytest.approx(expected[row["vtune"]], abs=1e-9)
            assert row["half"] == pytest.approx(0.02, abs=1e-9)
    assert [row["windows"] for row in bench.refit(rows, middle)] == [1, 3, 1]


def test_refit_takes_the_nearer_edge():
    import ilfd as bench
    for shift, side in ((0.0, 1), (-0.02, -1)):
        rows = synthetic_windows(0, {0.35: 0.002, 0.6: 0.002, 0.85: 0.002}, shift=shift)
        for row in bench.refit(rows):
            error = [r for r in rows if r["vtune"] == row["vtune"] and r["true_error"] is not None][0]["true_error"]
            high, low = row["centre"] + row["half"] - error, error - (row["centre"] - row["half"])
            assert row["margin"] == pytest.approx(high if side > 0 else low, abs=1e-9)
            assert (high < low) == (side > 0)


def test_refit_least_margin_in_both_orders(tmp_path, capsys):
    import ilfd as bench
    tight = synthetic_windows(4, {0.35: -0.010, 0.6: -0.010, 0.85: -0.010}, shift=0.006)
    loose = synthetic_windows(5, {0.35: -0.010, 0.6: -0.010, 0.85: -0.010}, shift=0.002)
    for first, second, code in ((tight, loose, 4), (loose, tight, 4)):
        path = tmp_path / "points.json"
        path.write_text(json.dumps(first + second))
        assert bench.refit_main([str(path)]) == 0
        last = capsys.readouterr().out.strip().splitlines()[-1]
        assert f"at code {code} and" in last
    swapped = synthetic_windows(4, {0.35: -0.010, 0.6: -0.010, 0.85: -0.010}, shift=0.002) + \
        synthetic_windows(5, {0.35: -0.010, 0.6: -0.010, 0.85: -0.010}, shift=0.006)
    path.write_text(json.dumps(swapped))
    assert bench.refit_main([str(path)]) == 0
    assert "at code 5 and" in capsys.readouterr().out.strip().splitlines()[-1]


def test_refit_agrees_with_the_bench_fit(tmp_path):
    import ilfd as bench
    rng = np.random.default_rng(7)
    free, points = {}, []
    for vtune in bench.VOLTAGES:
        for offset in (-0.1, 0.0, 0.1):
            level = round(vtune + offset, 4)
            free[level] = (2.0e9 * (1 + 0.03 * (level - 0.6)), 1e4)
            phase = 0.8 + 0.3 * offset + 0.01 * rng.standard_normal()
            points.append({"vtune": vtune, "divider_vtune": level, "three": True, "phase": phase,
                           "phase_sigma": 1e-3, "tau": 2e-9, "span": 0.05, "drift": 0.0,
                           "f_vco": 6.0e9 * (1 + 0.03 * (vtune - 0.6)) * (1 - 0.4 * offset * 0.03),
                           "f_vco_sigma": 1e5})
    results = bench.fit_code(points, free, 3e-12)
    for result in results:
        result["code"] = 7
    bench.write_points(tmp_path / "points.json", results)
    refitted = bench.refit(bench.read_points(tmp_path / "points.json"))
    for result, row in zip(results, refitted):
        assert row["vtune"] == result["vtune"]
        for key in ("margin", "sigma", "scatter", "centre", "half"):
            assert row[key] == pytest.approx(result[key], rel=1e-12, abs=1e-15)


def test_refit_without_enough_windows_fails(tmp_path, capsys):
    import ilfd as bench
    rows = synthetic_windows(2, {0.35: -0.012, 0.6: -0.010, 0.85: -0.006})
    assert all(row["fit"] is None for row in bench.refit(rows, set()))
    path = tmp_path / "points.json"
    path.write_text(json.dumps(rows))
    assert bench.refit_main([str(path), "0.35:-"]) == 1
    assert "no fit" in capsys.readouterr().out


def test_refit_of_missing_or_garbled_points_fails(tmp_path):
    import ilfd as bench
    cases = Path(__file__).parent / "cases"
    assert bench.refit_main([]) == 1
    assert bench.refit_main([str(tmp_path / "absent.json")]) == 1
    assert bench.refit_main([str(cases / "ilfd_points_garbled.json")]) == 1
    rows = synthetic_windows(2, {0.35: -0.012, 0.6: -0.010, 0.85: -0.006})
    path = tmp_path / "points.json"
    for spoil in ("drop", "nan", "nominal", "word"):
        broken = [dict(row) for row in rows]
        if spoil == "drop":
            del broken[4]["phase"]
        elif spoil == "nan":
            broken[4]["error"] = float("nan")
        elif spoil == "nominal":
            broken[3]["true_error"] = None
        path.write_text(json.dumps(broken))
        arguments = [str(path)] + (["0.6:x"] if spoil == "word" else [])
        assert bench.refit_main(arguments) == 1, spoil
    path.write_text(json.dumps(rows))
    assert bench.refit_main([str(path), "0.7:-"]) == 1
    with pytest.raises(MeasureError):
        bench.read_points(cases / "ilfd_points_garbled.json")


def trial_record(phase, frequency=5.7e9, stop=60e-9, stops_at=None):
    """VCO edges and buffer edges whose injection phase follows phase(t), in VCO cycles."""
    vco = edges(frequency, int(stop * frequency) + 1)
    output, cycle = [], 0
    while True:
        time = (3 * cycle + phase(3 * cycle / frequency)) / frequency
        if time > vco[-1] or (stops_at is not None and time > stops_at):
            break
        if time > vco[0]:
            output.append(time)
        cycle += 1
    return vco, np.array(output)


def settling(final, start, tau=5e-9):
    return lambda t: final + (start - final) * math.exp(-t / tau)


def test_trial_passes_a_settled_lock():
    import ilfd as bench
    for final in (0.3, 0.75, 2.4):
        assert bench.trial_held(*trial_record(settling(final, final - 0.2)), bench.TRIAL)


def test_trial_reads_a_phase_across_a_whole_cycle():
    import ilfd as bench
    assert bench.trial_held(*trial_record(settling(1.003, 0.95)), bench.TRIAL)
    assert bench.trial_held(*trial_record(lambda t: 0.9995 + 0.002 * math.sin(t / 0.3e-9)), bench.TRIAL)
    assert not bench.trial_held(*trial_record(lambda t: 0.99 + 0.03 * t / bench.CHECK_WATCH), bench.TRIAL)


def test_trial_fails_a_slip_and_a_beat():
    import ilfd as bench
    slip = lambda t: 0.4 + (1.0 if t > 50e-9 else 0.0)
    assert not bench.trial_held(*trial_record(slip), bench.TRIAL)
    assert bench.trial_held(*trial_record(lambda t: 0.4 + (1.0 if t > 25e-9 else 0.0)), bench.TRIAL)
    beat = lambda t: 0.4 - t / 40e-9
    assert not bench.trial_held(*trial_record(beat), bench.TRIAL)


def test_trial_fails_a_slow_drift():
    import ilfd as bench
    watch = bench.CHECK_WATCH
    assert not bench.trial_held(*trial_record(lambda t: 0.3 + 3 * bench.CHECK_DRIFT * t / watch), bench.TRIAL)
    assert not bench.trial_held(*trial_record(lambda t: 0.3 - 3 * bench.CHECK_DRIFT * t / watch), bench.TRIAL)
    assert bench.trial_held(*trial_record(lambda t: 0.3 + bench.CHECK_DRIFT * t / watch), bench.TRIAL)


def test_trial_fails_a_stopped_divider():
    import ilfd as bench
    vco, output = trial_record(settling(0.3, 0.1), stops_at=50e-9)
    assert not bench.trial_held(vco, output, bench.TRIAL)
    assert not bench.trial_held(vco, output[output < 20e-9], bench.TRIAL)
    assert not bench.trial_held(vco, np.array([]), bench.TRIAL)
    assert not bench.trial_held(vco, np.delete(output, -20), bench.TRIAL)


def test_trial_of_a_missing_or_garbled_record_fails():
    import ilfd as bench
    vco, output = trial_record(settling(0.3, 0.1))
    spoiled = output.copy()
    spoiled[-5] = math.nan
    reversed_vco = vco[::-1]
    for record in ((np.array([]), output), (vco[vco < 40e-9], output), (vco, spoiled),
                   (reversed_vco, output), (vco, output[::-1]), (vco.reshape(-1, 1), output)):
        with pytest.raises(MeasureError):
            bench.trial_held(*record, bench.TRIAL)


def test_low_path_lowers_the_divider_then_raises_the_vco():
    import ilfd as bench
    assert bench.low_setting(0.0, 1.14) == (0.6, 0.6)
    assert bench.low_setting(0.25, 1.14) == (0.6, 0.3)
    assert bench.low_setting(0.5, 1.14) == (0.6, 0.0)
    assert bench.low_setting(0.75, 1.14) == (0.87, 0.0)
    assert bench.low_setting(1.0, 1.2) == (1.2, 0.0)


def test_bisection_brackets_a_known_edge():
    import ilfd as bench
    trial = lambda setting: (setting < 0.3, -setting, 1.0)
    assert bench.edge_by_drive(trial, 0.0, 1.0, 4) == (-0.25, -0.3125, 6.0)
    assert bench.edge_by_drive(lambda setting: (setting > 0.3, setting, 1.0), 1.0, 0.0, 4) == (0.3125, 0.25, 6.0)
    assert bench.edge_by_drive(lambda setting: (False, -setting, 1.0), 0.0, 1.0) == (None, None, 1.0)
    assert bench.edge_by_drive(lambda setting: (True, -setting, 1.0), 0.0, 1.0) == (-1.0, None, 2.0)
