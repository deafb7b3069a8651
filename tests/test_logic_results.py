import json
import sys
from pathlib import Path

import pytest

import logic
from logic import LogicError, case_names, parse_lock, parse_records, parse_results, summarise

CASES = Path(__file__).parent / "cases"
EXPECTED = ["alpha", "beta", "gamma", "delta", "epsilon"]


def results():
    return parse_results((CASES / "logic_results.xml").read_text())


def records():
    return parse_records((CASES / "logic_records.jsonl").read_text())


def test_results_status_of_each_case():
    assert results() == {"alpha": "passed", "beta": "failed", "gamma": "error", "delta": "skipped"}


def test_summary_counts_failed_skipped_and_missing_cases():
    assert summarise(EXPECTED, results(), records()) == {"failures": 4, "cases": 4, "unknown_outputs": 3}


def test_summary_does_not_depend_on_order():
    assert summarise(list(reversed(EXPECTED)), results(), records()) == summarise(EXPECTED, results(), records())


def test_summary_needs_both_the_result_and_the_record_to_pass():
    statuses = {"alpha": "passed", "beta": "passed"}
    notes = {"alpha": {"passed": False, "unknown": 0}, "beta": {"passed": True, "unknown": 0}}
    assert summarise(["alpha", "beta"], statuses, notes)["failures"] == 1
    statuses = {"alpha": "failed", "beta": "passed"}
    notes = {"alpha": {"passed": True, "unknown": 0}, "beta": {"passed": True, "unknown": 0}}
    assert summarise(["alpha", "beta"], statuses, notes)["failures"] == 1


def test_summary_fails_on_a_run_case_without_record():
    with pytest.raises(LogicError):
        summarise(["alpha", "beta"], {"alpha": "passed", "beta": "passed"}, {"alpha": {"passed": True, "unknown": 0}})


def test_summary_fails_on_a_case_outside_the_list():
    with pytest.raises(LogicError):
        summarise(["alpha"], {"alpha": "passed", "zeta": "passed"}, {"alpha": {"passed": True, "unknown": 0}})


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", "<testsuites><testsuite /></testsuites>",
                                  "<testsuites><testcase name='a' /><testcase name='a' /></testsuites>",
                                  "<testsuites><testcase /></testsuites>"])
def test_garbled_results_fail(text):
    with pytest.raises(LogicError):
        parse_results(text)


@pytest.mark.parametrize("line", ['{"case": "a", "passed": true', '{"case": "a", "passed": true}',
                                  '{"case": "a", "passed": "yes", "unknown": 0}',
                                  '{"case": "a", "passed": true, "unknown": -1}',
                                  '{"case": "a", "passed": true, "unknown": true}', '[1, 2]'])
def test_garbled_records_fail(line):
    with pytest.raises(LogicError):
        parse_records(line)


def test_records_may_not_repeat_a_case():
    line = '{"case": "a", "passed": true, "unknown": 0}'
    with pytest.raises(LogicError):
        parse_records(line + "\n" + line)


def test_lock_time_known_answer():
    assert parse_lock(json.dumps({"locked": True, "lock_us": 8.03, "band": 8})) == pytest.approx(8.03)


@pytest.mark.parametrize("result", [{"locked": False, "lock_us": None}, {"locked": True, "lock_us": None},
                                    {"locked": True, "lock_us": -1.0}, {"locked": "yes", "lock_us": 8.0},
                                    {"locked": True, "lock_us": float("nan")}, {"lock_us": 8.0}])
def test_lock_time_fails_without_lock_or_number(result):
    with pytest.raises(LogicError):
        parse_lock(json.dumps(result))


def test_lock_time_fails_on_garbled_text():
    with pytest.raises(LogicError):
        parse_lock('{"locked": true, "lock_us": 8.')


def test_case_list_matches_the_cocotb_cases():
    import ast
    tree = ast.parse((logic.TESTBENCH / "cases.py").read_text())
    decorated = [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
                 and any(getattr(item, "id", None) == "logic_case" for item in node.decorator_list)]
    assert case_names() == decorated
    assert len(decorated) >= 6 and "calibration_impossible" in decorated and "reset_unknowns" in decorated


@pytest.mark.parametrize("text", ["CASES = (", "OTHER = ('a',)", "CASES = ('a', 'a')", "CASES = ()", "CASES = (1,)"])
def test_garbled_case_list_fails(tmp_path, text):
    path = tmp_path / "cases.py"
    path.write_text(text + "\n")
    with pytest.raises(LogicError):
        case_names(path)


def test_bench_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 1


def test_lock_without_parameters_fails(tmp_path):
    assert logic.main(["lock", "--out", str(tmp_path)]) == 1
    assert logic.main(["lock", "--out", str(tmp_path), "--params", str(tmp_path / "absent.json")]) == 1


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(LogicError):
        logic.simulate(tmp_path, "cases", {})


def test_missing_model_parameters_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "PARAMETERS", tmp_path / "absent.json")
    assert logic.main(["--out", str(tmp_path)]) == 1
