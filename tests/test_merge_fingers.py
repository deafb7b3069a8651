import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout" / "netlist"))
import merge_fingers  # noqa: E402
from merge_fingers import NetlistError, merge  # noqa: E402

HEAD = ".subckt cell a b g vss\n"
TAIL = ".ends cell\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_three_fingers_one_reversed_are_one_device_with_the_sums_kept():
    text = HEAD + (
        "X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u\n"
        "Cw0 a vss 1f\n"
        "X1 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u\n"
        "X2 b g a vss sg13_lv_nmos ad=0.98p pd=6.38u as=0.38p ps=2.38u w=2u l=0.13u\n"
    ) + TAIL
    merged, before, after = merge(text)
    assert (before, after) == (3, 1)
    [words] = devices(merged)
    p = params(words)
    assert words[1:5] == ["a", "g", "b", "vss"]
    assert p["m"] == "3"
    # drain sums 0.38 + 0.38 + 0.38 and source sums 0.68 + 0.38 + 0.98, over m = 3
    assert float(p["ad"]) == pytest.approx(0.38e-12)
    assert float(p["as"]) == pytest.approx(0.68e-12)
    assert float(p["pd"]) == pytest.approx(2.38e-6)
    assert float(p["ps"]) == pytest.approx((4.68 + 2.38 + 6.38) / 3 * 1e-6)
    # the capacitor stays, after the device that first stood before it
    assert merged.splitlines().index("Cw0 a vss 1f") == 2


def test_reversed_finger_swaps_its_areas_in_either_order():
    forward = "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.13u\n"
    reverse = "X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.13u\n"
    for body in (forward + reverse, reverse + forward):
        merged, _, after = merge(HEAD + body + TAIL)
        assert after == 1
        [words] = devices(merged)
        assert words[1:4] == ["a", "g", "b"]
        assert float(params(words)["ad"]) == pytest.approx(1e-12)
        assert float(params(words)["as"]) == pytest.approx(3e-12)


def test_fingers_on_other_gates_widths_or_models_stay_apart():
    text = HEAD + (
        "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u\n"
        "X1 a b b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u\n"
        "X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u\n"
        "X3 a g b vss sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u\n"
        "X4 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u rfmode=1\n"
    ) + TAIL
    merged, before, after = merge(text)
    assert (before, after) == (5, 5)
    assert all("m" not in params(words) for words in devices(merged))


def test_zero_areas_merge_only_with_equal_values():
    text = HEAD + (
        "X0 a g b vss sg13_lv_nmos ad=0.8p pd=5u as=0 ps=0 w=2u l=0.5u\n"
        "X1 a g b vss sg13_lv_nmos ad=0.8p pd=5u as=0 ps=0 w=2u l=0.5u\n"
        "X2 a g b vss sg13_lv_nmos ad=0.5p pd=5u as=0 ps=0 w=2u l=0.5u\n"
    ) + TAIL
    merged, _, after = merge(text)
    assert after == 2
    first = params(devices(merged)[0])
    assert (first["ad"], first["as"], first["m"]) == ("0.8p", "0", "2")


def test_continuation_lines_are_joined():
    text = HEAD + "X0 a g b vss sg13_lv_nmos ad=1p pd=4u\n+ as=1p ps=4u w=2u l=0.13u\n" + \
        "X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u\n" + TAIL
    _, before, after = merge(text)
    assert (before, after) == (2, 1)


@pytest.mark.parametrize("body", [
    "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u l=0.13u\n",
    "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u junk\n",
    "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=two l=0.13u\n",
    "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u m=2\n",
    "Cw0 a vss 1f\n",
])
def test_garbled_or_empty_netlists_fail(body):
    with pytest.raises(NetlistError):
        merge(HEAD + body + TAIL)


def test_a_netlist_without_a_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge("X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises((SystemExit, FileNotFoundError)):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
