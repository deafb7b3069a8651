import os
from pathlib import Path

import pump

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
           ("cornerCAP.lib", "cap_typ")]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def typical_environment(folder):
    """The pump bench's environment at typical, written here so that the test runs without signoff."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    header = folder / "header.spice"
    header.write_text("* typical\n" + "".join(f".lib {kit / 'models' / name} {section}\n" for name, section in TYPICAL)
                      + ".temp 27\n.option seed=1 method=trap\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f'.include "{ROOT / "analog" / name}"\n' for name in ("lpf.spice", "vwin.spice")))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {kit / 'osdi' / name}\n" for name in OSDI))
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_VDD": "1.2"}


# window comparators at typical, by the stated polarity

def test_window_comparators_read_below_inside_and_above(tmp_path):
    read = pump.window_polarity(typical_environment(tmp_path), [])
    assert [(low, high) for _, low, high in read] == [(1, 0), (0, 0), (0, 1)]
    assert [round(point, 3) for point, _, _ in read] == [0.3, 0.6, 0.9]
