from pathlib import Path

import pytest

import window_study as study
from window_study import StudyError

CASES = Path(__file__).parent / "cases"
LEVELS = [0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95]


def write(path, shift=0.0, step=60e6, gain=200e6):
    """Straight tuning rows, code 8 at 6.0 GHz at 0.6 V, each higher code a step lower."""
    lines = ["code,vtune,f_ghz"]
    for code in range(16):
        for vtune in LEVELS:
            lines.append(f"{code},{vtune:.3f},{(6.0e9 + (8 - code) * step + gain * (vtune - 0.6) + shift) / 1e9:.6f}")
    path.write_text("\n".join(lines) + "\n")
    return study.read_table(path)


def test_a_code_locked_at_an_edge_moves_by_the_drift_over_the_gain(tmp_path):
    cold = write(tmp_path / "cold.csv")
    hot = write(tmp_path / "hot.csv", shift=-20e6)
    # 20 MHz of drift at 200 MHz/V moves the held code by 0.1 V, up when warming
    low, high = study.drift_ends(cold, hot, (0.35, 0.85))
    assert high == pytest.approx(0.95, abs=1e-6)
    low, high = study.drift_ends(hot, cold, (0.35, 0.85))
    assert low == pytest.approx(0.25, abs=1e-6)
    assert study.drift_ends(cold, hot, (0.35, 0.85), share=0.5)[1] == pytest.approx(0.90, abs=1e-6)


def test_needed_cut_in_both_directions(tmp_path):
    cold = write(tmp_path / "cold.csv")
    hot = write(tmp_path / "hot.csv", shift=-30e6)
    # 0.15 V of movement against 0.1 V of room on each side needs a third less drift
    assert study.needed_cut(cold, hot, (0.35, 0.85)) == pytest.approx(0.34, abs=0.006)
    assert study.needed_cut(hot, cold, (0.35, 0.85)) == pytest.approx(0.34, abs=0.006)
    assert study.needed_cut(cold, hot, (0.42, 0.78)) == 0.0


def test_overlap_and_cover_known_answer(tmp_path):
    table = write(tmp_path / "own.csv")
    # a band spans 100 MHz over 0.35 to 0.85 V and the step is 60 MHz
    assert study.least_overlap(table, (0.35, 0.85)) == pytest.approx(100 * 40 / 60)
    assert study.least_overlap(table, (0.5, 0.7)) == pytest.approx(100 * -20 / 60)
    assert study.covered(table, (0.35, 0.85))
    assert not study.covered(table, (0.5, 0.7))


def test_garbled_or_missing_tables_fail(tmp_path):
    with pytest.raises(StudyError):
        study.read_table(CASES / "model_tuning_garbled.csv")
    with pytest.raises(StudyError):
        study.read_table(tmp_path / "absent.csv")
    falling = tmp_path / "falling.csv"
    falling.write_text("code,vtune,f_ghz\n0,0.35,6.2\n0,0.6,6.1\n0,0.85,6.0\n1,0.35,6.1\n1,0.6,6.0\n1,0.85,5.9\n")
    with pytest.raises(StudyError):
        study.read_table(falling)
