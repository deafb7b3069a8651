import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import vco  # noqa: E402
from measure_vco import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = [0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95]


def table(top_hz, step_hz=60e6, shift_hz=0.0, gain=200e6):
    """Four codes falling by step_hz, each rising by gain a volt about 0.6 V."""
    return {(code, v): top_hz - step_hz * code + gain * (v - 0.6) + shift_hz for code in range(4) for v in LEVELS}


def write(path, rows):
    lines = ["code,vtune,f_ghz"] + [f"{code},{v:.3f},{f / 1e9:.6f}" for (code, v), f in sorted(rows.items())]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_kept_code_is_the_nearest_at_the_preset():
    # offsets +1.17, +0.17 and -0.83%: code 2 alone, since its sum with either neighbour passes 1/192
    assert vco.kept_codes(table(6.13e9), 0.6) == [2]
    # at 0.8 V every code runs 40 MHz faster, so code 3 comes nearest
    assert vco.kept_codes(table(6.13e9), 0.8) == [3]


def test_neighbour_inside_the_resolution_is_kept_too():
    # offsets +0.67 and -0.33%: their sum 0.33% lies inside 0.52%, so either code can be kept
    assert vco.kept_codes(table(6.10e9), 0.6) == [1, 2]
    assert vco.kept_codes(table(6.10e9), 0.6, resolution=0.003) == [2]


def test_held_vtunes_known_answer_in_both_orders():
    cold, hot = table(6.13e9), table(6.13e9, shift_hz=-20e6)
    assert vco.held_vtunes(cold, hot, 0.6) == [(2, pytest.approx(0.55), pytest.approx(0.65))]
    assert vco.held_vtunes(hot, cold, 0.6) == [(2, pytest.approx(0.65), pytest.approx(0.55))]


def test_every_code_inside_the_window_without_a_preset():
    cold, hot = table(6.135e9), table(6.135e9, shift_hz=-20e6)
    held = vco.held_vtunes(cold, hot)
    assert [code for code, _, _ in held] == [2, 3]
    assert held[1] == (3, pytest.approx(0.825), pytest.approx(0.925))


def test_drift_prints_the_range_over_both_ends(tmp_path, capsys):
    first = write(tmp_path / "cold.csv", table(6.13e9))
    second = write(tmp_path / "hot.csv", table(6.13e9, shift_hz=-20e6))
    vco.drift(first, second, 0.6)
    printed = capsys.readouterr().out
    assert "drift_vtune_min_v = 0.55" in printed
    assert "drift_vtune_max_v = 0.65" in printed
    assert "drift_codes = 1" in printed


def test_held_code_that_leaves_the_measured_range_fails(tmp_path):
    first = write(tmp_path / "cold.csv", table(6.13e9))
    second = write(tmp_path / "hot.csv", table(6.13e9, shift_hz=-90e6))
    with pytest.raises(MeasureError):
        vco.drift(first, second, 0.6)


def test_garbled_missing_and_unmeasured_inputs_fail(tmp_path):
    good = write(tmp_path / "cold.csv", table(6.13e9))
    with pytest.raises(MeasureError):
        vco.drift(CASES / "vco_drift_garbled.csv", good, 0.6)
    with pytest.raises(MeasureError):
        vco.drift(tmp_path / "missing.csv", good, 0.6)
    with pytest.raises(MeasureError):
        vco.kept_codes(table(6.13e9), 0.2)


def test_targets_out_known_answer_in_both_orders():
    cold, hot = table(6.13e9), table(6.13e9, shift_hz=-20e6)
    assert vco.targets_out(cold, hot, 0.6, targets=[6.0e9]) == 0
    # code 3 holds 5.88 GHz at 0.25 V cold and 0.35 V hot, and 5.87 GHz below the measured range cold
    assert vco.targets_out(cold, hot, 0.6, targets=[5.88e9, 5.87e9]) == 1
    assert vco.targets_out(hot, cold, 0.6, targets=[5.88e9, 5.87e9]) == 1
    assert vco.targets_out(hot, cold, 0.6, targets=[5.88e9]) == 0
    assert vco.targets_out(cold, hot, 0.6, targets=[5.90e9, 5.87e9, 6.0e9]) == 1


def test_drift_prints_the_reference_range_with_a_preset(tmp_path, capsys):
    first = write(tmp_path / "cold.csv", table(6.13e9))
    second = write(tmp_path / "hot.csv", table(6.13e9, shift_hz=-20e6))
    vco.drift(first, second, 0.6)
    printed = capsys.readouterr().out
    assert "drift_targets = 61" in printed
    assert "drift_targets_out = " in printed
    vco.drift(first, second)
    assert "drift_targets" not in capsys.readouterr().out


def test_resolution_widens_the_kept_codes_and_the_targets_out():
    cold, hot = table(6.13e9), table(6.13e9, shift_hz=-40e6)
    assert vco.kept_codes(cold, 0.6, resolution=0.007) == [2, 3]
    assert vco.held_vtunes(cold, hot, 0.6, resolution=0.007)[1] == (3, pytest.approx(0.85), None)
    assert vco.targets_out(cold, hot, 0.6, targets=[6.0e9]) == 0
    assert vco.targets_out(cold, hot, 0.6, targets=[6.0e9], resolution=0.007) == 1
