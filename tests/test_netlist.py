import pytest

from helpers import ROOT, load
from gadrect import netlist
from gadrect.netlist import NetlistError, Role

FLAT = (ROOT / "tests" / "cases" / "vco_core_flat.spice").read_text()
SCHEMATIC = (ROOT / "cells" / "vco_core.spice").read_text()


def bench():
    return load("benches/phase_noise.py", "phase_noise_bench")


def roles():
    return {device: role for device, (role, _) in bench().DEVICES.items()}


def test_fingers_group_by_kind_and_nets():
    groups = netlist.find(FLAT, "vco_core", roles())
    names = {device: sorted(part.name for part in group) for device, group in groups.items()}
    assert names == {"xmn1": ["x0", "x1"], "xmn2": ["x2", "x3"], "xmp1": ["x5", "x6"], "xmp2": ["x7"],
                     "xmtail": ["x10", "x9"], "xms0": ["x12", "x13"], "xms1": ["x14"], "xms2": ["x15"]}


def test_schematic_has_one_device_a_role():
    groups = netlist.find(SCHEMATIC, "vco_core", roles())
    assert {device: [part.name for part in group] for device, group in groups.items()} == {
        "xmn1": ["xmn1"], "xmn2": ["xmn2"], "xmp1": ["xmp1"], "xmp2": ["xmp2"], "xmtail": ["xmtail_0", "xmtail_1"],
        "xms0": ["xms0"], "xms1": ["xms1"], "xms2": ["xms2"]}


def test_probe_moves_only_the_channel_end_on_its_net():
    probed, sources = netlist.insert_probes(FLAT, "vco_core", roles())
    lines = {line.split()[0]: line.split() for line in probed.splitlines() if line.strip()}
    # x1 lists the tail first, so its source moves; x2's gate stays on tp
    assert lines["x0"][1:5] == ["tp_probe_xmn1", "tn", "tail", "vss"]
    assert lines["x1"][1:5] == ["tail", "tn", "tp_probe_xmn1", "vss"]
    assert lines["x2"][1:5] == ["tn_probe_xmn2", "tp", "tail", "vss"]
    assert lines["x13"][1:5] == ["d0n", "g0", "d0p_probe_xms0", "vss"]
    assert lines["x4"][1:5] == ["tail", "vss", "tail", "vss"]
    assert lines["vprobe_xmn1"] == ["vprobe_xmn1", "tp_probe_xmn1", "tp", "0"]
    assert sources["xmtail"] == "vprobe_xmtail"
    assert sum(line.startswith("vprobe_") for line in probed.splitlines()) == 8


def test_probed_netlist_keeps_every_other_line():
    probed, _ = netlist.insert_probes(FLAT, "vco_core", roles())
    kept = {line.split()[0] for line in probed.splitlines() if line.strip() and not line.startswith("*")}
    assert {"x4", "x8", "x11", "x16", "x21", "x22", "cw0", "rtie0", ".ends"} <= kept


def test_bank_coupling_sums_units():
    coupling = bench().bank_coupling(FLAT)
    unit = 2e-15 * 15.0 ** 2
    assert coupling["xms0"] == pytest.approx(unit)
    assert coupling["xms1"] == pytest.approx(2 * unit)
    assert coupling["xms2"] == pytest.approx(4 * unit)


def test_bench_probes_name_the_core_instance():
    _, probes = bench().probe_devices(FLAT)
    assert probes["xms2"] == "v.xdut.xcore.vprobe_xms2"


def test_missing_role_fails():
    with pytest.raises(NetlistError, match="xmbias"):
        netlist.find(FLAT, "vco_core", {"xmbias": Role("sky130_fd_pr__nfet_01v8", "nbias", "vss", gate="vref")})


def test_wrong_kit_name_matches_nothing():
    with pytest.raises(NetlistError):
        netlist.find(FLAT, "vco_core", {"xmn1": Role("nokit_nfet", "tp", "tail", gate="tn")})


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="0 definitions"):
        netlist.devices(FLAT, "lo_buffer")


def test_bench_stops_on_an_unknown_core():
    with pytest.raises(SystemExit):
        bench().probe_devices(FLAT.replace("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"))


def test_schematic_varactors_fold_into_one_a_side():
    fingers = sum(netlist.VARACTOR in line for line in SCHEMATIC.splitlines())
    folded, count = netlist.merge_varactors(SCHEMATIC)
    assert count == fingers
    varactors = [line.split() for line in folded.splitlines() if netlist.VARACTOR in line]
    side = f"m={fingers // 2}"
    assert sorted((words[1], words[-1]) for words in varactors) == [("GN", side), ("GP", side)]


def test_varactor_with_a_multiplier_fails():
    with pytest.raises(NetlistError):
        netlist.merge_varactors("x1 g w 0 sky130_fd_pr__cap_var_lvt w=10 l=1 m=2\n")


TREE = """.subckt vco_core TP TN VDD VSS TAIL
Rtp_trunk TP tp_trunk 0.01
Rtp_nmos tp_trunk tp_nmos 0.2
Rtn_ngate TN tn_ngate 0.3
Rtp_b2 tp_trunk tp_b2_0 0.05
Rfloat0 net_7 0 1e15
XMN1 tp_nmos tn_ngate tail VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32
XMN2 tail tp tn VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32
.ends
"""


def test_tree_branches_count_as_their_pin():
    aliases = netlist.drawn_nets(TREE, "vco_core")
    assert aliases == {"tp": "tp", "tp_trunk": "tp", "tp_nmos": "tp", "tp_b2_0": "tp", "tn": "tn", "tn_ngate": "tn"}
    role = {"xmn1": Role("sky130_fd_pr__nfet_01v8_lvt", "tp", "tail", gate="tn")}
    assert [device.name for device in netlist.find(TREE, "vco_core", role)["xmn1"]] == ["xmn1"]


def test_tree_probe_sits_on_the_device_branch():
    role = {"xmn1": Role("sky130_fd_pr__nfet_01v8_lvt", "tp", "tail", gate="tn")}
    probed, _ = netlist.insert_probes(TREE, "vco_core", role)
    lines = {line.split()[0]: line.split() for line in probed.splitlines() if line.strip()}
    assert lines["xmn1"][1:3] == ["tp_nmos_probe_xmn1", "tn_ngate"]
    assert lines["vprobe_xmn1"] == ["vprobe_xmn1", "tp_nmos_probe_xmn1", "tp_nmos", "0"]


def test_pins_joined_by_drawn_resistors_fail():
    with pytest.raises(NetlistError, match="joined"):
        netlist.drawn_nets(TREE.replace("Rfloat0", "Rshort tp_trunk tn 1\nRfloat0"), "vco_core")
