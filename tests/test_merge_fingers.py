import pytest

from helpers import ROOT, load
from gadrect.netlist import NetlistError

FINGERS = (ROOT / "tests" / "cases" / "vco_core_fingers.spice").read_text()
SCHEMATIC = (ROOT / "cells" / "vco_core.spice").read_text()


def merger():
    return load("layout/merge_fingers.py", "merge_fingers")


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in ("X", "C")}


def test_groups_take_schematic_names():
    text, before, after, varactors = merger().rename(FINGERS, SCHEMATIC)
    lines = instances(text)
    assert (before, after, varactors) == (14, 8, 5)
    assert set(lines) == {"XMN1", "XMN2", "XMP1", "XMP2", "XMTAIL_0", "XMTAIL_1", "XMREF", "XMS0", "XMI0P",
                          "XVARP_0", "XVARN_0", "X19", "X20", "C0", "C1", "C2"}
    assert lines["XMN1"][1:5] == ["TP", "TN", "tail", "VSS"]
    assert "nf=2" in lines["XMN1"] and "w=10" in lines["XMN1"]
    assert "nf=2" in lines["XMP1"] and "nf=1" in lines["XMP2"]
    assert "w=600" in lines["XMTAIL_0"] and "w=600" in lines["XMTAIL_1"]
    assert "m=3" in lines["XVARP_0"] and "m=2" in lines["XVARN_0"]


def test_group_without_schematic_device_fails():
    dummy = FINGERS.replace("X20 ", "X21 tail VSS tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\nX20 ")
    with pytest.raises(NetlistError, match="X21 .*fit no schematic device"):
        merger().rename(dummy, SCHEMATIC)


def test_longer_finger_fits_nothing():
    longer = FINGERS.replace("VSS sky130_fd_pr__nfet_01v8_lvt ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.15\nX1 ",
                             "VSS sky130_fd_pr__nfet_01v8_lvt ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.18\nX1 ")
    with pytest.raises(NetlistError, match="X0 .*l=0.18"):
        merger().rename(longer, SCHEMATIC)


def test_two_groups_claiming_one_name_fail():
    wider = FINGERS.replace("ps=5.58 w=5 l=0.15\nX1 ", "ps=5.58 w=6 l=0.15\nX1 ")
    with pytest.raises(NetlistError, match="both claim XMN1"):
        merger().rename(wider, SCHEMATIC)


def test_split_needs_as_many_schematic_instances():
    narrow = FINGERS.replace("w=300 l=2", "w=200 l=2")
    with pytest.raises(NetlistError, match="1 device.*2 schematic instances"):
        merger().rename(narrow, SCHEMATIC)


def test_bank_plate_joins_its_switch_through_the_drawn_path():
    text = ("X1 TP d0p sky130_fd_pr__cap_mim_m3_1 l=16 w=16\nX2 d0n g0 d0p VSS sky130_fd_pr__nfet_01v8 w=108 l=0.15\n"
            "C0 d0p VSS 1f\n.ends vco_core\n")
    lines = merger().bank_paths(text, {"d0p": 2.5}).splitlines()
    assert lines[0].split()[:3] == ["X1", "TP", "d0p_plate"]
    assert lines[1].split()[3] == "d0p" and lines[2] == "C0 d0p VSS 1f"
    assert lines[3] == "Rplate_d0p d0p_plate d0p 2.5000"


def test_bank_path_without_its_mim_fails():
    with pytest.raises(NetlistError, match="no bank MIM on d1n"):
        merger().bank_paths("X1 TP d0p sky130_fd_pr__cap_mim_m3_1 l=16 w=16\n.ends vco_core\n", {"d0p": 2.5, "d1n": 2.0})
