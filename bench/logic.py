import argparse
import ast
import json
import math
import os
import resource
import shutil
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rudil_ctrl.sv", "sequencer.sv", "freq_count.sv", "band_search.sv", "lock_detect.sv", "duty_trim.sv", "regs.sv"]
TESTBENCH = ROOT / "bench" / "logic_tb"
MODEL = ROOT / "model"
PARAMETERS = MODEL / "typical.json"
TOP = "logic_bench"


class LogicError(Exception):
    pass


def case_names(path=TESTBENCH / "cases.py"):
    """The CASES tuple of the cocotb module, read without importing it."""
    try:
        tree = ast.parse(Path(path).read_text())
    except (OSError, SyntaxError) as problem:
        raise LogicError(f"cannot read the case list: {problem}") from None
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "CASES" for target in node.targets):
            names = ast.literal_eval(node.value)
            if not names or not all(isinstance(name, str) for name in names) or len(set(names)) != len(names):
                raise LogicError("CASES must be distinct names")
            return list(names)
    raise LogicError(f"no CASES in {path}")


def parse_results(text):
    """Status of each testcase in a cocotb results file: passed, failed, error or skipped."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as problem:
        raise LogicError(f"results file is not XML: {problem}") from None
    statuses = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise LogicError("a testcase has no name")
        status = "passed"
        for kind in ("skipped", "error", "failure"):
            if testcase.find(kind) is not None:
                status = "failed" if kind == "failure" else kind
        if name in statuses:
            raise LogicError(f"testcase {name} appears twice")
        statuses[name] = status
    if not statuses:
        raise LogicError("results file holds no testcase")
    return statuses


def parse_records(text):
    """Case records written by the testbench, one JSON object a line."""
    records = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name = record["case"]
            passed = record["passed"]
            unknown = record["unknown"]
        except (json.JSONDecodeError, KeyError, TypeError) as problem:
            raise LogicError(f"record line {number} is garbled: {problem}") from None
        if not isinstance(passed, bool) or isinstance(unknown, bool) or not isinstance(unknown, int) or unknown < 0:
            raise LogicError(f"record line {number} has a bad pass flag or unknown count")
        if name in records:
            raise LogicError(f"case {name} has two records")
        records[name] = record
    return records


def summarise(expected, statuses, records):
    """failures, cases and unknown output bits over the expected cases."""
    failures = 0
    unknown = 0
    for name in expected:
        status = statuses.get(name)
        record = records.get(name)
        if status is None or status == "skipped":
            failures += 1
            continue
        if record is None:
            raise LogicError(f"case {name} ran but left no record")
        unknown += record["unknown"]
        if status != "passed" or not record["passed"]:
            failures += 1
    extra = sorted(set(statuses) - set(expected))
    if extra:
        raise LogicError(f"cases not in the case list: {', '.join(extra)}")
    return {"failures": failures, "cases": sum(1 for name in expected if name in statuses), "unknown_outputs": unknown}


def parse_lock(text):
    """lock_us from the lock run's result, or LogicError when lock was not declared."""
    try:
        result = json.loads(text)
        locked = result["locked"]
        lock_us = result["lock_us"]
    except (json.JSONDecodeError, KeyError, TypeError) as problem:
        raise LogicError(f"lock result is garbled: {problem}") from None
    if locked is not True:
        raise LogicError(f"lock not declared (state {result.get('state')}, band {result.get('band')})")
    if isinstance(lock_us, bool) or not isinstance(lock_us, (int, float)) or not math.isfinite(lock_us) or lock_us <= 0:
        raise LogicError(f"lock time {lock_us!r} is not a positive number")
    return float(lock_us)


def simulate(folder, module, environment):
    """Builds the RTL and runs one cocotb module in Icarus; returns the results file's text."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on the PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as problem:
        raise LogicError(f"cocotb is not installed: {problem}") from None
    sources = [ROOT / "rtl" / name for name in RTL] + [TESTBENCH / "logic_bench.sv"]
    missing = [str(path) for path in sources + [MODEL / "loop_model.py"] if not path.is_file()]
    if missing:
        raise LogicError("missing " + ", ".join(missing))

    for path in (str(MODEL), str(TESTBENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    folder = Path(folder)
    results = folder / "results.xml"
    records = folder / "records.jsonl"
    for path in (results, records):
        path.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "build", always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "build", test_dir=folder,
                    results_xml=str(results), timescale=("1ns", "1ps"), log_file=folder / "simulation.log",
                    extra_env={**environment, "LOGIC_RECORDS": str(records), "COCOTB_RANDOM_SEED": "1"})
    except SystemExit as stop:
        raise LogicError(f"Icarus exited with {stop.code}; see {folder / 'simulation.log'}") from None
    except Exception as problem:
        raise LogicError(f"the cocotb run failed: {problem}; see {folder}") from None
    if not results.is_file():
        raise LogicError(f"no results file; see {folder / 'simulation.log'}")
    return results.read_text(), records.read_text() if records.is_file() else ""


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench(folder):
    expected = case_names()
    if not PARAMETERS.is_file():
        raise LogicError(f"no model parameters at {PARAMETERS}")
    results, records = simulate(folder, "cases", {"LOGIC_PARAMS": str(PARAMETERS)})
    statuses = parse_results(results)
    notes = parse_records(records)
    figures = summarise(expected, statuses, notes)
    for name in expected:
        record = notes.get(name, {})
        print(f"case {name}: {statuses.get(name, 'not run')}")
        for line in record.get("problems", []) + record.get("notes", []):
            print(f"    {line}".replace(" = ", " is "))
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def lock(folder, parameters, f_ref_hz):
    if not Path(parameters).is_file():
        raise LogicError(f"no parameters at {parameters}")
    environment = {"LOGIC_PARAMS": str(Path(parameters).resolve()), "LOGIC_FREF": repr(f_ref_hz),
                   "LOGIC_RESULT": str(Path(folder).resolve() / "lock.json")}
    simulate(folder, "lock_run", environment)
    result = Path(environment["LOGIC_RESULT"])
    if not result.is_file():
        raise LogicError("the lock run left no result")
    print(f"lock_us = {parse_lock(result.read_text()):.3f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="logic.py")
    parser.add_argument("mode", nargs="?", choices=["bench", "lock"], default="bench")
    parser.add_argument("--out")
    parser.add_argument("--params")
    parser.add_argument("--fref", type=float, default=200e6)
    options = parser.parse_args(arguments)
    folder = options.out or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise LogicError("give --out or run under signoff (SIGNOFF_DIR)")
        Path(folder).mkdir(parents=True, exist_ok=True)
        if options.mode == "lock":
            if not options.params:
                raise LogicError("lock needs --params")
            lock(folder, options.params, options.fref)
        else:
            bench(folder)
    except LogicError as problem:
        print(f"logic: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
