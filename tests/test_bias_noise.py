import shutil
from string import Template

import numpy as np
import pytest

from gadrect import bias_noise
from gadrect import isf_runner as runner
from gadrect import phase_noise as pn
from helpers import CASES, load

KT = pn.BOLTZMANN * 300.15
RESISTANCE = 10e6
CAPACITANCE = 20e-12
K = 50e6
OFFSETS = [1e5, 1e6]

# the tank of the control cases: 1.8 pF fixed and 4.947 nH, 1 V peak
INDUCTANCE = 4.947e-9
FIXED = 1.8e-12
SLOPE = 0.25e-12
CONTROL = 0.8
PERIOD = 2 * np.pi * np.sqrt(INDUCTANCE * (FIXED + SLOPE * CONTROL))


@pytest.fixture(scope="module")
def simulator():
    assert shutil.which(runner.NGSPICE), f"{runner.NGSPICE} not found, the estimator checks cannot run"


def deck(name, **values):
    return Template((CASES / f"{name}.cir").read_text()).substitute(values)


def oscillator(netlist, uic=True):
    return runner.Oscillator(netlist, "", ("tk", "0"), start=20 * PERIOD, period=PERIOD, uic=uic)


def closed_sensitivity(slope):
    total = FIXED + slope * CONTROL
    return -slope / (4 * np.pi * np.sqrt(INDUCTANCE) * total ** 1.5)


def filtered(tmp_path, parts, transfers=("iinject_rfilter",)):
    return bias_noise.weighted_noise(deck("rc_control"), "", parts, OFFSETS, tmp_path, "vsupply", list(transfers))


def test_rc_filter_against_closed_form(simulator, tmp_path):
    result = filtered(tmp_path, {"control": {"control": K}})
    hertz = np.array(OFFSETS)
    estimate = result.of(["rfilter"]) / (2 * hertz ** 2)
    closed = 2 * KT * K ** 2 / ((2 * np.pi) ** 2 * RESISTANCE * CAPACITANCE ** 2 * hertz ** 4)
    error = 10 * np.log10(estimate / closed)
    print(f"rc_filter_error_db = {error[0]:.4f} {error[1]:.4f}")
    assert np.all(np.abs(error) < 0.5)
    assert result.density["weighted"] == pytest.approx(result.of(["rfilter"]), rel=1e-9)
    assert result.transfers["iinject_rfilter"] == pytest.approx(K * RESISTANCE, rel=1e-6)
    pole = 1 / (2 * np.pi * RESISTANCE * CAPACITANCE)
    assert result.gain == pytest.approx(K / np.sqrt(1 + (hertz / pole) ** 2), rel=1e-6)


def test_two_correlated_paths_add_as_amplitudes(simulator, tmp_path):
    one = filtered(tmp_path / "one", {"control": {"control": K}})
    both = filtered(tmp_path / "both", {"control": {"control": K}, "copy": {"copy": K}})
    assert both.density["weighted"] == pytest.approx(4 * one.density["weighted"], rel=1e-6)
    assert both.density["copy"] == pytest.approx(one.density["weighted"], rel=1e-6)
    assert both.transfers["iinject_rfilter"] == pytest.approx(2 * one.transfers["iinject_rfilter"], rel=1e-6)


def test_swapped_sign_cancels_and_turns_the_transfer(simulator, tmp_path):
    one = filtered(tmp_path / "one", {"control": {"control": K}})
    swapped = filtered(tmp_path / "swapped", {"control": {"control": -K}})
    opposed = filtered(tmp_path / "opposed", {"control": {"control": K}, "copy": {"copy": -K}})
    assert swapped.transfers["iinject_rfilter"] == pytest.approx(-one.transfers["iinject_rfilter"], rel=1e-9)
    assert swapped.density["weighted"] == pytest.approx(one.density["weighted"], rel=1e-9)
    assert np.all(opposed.density["weighted"] < 1e-9 * one.density["weighted"])
    assert opposed.density["control"] == pytest.approx(one.density["weighted"], rel=1e-6)


@pytest.mark.parametrize("parts", [{}, {"control": {}}, {"control": {"control": np.nan}},
                                   {"control": {"control": 0.0}}, {"Control part": {"control": K}},
                                   {"weighted": {"control": K}}, {"control": {"nowhere": K}}])
def test_garbled_parts_fail(simulator, tmp_path, parts):
    with pytest.raises(runner.SimulationError):
        filtered(tmp_path, parts)


def test_garbled_sources_fail(simulator, tmp_path):
    with pytest.raises(runner.SimulationError):
        filtered(tmp_path / "transfer", {"control": {"control": K}}, ["inowhere"])
    without_ac = deck("rc_control").replace("ac 1", "")
    with pytest.raises(runner.SimulationError):
        bias_noise.weighted_noise(without_ac, "", {"control": {"control": K}}, OFFSETS, tmp_path / "ac", "vsupply")
    result = filtered(tmp_path / "prefix", {"control": {"control": K}})
    with pytest.raises(runner.SimulationError):
        result.of(["rnowhere"])
    with pytest.raises(runner.SimulationError):
        bias_noise.weighted_noise(deck("rc_control"), "", {"control": {"control": K}}, [0.0], tmp_path, "vsupply")


def test_element_parts_are_not_counted_twice():
    vectors = {"onoise_spectrum": [6.0], "onoise_r.x1.r2": [2.0], "onoise_r.x1.r2_thermal": [2.0],
               "onoise_r.x1.r2_1overf": [0.0], "onoise_m.x1.xm_0.msky130_fd_pr__nfet_01v8": [4.0],
               "onoise_m.x1.xm_0.msky130_fd_pr__nfet_01v8_id": [3.0],
               "onoise_m.x1.xm_0.msky130_fd_pr__nfet_01v8_1overf": [1.0]}
    assert bias_noise.element_densities(vectors) == {"x1.r2": 2.0, "x1.xm_0.msky130_fd_pr__nfet_01v8": 4.0}
    written = {"onoise.m.x1.xm_0.msky130_fd_pr__nfet_01v8": [4.0], "onoise.m.x1.xm_0.msky130_fd_pr__nfet_01v8.id": [3.0],
               "onoise.r.x1.r2": [2.0], "onoise.r.x1.r2.thermal": [2.0], "inoise_spectrum": [1.0]}
    assert bias_noise.element_densities(written) == {"x1.r2": 2.0, "x1.xm_0.msky130_fd_pr__nfet_01v8": 4.0}


def test_node_sensitivity_against_closed_form(simulator, tmp_path):
    netlist = deck("control_tank", slope=SLOPE, resistance="10k")
    found = runner.central_sensitivity(oscillator(netlist), {"iinject_ctl": (0.0, 1e-6)}, tmp_path, nodes=["ctl"],
                                       cycles=160, steps_per_cycle=200, jobs=2)["iinject_ctl"]
    closed = closed_sensitivity(SLOPE)
    print(f"node_k_mhz_per_v = {found.at('ctl') / 1e6:.4f}")
    print(f"node_k_closed_form_mhz_per_v = {closed / 1e6:.4f}")
    assert found.shift["ctl"] == pytest.approx(10e3, rel=1e-6)
    assert found.at("ctl") == pytest.approx(closed, rel=0.01)
    assert found.high < found.low


def test_node_sensitivity_follows_the_node_not_the_current(simulator, tmp_path):
    netlist = deck("control_tank", slope=SLOPE, resistance="20k")
    found = runner.central_sensitivity(oscillator(netlist), {"iinject_ctl": (0.0, 0.5e-6)}, tmp_path, nodes=["ctl"],
                                       cycles=160, steps_per_cycle=200, jobs=2)["iinject_ctl"]
    assert found.per_unit == pytest.approx(2 * 10e3 * closed_sensitivity(SLOPE), rel=0.01)
    assert found.at("ctl") == pytest.approx(closed_sensitivity(SLOPE), rel=0.01)


def test_node_sensitivity_turns_with_the_slope(simulator, tmp_path):
    netlist = deck("control_tank", slope=-SLOPE, resistance="10k")
    found = runner.central_sensitivity(oscillator(netlist), {"iinject_ctl": (0.0, 1e-6)}, tmp_path, nodes=["ctl"],
                                       cycles=160, steps_per_cycle=200, jobs=2)["iinject_ctl"]
    assert found.at("ctl") > 0
    assert found.at("ctl") == pytest.approx(closed_sensitivity(-SLOPE), rel=0.01)


def test_garbled_node_sensitivity_fails(simulator, tmp_path):
    netlist = deck("control_tank", slope=SLOPE, resistance="10k")
    for steps in ({}, {"iinject_ctl": (0.0, 0.0)}, {"iinject_ctl": (0.0, np.nan)}):
        with pytest.raises(runner.SimulationError):
            runner.central_sensitivity(oscillator(netlist), steps, tmp_path)
    with pytest.raises(runner.SimulationError):
        runner.central_sensitivity(oscillator(netlist), {"iinject_ctl": (0.0, 1e-6)}, tmp_path / "node",
                                   nodes=["nowhere"], cycles=20)
    still = runner.Sensitivity(1e6, 1.6e9, 1.6e9, {"ctl": 0.0})
    with pytest.raises(runner.SimulationError):
        still.at("ctl")
    with pytest.raises(runner.SimulationError):
        still.at("other")


def bench():
    return load("benches/phase_noise.py", "phase_noise_bench")


@pytest.mark.parametrize("parts, passes", [({"x": {"x": 1}, "y": {"y": 1}}, True), ({"x": {"x": 1}}, False)])
def test_reference_closure_catches_a_missed_path(simulator, tmp_path, parts, passes):
    network = deck("two_filters")
    netlist = deck("two_filters_tank") + "\n" + network
    steps = {"iinject_x": (0.0, 5e-9), "iinject_y": (0.0, 5e-9), "iinject_rreference": (0.0, 5e-6)}
    found = runner.central_sensitivity(oscillator(netlist, uic=False), steps, tmp_path / "running", nodes=["x", "y"],
                                       cycles=160, steps_per_cycle=200, jobs=2)
    node_k = {"x": found["iinject_x"].at("x"), "y": found["iinject_y"].at("y")}
    weights = {label: {node: node_k[node] for node in nodes} for label, nodes in parts.items()}
    weighted = bias_noise.weighted_noise(network, "", weights, OFFSETS, tmp_path / "network", "vsource",
                                         ["iinject_rreference"])
    injected = found["iinject_rreference"].per_unit
    if passes:
        ratio = bench().check_reference(injected, weighted.transfers["iinject_rreference"])
        assert ratio == pytest.approx(1, abs=0.02)
    else:
        with pytest.raises(SystemExit, match="reference closure"):
            bench().check_reference(injected, weighted.transfers["iinject_rreference"])


@pytest.mark.parametrize("direct, passes", [("0", True), ("0.05p", False)])
def test_feed_closure_catches_a_path_around_the_feed(simulator, tmp_path, direct, passes):
    netlist = deck("tune_feed_tank", direct=direct)
    steps = {"iinject_rtune": (0.0, 10e-6), "vtune": (0.8, 10e-3)}
    found = runner.central_sensitivity(oscillator(netlist), steps, tmp_path, cycles=160, steps_per_cycle=200,
                                       jobs=2)
    feed, kvco = found["iinject_rtune"].per_unit, found["vtune"].per_unit
    if passes:
        assert bench().check_feed(feed, kvco, 1e3) == pytest.approx(1, abs=0.01)
    else:
        with pytest.raises(SystemExit, match="feed closure"):
            bench().check_feed(feed, kvco, 1e3)


@pytest.mark.parametrize("injected, predicted", [(1.0, 1.11), (1.0, 0.89), (1.0, -1.0), (1.0, 2.0), (0.0, 1.0),
                                                 (np.nan, 1.0)])
def test_closure_outside_its_tolerance_fails(injected, predicted):
    with pytest.raises(pn.EstimateError):
        pn.closure(injected, predicted, 0.1)
    assert pn.closure(1.0, 1.09, 0.1) == pytest.approx(1.09)


def test_allowed_pin_density_gives_a_term_under_the_estimate():
    total, gain = 1e-12, 2e11
    for offset in OFFSETS:
        allowed = pn.allowed_density(total, gain, offset, 10)
        assert pn.slow_source(gain, allowed, offset) == pytest.approx(total / 10, rel=1e-12)
        assert pn.allowed_density(total, -gain, offset, 10) == pytest.approx(allowed, rel=1e-12)
        assert pn.allowed_density(total, 2 * gain, offset, 10) == pytest.approx(allowed / 4, rel=1e-12)
    for bad in ((0.0, gain), (total, 0.0), (np.nan, gain)):
        with pytest.raises(pn.EstimateError):
            pn.allowed_density(*bad, 1e5, 10)


def network(tmp_path, loss, keep_pair=False):
    module = bench()
    cells = Template((CASES / "tank_network.spice").read_text()).substitute(loss=loss)
    pair = module.netlist.Device("xmn1", ["tp", "tn"], "pair", {})
    fast = {} if keep_pair else {"xmn1": module.Source([pair], [], ())}
    means = {module.TP: 0.9, module.TN: 0.9, module.TAIL: 0.3}
    return module.network_conductance("", cells, "vdd vdd 0 dc 1.8\nxdut vdd 0 gadrect_vco", fast, means, 1.6e9,
                                      tmp_path)


def test_tank_network_counts_the_loss_around_the_pair(simulator, tmp_path):
    assert network(tmp_path / "one", "1k") == pytest.approx(1 / 1e3 + 1 / 4e3, rel=1e-4)
    assert network(tmp_path / "two", "500") == pytest.approx(2 / 1e3 + 1 / 4e3, rel=1e-4)
    with pytest.raises(SystemExit, match="tank network"):
        network(tmp_path / "pair", "1k", keep_pair=True)


def test_node_sensitivities_take_the_other_node_out():
    module = bench()
    sources = {"tail": "iinject_tail_gate", "varactor": "iinject_var_bias"}
    nodes = {"tail": "tg", "varactor": "vb"}
    truth = np.array([-180e6, -90e6])
    shifts = {"iinject_tail_gate": {"tg": 5e7, "vb": -3e6}, "iinject_var_bias": {"tg": 2e4, "vb": 4.5e7}}
    found = {source: runner.Sensitivity(float(truth @ [shift["tg"], shift["vb"]]), 0.0, 0.0, shift)
             for source, shift in shifts.items()}
    solved = module.node_sensitivities(found, sources, nodes)
    assert [solved["tail"], solved["varactor"]] == pytest.approx(truth, rel=1e-9)
    assert found["iinject_tail_gate"].at("tg") != pytest.approx(truth[0], rel=0.01)
    found["iinject_var_bias"] = runner.Sensitivity(1.0, 0.0, 0.0, {"tg": 5e7, "vb": -3e6})
    with pytest.raises(runner.SimulationError):
        module.node_sensitivities(found, sources, nodes)


def test_dc_transfer_drives_one_source_at_a_time(simulator, tmp_path):
    requests = {"filter": ("control", "iinject_rfilter")}
    alone = bias_noise.dc_transfers(deck("rc_control"), "", requests, tmp_path / "alone", others=["vsupply"])
    assert alone["filter"] == pytest.approx(RESISTANCE, rel=1e-6)
    both = bias_noise.dc_transfers(deck("rc_control"), "", requests, tmp_path / "both")
    assert both["filter"] == pytest.approx(RESISTANCE + 1, rel=1e-6)
    with pytest.raises(runner.SimulationError):
        bias_noise.dc_transfers(deck("rc_control"), "", {}, tmp_path / "none")
    with pytest.raises(runner.SimulationError):
        bias_noise.dc_transfers(deck("rc_control"), "", {"filter": ("nowhere", "iinject_rfilter")}, tmp_path / "node")
