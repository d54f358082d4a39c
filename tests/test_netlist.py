import pytest

from helpers import ROOT, load
from gadrect import netlist
from gadrect.netlist import NetlistError, Role

FLAT = (ROOT / "tests" / "cases" / "vco_core_flat.spice").read_text()
SCHEMATIC = (ROOT / "cells" / "vco_core.spice").read_text()


NFET, NFET_LVT, PFET_LVT = (f"sky130_fd_pr__{kind}" for kind in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"))
ROLES = {
    "xmn1": Role(NFET_LVT, "tp", "tail", gate="tn"),
    "xmn2": Role(NFET_LVT, "tn", "tail", gate="tp"),
    "xmp1": Role(PFET_LVT, "tp", "vdd", gate="tn"),
    "xmp2": Role(PFET_LVT, "tn", "vdd", gate="tp"),
    "xmtail": Role(NFET, "tail", "vss", gate="tail_gate"),
    **{f"xms{bit}": Role(NFET, f"d{bit}p", f"d{bit}n", gate=f"g{bit}") for bit in range(3)},
}

# the schematic as the merged extraction gives it: a pair drain behind a tree
# resistor, bias resistors renamed, their width in the model name, ends swapped
TREE = (SCHEMATIC.replace("XMN1 TP TN TAIL", "XMN1 tp_nmos TN TAIL")
        .replace("XRGP VAR_BIAS GP VSS sky130_fd_pr__res_high_po w=0.69 l=8.6",
                 "X376 GP VAR_BIAS VSS sky130_fd_pr__res_high_po_0p69 l=8.6\nRtree0 TP tp_nmos 0.4")
        .replace("XRREF IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=5.73 l=13",
                 "X80 NBIAS IBIAS VSS sky130_fd_pr__res_high_po_5p73 l=13"))


def bench():
    return load("benches/phase_noise.py", "phase_noise_bench")


def roles():
    return ROLES


def test_fingers_group_by_kind_and_nets():
    # the made-up extraction predates the tail gate filter, so its tail gates sit on nbias
    groups = netlist.find(FLAT, "vco_core", dict(roles(), xmtail=Role(NFET, "tail", "vss", gate="nbias")))
    names = {device: sorted(part.name for part in group) for device, group in groups.items()}
    assert names == {"xmn1": ["x0", "x1"], "xmn2": ["x2", "x3"], "xmp1": ["x5", "x6"], "xmp2": ["x7"],
                     "xmtail": ["x10", "x9"], "xms0": ["x12", "x13"], "xms1": ["x14"], "xms2": ["x15"]}


def test_schematic_has_one_device_a_role():
    groups = netlist.find(SCHEMATIC, "vco_core", roles())
    assert {device: [part.name for part in group] for device, group in groups.items()} == {
        "xmn1": ["xmn1"], "xmn2": ["xmn2"], "xmp1": ["xmp1"], "xmp2": ["xmp2"], "xmtail": ["xmtail_0", "xmtail_1"],
        "xms0": ["xms0"], "xms1": ["xms1"], "xms2": ["xms2"]}


def test_bank_coupling_sums_units():
    coupling = bench().bank_coupling(FLAT)
    unit = 2e-15 * 15.0 ** 2
    assert coupling["xms0"] == pytest.approx(unit)
    assert coupling["xms1"] == pytest.approx(2 * unit)
    assert coupling["xms2"] == pytest.approx(4 * unit)


def test_missing_role_fails():
    with pytest.raises(NetlistError, match="xmbias"):
        netlist.find(FLAT, "vco_core", {"xmbias": Role("sky130_fd_pr__nfet_01v8", "nbias", "vss", gate="vref")})


def test_wrong_kit_name_matches_nothing():
    with pytest.raises(NetlistError):
        netlist.find(FLAT, "vco_core", {"xmn1": Role("nokit_nfet", "tp", "tail", gate="tn")})


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="0 definitions"):
        netlist.devices(FLAT, "lo_buffer")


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


DRAWN = """.subckt vco_core TP TN VDD VSS TAIL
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
    aliases = netlist.drawn_nets(DRAWN, "vco_core")
    assert aliases == {"tp": "tp", "tp_trunk": "tp", "tp_nmos": "tp", "tp_b2_0": "tp", "tn": "tn", "tn_ngate": "tn"}
    role = {"xmn1": Role("sky130_fd_pr__nfet_01v8_lvt", "tp", "tail", gate="tn")}
    assert [device.name for device in netlist.find(DRAWN, "vco_core", role)["xmn1"]] == ["xmn1"]


def test_pins_joined_by_drawn_resistors_fail():
    with pytest.raises(NetlistError, match="joined"):
        netlist.drawn_nets(DRAWN.replace("Rfloat0", "Rshort tp_trunk tn 1\nRfloat0"), "vco_core")


def test_named_finds_the_fingers_of_one_device():
    assert [device.name for device in netlist.named(SCHEMATIC, "vco_core", "xmtail")] == ["xmtail_0", "xmtail_1"]
    assert [device.name for device in netlist.named(SCHEMATIC, "vco_core", "XMN1")] == ["xmn1"]
    with pytest.raises(NetlistError, match="xms1"):
        netlist.named(SCHEMATIC.replace("XMS1 ", "XMS10 "), "vco_core", "xms1")


def test_named_without_a_device_fails():
    with pytest.raises(NetlistError, match="xmbias"):
        netlist.named(SCHEMATIC, "vco_core", "xmbias")


def test_joining_reads_either_end_and_the_width_in_the_model():
    found = netlist.joining(TREE, "vco_core", "sky130_fd_pr__res_high_po", ("var_bias", "gp"))
    assert [device.name for device in found] == ["x376"]
    found = netlist.joining(TREE, "vco_core", "sky130_fd_pr__res_high_po", ("nbias", "ibias"))
    assert [device.name for device in found] == ["x80"]
    with pytest.raises(NetlistError):
        netlist.joining(TREE, "vco_core", "sky130_fd_pr__res_high_po", ("vref", "tp"))


def test_flat_names_follow_ports_up_to_the_top():
    top = (ROOT / "cells" / "gadrect_vco.spice").read_text()
    flat = netlist.flat_names(SCHEMATIC + top + "xdut vdd 0 ibias vtune b2 b1 b0 lop lon vlob gadrect_vco\n",
                              "xdut.xcore")
    assert [flat(net) for net in ("TP", "tail", "NBIAS", "ibias", "vss", "vdd", "gp")] == [
        "xdut.tp", "xdut.xcore.tail", "xdut.nbias", "ibias", "0", "vdd", "xdut.xcore.gp"]
    with pytest.raises(NetlistError):
        netlist.flat_names(SCHEMATIC + top, "xdut.xcore")


def test_group_probe_moves_the_shared_end_of_every_finger():
    groups = {"xmtail": netlist.named(SCHEMATIC, "vco_core", "xmtail"),
              "xrgp": netlist.joining(TREE, "vco_core", "sky130_fd_pr__res_high_po", ("var_bias", "gp"))}
    swapped = TREE.replace("XMTAIL_1 TAIL TAIL_GATE VSS VSS", "XMTAIL_1 VSS TAIL_GATE TAIL VSS")
    probed, sources = netlist.insert_group_probes(swapped, "vco_core", groups)
    lines = {line.split()[0]: line.split() for line in probed.splitlines() if line.strip()}
    assert lines["xmtail_0"][1:5] == ["tail_probe_xmtail", "tail_gate", "vss", "vss"]
    assert lines["xmtail_1"][1:5] == ["vss", "tail_gate", "tail_probe_xmtail", "vss"]
    assert lines["x376"][1:4] == ["gp_probe_xrgp", "var_bias", "vss"]
    assert lines["vprobe_xmtail"] == ["vprobe_xmtail", "tail_probe_xmtail", "tail", "0"]
    assert sources == {"xmtail": ("vprobe_xmtail", "tail"), "xrgp": ("vprobe_xrgp", "gp")}


def test_fingers_with_no_common_end_fail():
    group = netlist.named(SCHEMATIC.replace("XMTAIL_1 TAIL TAIL_GATE VSS", "XMTAIL_1 TAILX TAIL_GATE VSSX"), "vco_core", "xmtail")
    with pytest.raises(NetlistError, match="share no end"):
        netlist.insert_group_probes(SCHEMATIC, "vco_core", {"xmtail": group})


def sources(cells):
    from gadrect import circuit
    return bench().core_sources(cells, circuit.stimuli(1.8, 4, 0.8))


@pytest.mark.parametrize("cells", [SCHEMATIC, TREE])
def test_bench_holds_every_terminal_read_from_the_netlist(cells):
    fast, slow, _ = sources(cells)
    first = "xdut.xcore.tp_nmos" if cells is TREE else "xdut.tp"
    assert fast["xmn1"].terminals == [first, "xdut.tn", "xdut.xcore.tail"]
    assert fast["xmn1"].ends == (first, "xdut.xcore.tail")
    assert fast["xmtail"].terminals == ["xdut.xcore.tail", "xdut.xcore.tail_gate"]
    assert fast["xmtail"].ends == ("xdut.xcore.tail", "0")
    assert fast["xms0"].terminals == ["xdut.xcore.d0p", "xdut.xcore.g0", "xdut.xcore.d0n"]
    assert "vdd" in fast["xmp1"].terminals
    assert slow["xmref"].ends == ("xdut.nbias", "0")
    assert set(slow["xrref"].ends) == {"ibias", "xdut.nbias"}
    assert slow["xrvref"].ends == ("ibias", "xdut.vref")
    assert slow["xrgp"].ends == ("xdut.xcore.var_bias", "xdut.xcore.gp")
    assert slow["xrgn"].ends == ("xdut.xcore.var_bias", "xdut.xcore.gn")
    assert slow["xmft"].ends == ("xdut.xcore.tail_gate", "xdut.nbias")
    assert slow["xmfv"].ends == ("xdut.vref", "xdut.xcore.var_bias")
    assert "xdut.xcore.tail_gate" in bench().held_nodes(fast.values())


def test_bench_stops_on_a_missing_or_wrong_device():
    with pytest.raises(SystemExit, match="xrgn|gn"):
        sources(SCHEMATIC.replace("XRGN VAR_BIAS GN", "XRGN VAR_BIAS GX"))
    with pytest.raises(SystemExit, match="xmref"):
        sources(SCHEMATIC.replace("XMREF ", "XMDIODE "))
    with pytest.raises(SystemExit, match="not sky130_fd_pr__nfet_01v8_lvt"):
        sources(SCHEMATIC.replace("XMN1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8_lvt", "XMN1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8"))
