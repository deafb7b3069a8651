import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|"
                    r"unable to open|unknown subckt|could not find|no such vector|is not a valid", re.I | re.M)

SIGNOFF = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]


class BenchError(Exception):
    pass


def environment(extra=()):
    names = SIGNOFF + list(extra)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def kit_cells():
    """The kit's standard-cell netlist, for bench cells that no block instantiates."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is unset")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"no kit cell netlist at {path}")
    return path


class OperatingPointError(BenchError):
    pass


def run(folder, name, text):
    """Run one deck in folder; returns its log and the CPU seconds that ngspice took."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if "operating point could not be simulated" in log or "Transient op failed" in log:
        raise OperatingPointError(f"no operating point for {name}; see {folder / (name + '.log')}")
    if done.returncode != 0 or ERRORS.search(log):
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}); see {folder / (name + '.log')}")
    return log, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def main(label, bench, failures=()):
    """Run a bench's body with its environment, turning its own failures into exit code 1."""
    try:
        bench(environment())
    except (BenchError, *failures) as problem:
        print(f"{label} bench: {problem}", file=sys.stderr)
        return 1
    return 0


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
