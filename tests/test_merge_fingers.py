import pytest

from helpers import ROOT, load
from gadrect.netlist import NetlistError

FINGERS = (ROOT / "tests" / "cases" / "vco_core_fingers.spice").read_text()
SCHEMATIC = (ROOT / "tests" / "cases" / "vco_core_fingers_schematic.spice").read_text()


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
    longer = FINGERS.replace("VSS sky130_fd_pr__nfet_01v8_lvt ad=0.73 pd=5.58 as=0.61 ps=5.22 w=5 l=0.15\nX1 ",
                             "VSS sky130_fd_pr__nfet_01v8_lvt ad=0.73 pd=5.58 as=0.73 ps=5.58 w=5 l=0.18\nX1 ")
    with pytest.raises(NetlistError, match="X0 .*l=0.18"):
        merger().rename(longer, SCHEMATIC)


def test_two_groups_claiming_one_name_fail():
    wider = FINGERS.replace("ps=5.22 w=5 l=0.15\nX1 ", "ps=5.22 w=6 l=0.15\nX1 ")
    with pytest.raises(NetlistError, match="both claim XMN1"):
        merger().rename(wider, SCHEMATIC)


def test_split_needs_as_many_schematic_instances():
    narrow = FINGERS.replace("w=300 l=2", "w=200 l=2")
    with pytest.raises(NetlistError, match="1 device.*2 schematic instances"):
        merger().rename(narrow, SCHEMATIC)


def test_capacitor_units_split_among_their_schematic_instances():
    units = "".join(f"XCFV_{unit} VSS VB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2\n" for unit in range(3))
    fingers = "".join(f"X{30 + index} VSS vb VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 "
                      f"w=10 l=10\n" for index in range(6))
    text = merger().rename(FINGERS.replace("C0 ", fingers + "C0 "), SCHEMATIC.replace(".ends", units + ".ends"))[0]
    lines = instances(text)
    for unit in range(3):
        assert parameters(lines[f"XCFV_{unit}"]) == pytest.approx({"w": 20, "l": 10, "nf": 2, "ad": 2.9, "as": 2.9,
                                                                  "pd": 21.16, "ps": 21.16})


def test_capacitor_units_of_another_width_still_fail():
    units = "".join(f"XCFV_{unit} VSS VB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=10 nf=2\n" for unit in range(3))
    fingers = "".join(f"X{30 + index} VSS vb VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 "
                      f"w=10 l=10\n" for index in range(6))
    with pytest.raises(NetlistError, match="1 device.*3 schematic instances"):
        merger().rename(FINGERS.replace("C0 ", fingers + "C0 "), SCHEMATIC.replace(".ends", units + ".ends"))


def parameters(words):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words if "=" in word}


def test_merged_areas_and_perimeters_are_the_fingers_sums():
    lines = instances(merger().rename(FINGERS, SCHEMATIC)[0])
    # X1 is written source first, so its ad and pd belong to XMN1's source
    assert parameters(lines["XMN1"]) == pytest.approx({"w": 10, "l": 0.15, "nf": 2, "ad": 1.46, "as": 1.22,
                                                       "pd": 11.16, "ps": 10.44})
    assert parameters(lines["XMN2"]) == pytest.approx({"w": 5, "l": 0.15, "nf": 1, "ad": 0.73, "as": 0.73,
                                                       "pd": 5.58, "ps": 5.58})
    for name in ("XMTAIL_0", "XMTAIL_1"):
        assert parameters(lines[name]) == pytest.approx({"w": 600, "l": 2, "nf": 2, "ad": 90, "as": 90,
                                                         "pd": 604, "ps": 604})
    assert parameters(lines["XMS0"]) == pytest.approx({"w": 12, "l": 0.15, "nf": 2, "ad": 1.98, "as": 1.98,
                                                       "pd": 12.66, "ps": 12.66})


@pytest.mark.parametrize("name", ["m", "mult", "M", "nrd"])
def test_finger_parameter_that_is_not_carried_stops_the_merge(name):
    extra = FINGERS.replace("ps=5.33 w=5 l=0.35\nX4 ", f"ps=5.33 w=5 l=0.35 {name}=2\nX4 ")
    assert extra != FINGERS
    with pytest.raises(NetlistError, match=f"X3 has {name.lower()}, which merging does not carry over"):
        merger().rename(extra, SCHEMATIC)


def test_merged_width_must_match_the_schematic():
    wider = SCHEMATIC.replace("XMP2 TN TP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 ", "XMP2 TN TP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 ")
    assert wider != SCHEMATIC
    with pytest.raises(NetlistError, match="XMP2 is merged as w=5 with 1 fingers, but its schematic instance has w=6 and 1"):
        merger().rename(FINGERS, wider)


def test_merged_finger_count_must_match_the_schematic():
    more = SCHEMATIC.replace("w=12 l=0.15 nf=2", "w=12 l=0.15 nf=3")
    assert more != SCHEMATIC
    with pytest.raises(NetlistError, match="XMS0 is merged as w=12 with 2 fingers, but its schematic instance has w=12 and 3"):
        merger().rename(FINGERS, more)


def test_varactor_count_must_match_the_schematic():
    fewer = SCHEMATIC.replace("XVARP_2 GP VTUNE VSS sky130_fd_pr__cap_var_lvt w=10 l=1\n", "")
    with pytest.raises(NetlistError, match="XVARP_0 is merged as w=10 with 3 fingers, but its schematic instance has w=10 and 2"):
        merger().rename(FINGERS, fewer)


TREE = {"lines": ["Rtp_nmos_m4 TP tp_nmos 0.5", "Rtp_cc0_m4 TP tp_cc0 0.2"],
        "attached": {"XMN1": {"TP": "tp_nmos"}}, "mims": [{"top": "TP", "bottom": "gp", "nodes": ["tp_cc0", "gp"]}]}


def test_tank_tree_moves_devices_to_their_branches():
    text = merger().rename(FINGERS, SCHEMATIC, TREE)[0]
    lines = instances(text)
    assert lines["XMN1"][1:5] == ["tp_nmos", "TN", "tail", "VSS"]
    assert lines["XMP1"][1:5] == ["TP", "TN", "VDD", "VDD"]
    assert lines["X19"][1:3] == ["tp_cc0", "gp"]
    assert lines["C0"][1] == "TP"
    body = text.splitlines()
    assert body[-3:] == TREE["lines"] + [".ends vco_core"]


def test_tank_tree_naming_a_missing_device_fails():
    tree = dict(TREE, attached={"XMN9": {"TP": "tp_nmos"}})
    with pytest.raises(NetlistError, match="not in the merged netlist \\(XMN9\\)"):
        merger().rename(FINGERS, SCHEMATIC, tree)


def test_tank_tree_with_more_mims_than_extracted_fails():
    tree = dict(TREE, mims=TREE["mims"] * 2)
    with pytest.raises(NetlistError, match="more MIM units than extracted \\(tp to gp\\)"):
        merger().rename(FINGERS, SCHEMATIC, tree)


CHAIN = ["Ra tp n1 0.5 tc1={ta} tc2={qa} scale={ka/0.5}",
         "Rb n1 n2 0.25 tc1={tb} tc2={qb}",
         "Rc n2 dev 2 scale={kc/2}",
         "Rd dev side 1 tc1={ta}",
         "Re dev side 3 tc1={tb}"]
PARAMS = {"ta": 3e-3, "qa": 1e-6, "tb": -1e-3, "qb": 2e-6, "ka": 0.7, "kc": 1.9}


def resistance(line, delta):
    values = dict(word.split("=", 1) for word in line.split()[4:])
    scope = dict(PARAMS)

    def number(key, default):
        return eval(values[key].strip("{}"), {}, scope) if key in values else default

    return float(line.split()[3]) * number("scale", 1) * (1 + number("tc1", 0) * delta + number("tc2", 0) * delta ** 2)


def test_series_runs_become_one_resistor_at_every_temperature():
    reduced = merger().series_reduced(CHAIN, {"tp", "dev", "side"})
    assert len(reduced) == 3 and reduced[0].split()[:3] == ["Ra", "tp", "dev"]
    assert reduced[1:] == CHAIN[3:]
    for delta in (-67, 0, 58):
        assert resistance(reduced[0], delta) == pytest.approx(sum(resistance(line, delta) for line in CHAIN[:3]))


def test_series_reduction_keeps_a_node_that_the_netlist_uses():
    reduced = merger().series_reduced(CHAIN, {"tp", "n1", "dev", "side"})
    assert [line.split()[:3] for line in reduced[:2]] == [["Ra", "tp", "n1"], ["Rb", "n1", "dev"]]


def test_series_reduction_stops_on_a_parameter_it_cannot_sum():
    with pytest.raises(NetlistError, match="cannot be summed"):
        merger().series_reduced(["Ra tp n1 0.5 m=2", "Rb n1 dev 1"], {"tp", "dev"})
