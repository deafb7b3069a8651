import os
import re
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
