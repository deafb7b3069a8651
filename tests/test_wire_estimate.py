import pytest

import wire_estimate as wire
from wire_estimate import EstimateError

CASES = "tests/cases/"


def femto(capacitors):
    return {pair: round(farads * 1e15, 3) for pair, farads in capacitors.items()}


def test_bank_pairs_and_totals():
    pairs = wire.read_capacitors(CASES + "wire_bank.spice")
    capacitors = femto(wire.estimate(pairs))
    # the unnamed net counts as vss, the 0.05 fF coupling goes to vss on both sides
    assert capacitors[("outp", "vss")] == pytest.approx(12.45)
    assert capacitors[("outn", "vss")] == pytest.approx(0.05)
    assert capacitors[("outp", "plate0p")] == pytest.approx(0.5)
    assert capacitors[("band0", "plate0p")] == pytest.approx(0.3)
    assert ("band0", "vss") not in capacitors
    assert ("outn", "outp") not in capacitors
    totals = wire.node_totals(wire.estimate(pairs))
    assert totals["plate0p"] * 1e15 == pytest.approx(3.3)
    assert totals["outp"] * 1e15 == pytest.approx(12.95)


def test_core_renames_nets_in_either_order(tmp_path):
    forward = wire.read_capacitors(CASES + "wire_core.spice")
    path = tmp_path / "core.spice"
    lines = open(CASES + "wire_core.spice").read().splitlines()
    swapped = [" ".join([f[0], f[2], f[1], f[3]]) if (f := line.split()) and f[0].startswith("Cw") else line
               for line in lines]
    path.write_text("\n".join(swapped) + "\n")
    for pairs in (forward, wire.read_capacitors(path)):
        kept = wire.drop(pairs, wire.CORE_DROPPED)
        capacitors = femto(wire.estimate(wire.rename(kept, wire.CORE_RENAME), wire.CORE_NETS))
        assert capacitors == {("outp", "vss"): 25.0, ("common", "outp"): 6.0, ("outn", "outp"): 5.0,
                              ("outn", "vss"): 26.0}


def test_core_drops_the_dummy_gates_wiring():
    pairs = wire.read_capacitors(CASES + "wire_core.spice")
    # kept, the dummy gates' couplings would move to vss: 3.2 fF on outp, 0.05 fF on outn
    moved = femto(wire.estimate(wire.rename(pairs, {**wire.CORE_RENAME, "dgatep": "vss", "dgaten": "vss"}),
                                wire.CORE_NETS))
    assert moved[("outp", "vss")] == pytest.approx(28.2)
    assert moved[("outn", "vss")] == pytest.approx(26.05)
    kept = wire.drop(pairs, wire.CORE_DROPPED)
    assert not any(set(pair) & {"dgatep", "dgaten"} for pair in kept)
    totals = wire.node_totals(wire.estimate(wire.rename(kept, wire.CORE_RENAME), wire.CORE_NETS))
    assert totals["outp"] * 1e15 == pytest.approx(36.0)
    assert totals["outn"] * 1e15 == pytest.approx(31.0)


def test_core_prints_without_the_dummy_gates(capsys):
    assert wire.main(["core", CASES + "wire_core.spice"]) == 0
    printed = capsys.readouterr().out
    assert "dgate" not in printed
    assert "cwire_outp_vss outp vss 25.00f" in printed
    assert "* outp 36.00f in all" in printed


def test_core_wiring_to_an_unknown_net_fails(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text(".subckt core outp outn vss\nCw0 outp vss 1f\nCw1 outn vss 1f\nCw2 outp spare 2f\n.ends\n")
    assert wire.main(["core", str(path)]) == 1
    assert "spare" in capsys.readouterr().err


def test_spice_lines_put_the_node_first():
    lines = wire.spice_lines({("outp", "vss"): 10.85e-15, ("common", "outp"): 5.56e-15})
    assert lines == ["cwire_common_outp common outp 5.56f", "cwire_outp_vss outp vss 10.85f"]


def test_suffixes():
    assert wire.value("2.5f") == pytest.approx(2.5e-15)
    assert wire.value("1.2e-15") == pytest.approx(1.2e-15)
    assert wire.value("3p") == pytest.approx(3e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(EstimateError):
        wire.read_capacitors(tmp_path / "none.spice")
    assert wire.main(["bank", str(tmp_path / "none.spice")]) == 1


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt bank outp vss\nCw0 outp vss ten\n.ends\n")
    with pytest.raises(EstimateError):
        wire.read_capacitors(path)
    path.write_text(".subckt bank outp vss\nCw0 outp vss\n.ends\n")
    with pytest.raises(EstimateError):
        wire.read_capacitors(path)


def test_no_capacitors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt bank outp vss\n.ends\n")
    with pytest.raises(EstimateError):
        wire.read_capacitors(path)


def test_core_without_tank_wiring_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt core outp vss\nCw0 outp vss 1f\n.ends\n")
    assert wire.main(["core", str(path)]) == 1
