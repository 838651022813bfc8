import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402

HEAD = [".subckt core d g s vss", "Cw0 d vss 1.5e-15"]


def devices(lines):
    return [line.split() for line in lines if line.startswith("Xmerged")]


def test_fingers_in_both_orientations_merge_with_areas_on_their_own_nets():
    lines = HEAD + [
        "X1 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0",
        "X2 s g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0",
        "X3 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0",
        ".ends core"]
    merged = merge_fingers.merge(lines)
    assert merged[:2] == HEAD and merged[-1] == ".ends core"
    (device,) = devices(merged)
    assert device[1:6] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    values = dict(word.split("=") for word in device[6:])
    assert float(values["w"]) == pytest.approx(6e-6)
    assert values["ng"] == "3"
    # d carries X1's and X3's drains and X2's source; s the rest
    assert float(values["ad"]) == pytest.approx(0.38e-12 * 3)
    assert float(values["as"]) == pytest.approx(0.68e-12 + 0.38e-12 * 2)
    assert float(values["pd"]) == pytest.approx(2.38e-6 * 3)
    assert float(values["ps"]) == pytest.approx(4.68e-6 + 2.38e-6 * 2)


def test_different_gates_or_lengths_stay_apart():
    lines = HEAD + [
        "X1 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u",
        "X2 d s g vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u",
        "X3 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u",
        ".ends core"]
    assert len(devices(merge_fingers.merge(lines))) == 3


def test_a_missing_width_or_a_garbled_value_fails():
    with pytest.raises(NetlistError):
        merge_fingers.merge(HEAD + ["X1 d g s vss sg13_lv_nmos l=0.13u", ".ends core"])
    with pytest.raises(NetlistError):
        merge_fingers.merge(HEAD + ["X1 d g s vss sg13_lv_nmos ad=abc w=2u l=0.13u", ".ends core"])
    with pytest.raises(NetlistError):
        merge_fingers.merge(HEAD + ["X1 d g s vss sg13_lv_nmos w=2u l=0.13u"])


def test_mixed_given_and_missing_areas_fail():
    lines = HEAD + [
        "X1 d g s vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u",
        "X2 d g s vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.13u",
        ".ends core"]
    with pytest.raises(NetlistError):
        merge_fingers.merge(lines)
