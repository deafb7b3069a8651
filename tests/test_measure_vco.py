import math

import numpy as np
import pytest

import measure_vco as vco
from measure_vco import MeasureError


def tuning_table(step=0.011, gain=0.016, codes=4, base=6.2e9):
    """Bands falling by step per code, each rising by gain over 0.35 to 0.85 V."""
    table = {}
    for code in range(codes):
        for vtune in (0.35, 0.6, 0.85):
            table[(code, vtune)] = base * (1 - step * code) * (1 + gain * (vtune - 0.6) / 0.5)
    return table


def test_crossings_and_frequency_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * math.pi * 6e9 * time)
    edges = vco.rising_crossings(time, value)
    assert edges[0] == pytest.approx(1 / 6e9, abs=1e-14)
    assert edges[1] - edges[0] == pytest.approx(1 / 6e9, abs=1e-14)
    assert vco.frequency(time, value, 1e-9) == pytest.approx(6e9, rel=1e-5)


def test_falling_crossings_are_not_counted():
    time = np.linspace(0, 10e-9, 20001)
    value = -np.sin(2 * math.pi * 6e9 * time)
    assert vco.rising_crossings(time, value)[0] == pytest.approx(0.5 / 6e9, abs=1e-14)


def test_frequency_needs_cycles():
    time = np.linspace(0, 2e-9, 4001)
    with pytest.raises(MeasureError):
        vco.frequency(time, np.sin(2 * math.pi * 6e9 * time), 0)


def test_garbled_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    value = np.zeros(11)
    value[3] = np.nan
    with pytest.raises(MeasureError):
        vco.rising_crossings(time, value)
    with pytest.raises(MeasureError):
        vco.rising_crossings(time[::-1], np.zeros(11))


def test_peak_swing():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.4 * np.sin(2 * math.pi * 6e9 * time) * (time > 2e-9)
    assert vco.peak_swing(time, value, 3e-9) == pytest.approx(0.4, rel=1e-3)


def test_window_range_ignores_points_outside():
    table = tuning_table()
    table[(0, 1.0)] = 9e9
    low, high = vco.window_range(table, 0.35, 0.85)
    assert high == pytest.approx(6.2e9 * 1.008)
    assert low == pytest.approx(6.2e9 * (1 - 0.033) * (1 - 0.008))


def test_overlap_of_known_bands():
    table = tuning_table(step=0.011, gain=0.016)
    overlap = vco.least_overlap(table, 0.35, 0.85, 0.6)
    base = 6.2e9
    last = base * (1 - 0.011 * 3) * 1.008 - base * (1 - 0.011 * 2) * 0.992
    assert overlap == pytest.approx(100 * last / (base * 0.011), rel=1e-9)


def test_worst_overlap_in_either_order():
    table = tuning_table(codes=3)
    gap = dict(table)
    for vtune in (0.35, 0.6, 0.85):
        gap[(2, vtune)] = table[(2, vtune)] * (1 - 0.04)
    first = vco.least_overlap(gap, 0.35, 0.85, 0.6)
    mirrored = {(2 - code, vtune): f for (code, vtune), f in gap.items()}
    assert first < 0
    assert vco.least_overlap(mirrored, 0.35, 0.85, 0.6) == pytest.approx(first)


def test_nearest_code_and_gains():
    table = tuning_table()
    assert vco.nearest_code(table, 6.2e9 * (1 - 0.022), 0.6) == 2
    gains = vco.local_gains(table, 0)
    assert gains[0][1] == pytest.approx(6.2e9 * 0.016 / 0.5)
    with pytest.raises(MeasureError):
        vco.local_gains(table, 9)


def test_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1 2\n")
    assert list(vco.read_columns(good, ["v(a)"])["v(a)"]) == [1, 2]
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1\n")
    with pytest.raises(MeasureError):
        vco.read_columns(bad, ["v(a)"])
    with pytest.raises(MeasureError):
        vco.read_columns(tmp_path / "none.txt", ["v(a)"])


def test_edges_frequency_uses_the_window_only():
    edges = np.concatenate([np.arange(10) / 5e9, 2e-9 + np.arange(20) / 6e9])
    assert vco.edges_frequency(edges, 2e-9, 4e-9) == pytest.approx(6e9)
    with pytest.raises(MeasureError):
        vco.edges_frequency(edges, 0, 0.5e-9)


def test_polarity_known_answer_and_both_wrong_signs():
    table = tuning_table()
    vco.check_polarity(table)
    swapped_codes = {(3 - code, vtune): f for (code, vtune), f in table.items()}
    with pytest.raises(MeasureError, match="band code"):
        vco.check_polarity(swapped_codes)
    swapped_vtune = {(code, 1.2 - vtune): f for (code, vtune), f in table.items()}
    with pytest.raises(MeasureError, match="vtune"):
        vco.check_polarity(swapped_vtune)


def test_trapezoidal_correction_of_an_ideal_tank():
    # tests/cases/trap_lc.sp: 1 nH with 0.7036 pF runs at 5.992222 GHz in
    # ngspice at a 3.33 ps step, against 6.000082 GHz in closed form
    true = 1 / (2 * math.pi * math.sqrt(1e-9 * 0.7036e-12))
    assert vco.trap_true_frequency(5.992222e9, 3.33e-12) == pytest.approx(true, rel=2e-6)
    assert vco.trap_simulated_frequency(true, 3.33e-12) == pytest.approx(5.992222e9, rel=2e-6)
    with pytest.raises(MeasureError):
        vco.trap_true_frequency(6e9, 1e-10)


def test_vtune_for_a_known_curve():
    table = tuning_table(codes=2)
    f = table[(1, 0.35)] + 0.25 * (table[(1, 0.6)] - table[(1, 0.35)])
    assert vco.vtune_for(table, 1, f) == pytest.approx(0.4125)
    assert vco.vtune_for(table, 1, 1e9) is None
    with pytest.raises(MeasureError):
        vco.vtune_for(table, 7, f)
