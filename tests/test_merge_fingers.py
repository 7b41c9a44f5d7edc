"""Tests of the finger merge of the extracted front end."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

HEAD = ".subckt cell A B G VSS\n"
TAIL = "C0 A B 1e-15\n"
ENDS = ".ends cell\n"


def finger(name, drain, gate, source, width="10u", ad="1.9p"):
    return f"{name} {drain} {gate} {source} VSS sg13_lv_nmos ad={ad} pd=10u as={ad} ps=10u w={width} l=1u pre_layout=0\n"


def transistors(lines):
    return [line for line in lines if "sg13_lv_nmos" in line]


def words(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_two_fingers_with_swapped_ends_become_one():
    lines = [HEAD, finger("X0", "A", "G", "B"), finger("X1", "B", "G", "A"), TAIL, ENDS]
    merged, fingers, devices = merge_fingers.merge(lines)
    (device,) = transistors(merged)
    assert (fingers, devices) == (2, 1)
    assert device.split()[:5] == ["X0", "A", "G", "B", "VSS"]
    values = words(device)
    assert float(values["w"]) == pytest.approx(20e-6)
    assert float(values["ad"]) == pytest.approx(3.8e-12)
    assert float(values["pd"]) == pytest.approx(20e-6)
    assert values["ng"] == "2"
    assert values["l"] == "1u"
    assert merged[-2:] == [TAIL, ENDS]


def test_fingers_on_other_nets_stay_apart():
    lines = [HEAD, finger("X0", "A", "G", "B"), finger("X1", "A", "B", "G"), finger("X2", "A", "G", "VSS"), TAIL, ENDS]
    merged, fingers, devices = merge_fingers.merge(lines)
    assert (fingers, devices) == (3, 3)


def test_unequal_widths_stay_apart_in_either_order():
    for first, second in (("10u", "5u"), ("5u", "10u")):
        lines = [HEAD, finger("X0", "A", "G", "B", first), finger("X1", "A", "G", "B", second), TAIL, ENDS]
        merged, _, devices = merge_fingers.merge(lines)
        widths = sorted(float(words(line)["w"]) for line in transistors(merged))
        assert devices == 2 and widths == pytest.approx([5e-6, 10e-6])


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([HEAD, finger("X0", "A", "G", "B", ad="1.9q"), TAIL, ENDS])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([HEAD, "X0 A G B VSS sg13_lv_nmos w=1u l=1u stray\n", TAIL, ENDS])


def test_missing_or_empty_netlist_fails(tmp_path):
    target = tmp_path / "out.spice"
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(target)]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_fingers.main([str(empty), str(target)]) == 1
    no_devices = tmp_path / "caps.spice"
    no_devices.write_text(HEAD + TAIL + ENDS)
    assert merge_fingers.main([str(no_devices), str(target)]) == 1
    assert not target.exists()
