import re
import subprocess

import numpy as np
import pytest

import helpers
from gadrect import measure, model_fit
from gadrect.model_fit import BlockRun, FitError

VDD = 1.8
IBIAS = 500e-6

# a made-up bank: each code its own s-curve, so a swapped order or a factor shows
TRUE = {code: (1.70e9 - 38e6 * code, 30e6 + 1e6 * code, 0.9 + 0.01 * code, 0.25 + 0.01 * code)
        for code in model_fit.CODES}
AMPLITUDE = {code: 0.74 - 0.004 * code for code in model_fit.CODES}
PUSHING = -12.5e6


def curve(code, vtune):
    middle, span, centre, width = TRUE[code]
    return middle + span * np.tanh((vtune - centre) / width)


def synthetic_runs():
    runs = {}
    for code in model_fit.CODES:
        for index, vtune in enumerate(model_fit.FIT_VTUNE):
            runs[code, vtune] = BlockRun(curve(code, vtune), AMPLITUDE[code], 7.7e-3 + 1e-5 * index, 1.2 + 0.01 * code)
    low = BlockRun(curve(4, 0.55) - 0.05 * PUSHING, 0.73, 7.6e-3, 1.2)
    high = BlockRun(curve(4, 0.55) + 0.05 * PUSHING, 0.73, 7.8e-3, 1.2)
    return runs, low, high


def fitted():
    runs, low, high = synthetic_runs()
    return model_fit.fit(runs, VDD, low, high, 0.05, IBIAS)


def test_fit_returns_each_code_its_own_curve():
    parameters = fitted()
    for code in model_fit.CODES:
        assert np.allclose(parameters.curves[code], TRUE[code], rtol=1e-5, atol=0)
        assert parameters.amplitudes[code] == pytest.approx(AMPLITUDE[code], rel=1e-12)
        assert parameters.frequency(code, 0.8) == pytest.approx(curve(code, 0.8), abs=1e3)
        middle, span, centre, width = TRUE[code]
        assert parameters.kvco(code, centre) == pytest.approx(span / width, rel=1e-5)
    assert parameters.residual < 1e3


def test_fit_pushing_supply_and_bias_pin():
    parameters = fitted()
    assert parameters.pushing == pytest.approx(PUSHING, rel=1e-6)
    assert parameters.frequency(4, 0.55, VDD + 0.1) - parameters.frequency(4, 0.55) == pytest.approx(0.1 * PUSHING)
    assert parameters.idd == pytest.approx(7.7e-3 + 1.5e-5 - IBIAS, rel=1e-9)
    assert parameters.r_ibias == pytest.approx((1.2 + 0.035) / IBIAS, rel=1e-9)


def test_s_curve_through_points_in_any_order_and_its_limits():
    vtunes = [1.3, 0.3, 1.05, 0.55]
    values = [1.6e9 + 20e6 * np.tanh((vtune - 0.95) / 0.3) for vtune in vtunes]
    found, residual = model_fit.fit_curve(vtunes, values)
    assert np.allclose(found, (1.6e9, 20e6, 0.95, 0.3), rtol=1e-6)
    assert residual < 1e3

    # a falling code, and a bump no s-curve passes through
    with pytest.raises(FitError, match="does not rise"):
        model_fit.fit_curve(vtunes, values[::-1])
    _, residual = model_fit.fit_curve([0.3, 0.55, 1.05, 1.3], [1.60e9, 1.64e9, 1.61e9, 1.62e9])
    assert residual > 1e6
    with pytest.raises(FitError, match="four distinct"):
        model_fit.fit_curve([0.3, 0.3, 1.05, 1.3], values)


def test_fit_refuses_missing_extra_garbled_and_check_point_runs():
    runs, low, high = synthetic_runs()
    missing = dict(runs)
    del missing[5, 1.05]
    with pytest.raises(FitError, match="missing"):
        model_fit.fit(missing, VDD, low, high, 0.05, IBIAS)
    checked = dict(runs)
    checked[2, model_fit.CHECK_VTUNE] = runs[2, 0.55]
    with pytest.raises(FitError, match="check point"):
        model_fit.fit(checked, VDD, low, high, 0.05, IBIAS)
    extra = dict(runs)
    extra[8, 0.3] = runs[7, 0.3]
    with pytest.raises(FitError, match="does not use"):
        model_fit.fit(extra, VDD, low, high, 0.05, IBIAS)
    for garbled in (BlockRun(float("nan"), 0.7, 7e-3, 1.2), BlockRun(1.6e9, -0.7, 7e-3, 1.2)):
        broken = dict(runs)
        broken[0, 0.3] = garbled
        with pytest.raises(FitError, match="code 0 at 0.3"):
            model_fit.fit(broken, VDD, low, high, 0.05, IBIAS)
    with pytest.raises(FitError, match="pushing low"):
        model_fit.fit(runs, VDD, BlockRun(float("inf"), 0.7, 7e-3, 1.2), high, 0.05, IBIAS)


def test_card_holds_every_parameter_of_the_verilog_a():
    card = fitted().card("gadrect_vco_card", "test card")
    values = dict(re.findall(r"(\w+)=(\S+)", card))
    source = (helpers.ROOT / "model" / "gadrect_vco.va").read_text()
    declared = set(re.findall(r"(\w+)\s*=\s*[-\d.]+(?:e[-+]?\d+)?(?:\s+from\s+[\[(][^\])]*[\])])?\s*[,;]", source))
    fitted_names = set(values)
    assert fitted_names <= declared
    assert {f"v_width{code}" for code in model_fit.CODES} <= fitted_names
    assert float(values["f_span6"]) == pytest.approx(TRUE[6][1], rel=1e-5)
    assert float(values["amp2"]) == pytest.approx(AMPLITUDE[2], rel=1e-6)


def test_coverage_of_fitted_curves():
    parameters = fitted()
    margin, where = model_fit.coverage(parameters)
    ranges = {code: sorted((curve(code, 0.3), curve(code, 1.3))) for code in model_fit.CODES}
    expected, _ = measure.coverage_margin(ranges)
    assert margin == pytest.approx(expected, abs=1e3)
    assert 1.55e9 <= where <= 1.65e9

    # narrow codes leave gaps between them, which show as a loss
    for code in (0, 1, 2):
        parameters.curves[code] = (1.74e9 - 80e6 * code, 5e6, 0.9, 0.3)
    assert model_fit.coverage(parameters)[0] < 0


def test_agreement_picks_the_worst_code_in_either_order():
    transistors = {code: 1.5e9 + 40e6 * code for code in model_fit.CODES}
    model = dict(transistors)
    model[2] = transistors[2] * 1.01
    model[6] = transistors[6] * 0.98
    assert model_fit.agreement(model, transistors) == (pytest.approx(2.0), 6)
    model[2], model[6] = transistors[2] * 1.03, transistors[6] * 0.99
    assert model_fit.agreement(model, transistors) == (pytest.approx(3.0), 2)
    del model[7]
    with pytest.raises(FitError):
        model_fit.agreement(model, transistors)
    with pytest.raises(FitError):
        model_fit.agreement(transistors | {3: float("nan")}, transistors)


def run_model(folder, supply, stop, step, vtune=0.55):
    """The model alone, code 3, its outputs on 10 kohm; returns the waveform rows and the log."""
    osdi = folder / "gadrect_vco.osdi"
    subprocess.run(["openvaf", str(helpers.ROOT / "model" / "gadrect_vco.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (folder / "card.spice").write_text(fitted().card("card", "test card"))
    deck = ["* model alone", ".include card.spice", f"vdd vdd 0 dc {supply}", "ibias vdd ibias dc 500u",
            f"vtune vtune 0 dc {vtune}", "vb2 b2 0 dc 0", f"vb1 b1 0 dc {supply}", f"vb0 b0 0 dc {supply}",
            "vlob vlob 0 dc 0.5", "rlop lop vlob 10k", "rlon lon vlob 10k",
            "ndut vdd 0 ibias vtune b2 b1 b0 lop lon vlob card",
            ".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "set numdgt=15", f"tran {step:.6e} {stop:.6e}",
            "wrdata wave.txt v(lop) v(lon) v(ibias) i(vdd)", ".endc", ".end", ""]
    (folder / "model.cir").write_text("\n".join(deck))
    log = subprocess.run(["ngspice", "-b", "model.cir"], cwd=folder, check=True, capture_output=True, text=True)
    return np.loadtxt(folder / "wave.txt", skiprows=1), log.stdout + log.stderr


def test_verilog_a_follows_its_card(tmp_path):
    parameters = fitted()
    supply = VDD + 0.1
    stop = 30 / 1.6e9
    rows, log = run_model(tmp_path, supply, stop, stop / 3000)
    assert "singular" not in log.lower()
    time, lo = rows[:, 0], rows[:, 1] - rows[:, 2]
    expected = parameters.frequency(3, 0.55, supply)
    assert measure.frequency(time, lo, "rise", 20, live_cycles=20) == pytest.approx(expected, rel=1e-5)
    assert measure.final_swing(time, lo, "rise", live_cycles=20) / 2 == pytest.approx(AMPLITUDE[3], rel=1e-3)
    assert rows[-1, 3] == pytest.approx(IBIAS * parameters.r_ibias, rel=1e-6)
    assert -rows[-1, 4] == pytest.approx(parameters.idd + IBIAS, rel=1e-6)


def test_verilog_a_holds_its_carrier_with_a_coarse_step(tmp_path):
    rows, _ = run_model(tmp_path, VDD, 100e-9, 1e-9, vtune=1.3)
    time, lo = rows[:, 0], rows[:, 1] - rows[:, 2]
    expected = fitted().frequency(3, 1.3)
    assert measure.frequency(time, lo, "rise", 100, live_cycles=100) == pytest.approx(expected, rel=1e-3)
