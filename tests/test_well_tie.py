import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout" / "checks"))
import well_tie  # noqa: E402


def ring(top, layout, x, name):
    """An isolated well 10 um square at x, its n+ ring contacted to Metal1 and labelled name."""
    def box(number, x1, y1, x2, y2, hole=None):
        polygon = db.DPolygon(db.DBox(x + x1, y1, x + x2, y2))
        if hole:
            polygon.insert_hole(db.DBox(x + hole[0], hole[1], x + hole[2], hole[3]))
        top.shapes(layout.layer(*number)).insert(polygon)

    box((31, 0), 0, 0, 10, 10, hole=(1.05, 1.05, 8.95, 8.95))
    box((32, 0), 0.4, 0.4, 9.6, 9.6)
    box((1, 0), 0.24, 0.24, 9.76, 9.76, hole=(0.81, 0.81, 9.19, 9.19))
    box((6, 0), 0.45, 4.9, 0.61, 5.06)
    box((8, 0), 0.35, 4.8, 0.71, 5.16)
    if name:
        box((8, 2), 0.35, 4.8, 0.71, 5.16)
        top.shapes(layout.layer(8, 2)).insert(db.DText(name, db.DTrans(x + 0.53, 4.98)))


def write(path, names):
    layout = db.Layout()
    top = layout.create_cell("cell")
    for index, name in enumerate(names):
        ring(top, layout, 20.0 * index, name)
    layout.write(str(path))
    return str(path)


def test_ring_on_its_label(tmp_path):
    assert well_tie.well_ties(write(tmp_path / "one.gds", ["vdd"])) == [["vdd"]]
    assert well_tie.main(["", write(tmp_path / "one.gds", ["vdd"]), "vdd"]) == 0


def test_ring_on_another_net_fails(tmp_path):
    assert well_tie.main(["", write(tmp_path / "one.gds", ["vss"]), "vdd"]) == 1


def test_one_wrong_ring_of_two_fails_in_either_order(tmp_path):
    assert well_tie.main(["", write(tmp_path / "first.gds", ["vdd", "varbias"]), "vdd"]) == 1
    assert well_tie.main(["", write(tmp_path / "second.gds", ["varbias", "vdd"]), "vdd"]) == 1
    assert sorted(well_tie.well_ties(str(tmp_path / "second.gds"))) == [["varbias"], ["vdd"]]


def test_unlabelled_ring_fails(tmp_path):
    assert well_tie.main(["", write(tmp_path / "bare.gds", [None]), "vdd"]) == 1


def test_cell_without_isolated_well_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("cell")
    top.shapes(layout.layer(31, 0)).insert(db.DBox(0, 0, 5, 5))
    layout.write(str(tmp_path / "plain.gds"))
    assert well_tie.main(["", str(tmp_path / "plain.gds"), "vdd"]) == 1


def test_missing_and_garbled_files_fail(tmp_path):
    assert well_tie.main(["", str(tmp_path / "absent.gds"), "vdd"]) == 1
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    assert well_tie.main(["", str(tmp_path / "garbled.gds"), "vdd"]) == 1
    with pytest.raises(RuntimeError):
        well_tie.well_ties(str(tmp_path / "garbled.gds"))
