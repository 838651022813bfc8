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


SCHEMATIC = [
    ".subckt core d g s vss",
    "XMa d g s vss sg13_lv_nmos w=4u l=0.13u ng=2   ; first half",
    "XMb d g s vss sg13_lv_nmos w=2u l=0.13u ng=1",
    "XMc d g d vss sg13_lv_nmos w=2u l=0.13u ng=1",
    ".ends core",
    ".subckt other d g s vss",
    "XMd d g s vss sg13_lv_nmos w=2u l=0.13u ng=1",
    ".ends other"]


def test_fingers_keep_the_schematic_instances_in_netlist_order():
    lines = HEAD + [
        "X1 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=2u l=0.13u",
        "X2 s g d vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=2u l=0.13u",
        "X3 d g s vss sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=2u l=0.13u",
        "X4 d g s vss sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u w=2u l=0.5u",
        ".ends core"]
    groups = merge_fingers.schematic_groups(SCHEMATIC, "core")
    assert sorted(groups[("sg13_lv_nmos", ("d", "s"), "g", "vss", "2e-06", "1.3e-07")]) == [1, 2]
    first, second, long = devices(merge_fingers.merge(lines, groups))
    assert [first[8], second[8], long[8]] == ["ng=2", "ng=1", "ng=1"]
    values = dict(word.split("=") for word in first[6:])
    assert float(values["w"]) == pytest.approx(4e-6)
    # X1's drain and X2's source sit on d
    assert float(values["ad"]) == pytest.approx(0.5e-12)
    assert float(values["as"]) == pytest.approx(0.5e-12)
    values = dict(word.split("=") for word in second[6:])
    assert float(values["w"]) == pytest.approx(2e-6)
    assert float(values["ad"]) == pytest.approx(0.5e-12)
    assert float(values["ps"]) == pytest.approx(6e-6)


def test_finger_counts_that_differ_from_the_schematic_fail():
    lines = HEAD + [
        "X1 d g s vss sg13_lv_nmos w=2u l=0.13u",
        "X2 d g s vss sg13_lv_nmos w=2u l=0.13u",
        ".ends core"]
    with pytest.raises(NetlistError):
        merge_fingers.merge(lines, merge_fingers.schematic_groups(SCHEMATIC, "core"))


def test_the_schematic_is_read_from_its_own_cell_only(tmp_path):
    extracted = tmp_path / "core.spice"
    extracted.write_text("\n".join(HEAD + [
        "X1 d g s vss sg13_lv_nmos w=2u l=0.13u",
        "X2 d g s vss sg13_lv_nmos w=2u l=0.13u",
        "X3 d g s vss sg13_lv_nmos w=2u l=0.13u",
        ".ends core"]) + "\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("\n".join(SCHEMATIC) + "\n")
    target = tmp_path / "merged.spice"
    merge_fingers.main(extracted, target, schematic)
    assert [device[8] for device in devices(target.read_text().splitlines())] == ["ng=2", "ng=1"]
    with pytest.raises(OSError):
        merge_fingers.main(extracted, target, tmp_path / "missing.spice")
