import numpy as np
import pytest

from gadrect import phase_noise as pn
from gadrect.phase_noise import EstimateError

PERIOD = 625e-12
PHASES = 32
SHARE = 0.01


def isf_shape(phase):
    return 0.8 * np.cos(phase) + 0.25 + 0.1 * np.sin(2 * phase)


def kicked_runs(even=3.0, tau=0.5 * PERIOD):
    """Crossings of a reference and of +q and -q runs with a known ISF.

    Each kick moves later crossings by its settled advance through a fast
    exponential, and ``even`` adds a shift that keeps its sign with the charge.
    """
    first = 1e-9
    reference = first + PERIOD * np.arange(13 * (PHASES + 2))
    phase = 2 * np.pi * (np.arange(PHASES) + 0.5) / PHASES
    kicks = first + PERIOD * (12 * (np.arange(PHASES) + 1) + (np.arange(PHASES) + 0.5) / PHASES)
    odd = isf_shape(phase) * SHARE * PERIOD / (2 * np.pi)
    common = even * SHARE ** 2 * PERIOD

    def run(advance):
        shift = np.zeros_like(reference)
        for moment, amount in zip(kicks, advance):
            after = reference > moment
            shift[after] += amount * (1 - np.exp(-(reference[after] - moment) / tau))
        return reference - shift

    return reference, run(odd + common), run(-odd + common), kicks, phase


def test_isf_recovers_known_shape():
    reference, positive, negative, kicks, phase = kicked_runs()
    isf = pn.isf_from_kicks(reference, positive, negative, kicks, SHARE * 2e-12, 2e-12)
    assert np.allclose(isf.phase, phase, atol=1e-9)
    assert np.allclose(isf.gamma, isf_shape(phase), atol=1e-6)
    assert np.allclose(isf.even, 2 * np.pi * 3.0 * SHARE, atol=1e-6)
    assert isf.mean() == pytest.approx(0.25, abs=1e-6)
    assert isf.rms() ** 2 == pytest.approx(0.25 ** 2 + 0.8 ** 2 / 2 + 0.1 ** 2 / 2, abs=1e-6)
    assert isf.period == pytest.approx(PERIOD, rel=1e-12)


def test_isf_sign_follows_the_runs():
    reference, positive, negative, kicks, phase = kicked_runs()
    swapped = pn.isf_from_kicks(reference, negative, positive, kicks, SHARE * 2e-12, 2e-12)
    assert np.allclose(swapped.gamma, -isf_shape(phase), atol=1e-6)
    # a kick that delays the crossings has negative gamma at that phase
    assert swapped.gamma[0] < 0 and positive[-1] < reference[-1]


def test_isf_scales_with_charge_and_q_max():
    reference, positive, negative, kicks, phase = kicked_runs()
    half = pn.isf_from_kicks(reference, positive, negative, kicks, SHARE * 4e-12, 2e-12)
    assert np.allclose(half.gamma, 0.5 * isf_shape(phase), atol=1e-6)
    double = pn.isf_from_kicks(reference, positive, negative, kicks, SHARE * 4e-12, 8e-12)
    assert np.allclose(double.gamma, 2 * isf_shape(phase), atol=1e-6)


def test_isf_bad_runs_fail():
    reference, positive, negative, kicks, _ = kicked_runs()
    with pytest.raises(EstimateError):
        pn.isf_from_kicks(reference, positive[1:], negative, kicks, 2e-14, 2e-12)
    with pytest.raises(EstimateError):
        pn.isf_from_kicks(reference, positive[:-2], negative, kicks, 2e-14, 2e-12)
    with pytest.raises(EstimateError):
        pn.isf_from_kicks(reference, positive, negative, kicks, 0.0, 2e-12)
    with pytest.raises(EstimateError):
        pn.isf_from_kicks(reference[:100], positive[:100], negative[:100], kicks, 2e-14, 2e-12)
    with pytest.raises(EstimateError):
        pn.isf_from_kicks(reference, positive, negative, kicks[:1], 2e-14, 2e-12)


def test_periodic_mean_on_uneven_phases():
    phase = np.sort(np.random.default_rng(2).uniform(0, 2 * np.pi, 400))
    values = 0.3 + np.cos(phase) + 0.5 * np.sin(3 * phase)
    assert pn.periodic_mean(phase, values) == pytest.approx(0.3, abs=2e-3)
    assert abs(np.mean(values) - 0.3) > 2e-3


def test_periodic_interpolation():
    rng = np.random.default_rng(4)
    phase = 2 * np.pi * (np.arange(32) + rng.uniform(-0.2, 0.2, 32)) / 32
    at = np.linspace(0, 2 * np.pi, 50)
    assert np.allclose(pn.periodic_interpolate(phase, isf_shape(phase), at), isf_shape(at), atol=1e-9)
    with pytest.raises(EstimateError):
        pn.periodic_interpolate(phase[:2], isf_shape(phase[:2]), at)


def test_effective_isf_needs_every_node():
    isf = {"tp": np.array([1.0, -1.0]), "tn": np.array([-1.0, 1.0]), "tail": np.array([0.1, 0.1])}
    assert np.allclose(pn.effective_isf(isf, "tp", "tn"), [2.0, -2.0])
    assert np.allclose(pn.effective_isf(isf, "tn", "tp"), [-2.0, 2.0])
    assert np.allclose(pn.effective_isf(isf, "tail", "0"), [0.1, 0.1])
    with pytest.raises(EstimateError):
        pn.effective_isf({"tp": isf["tp"]}, "tp", "tail")


def test_white_term_of_lc_tank():
    # Gamma_rms^2 = 1/2 with 4kT/R of 500 ohm, q_max = 2 pF * 1 V, at 1 MHz and 27 C
    phase = 2 * np.pi * (np.arange(16) + 0.5) / 16
    density = np.full(16, 4 * pn.BOLTZMANN * 300.15 / 500)
    effective = pn.white_density(phase, np.cos(phase), density)
    assert effective == pytest.approx(density[0] / 2, rel=1e-12)
    assert pn.dbc(pn.phase_noise(effective, 2e-12, 1e6)) == pytest.approx(-132.80, abs=0.01)


def test_cyclostationary_white_and_flicker():
    phase = 2 * np.pi * np.arange(24) / 24
    gamma = np.cos(phase)
    density = 1e-22 * (1 + np.cos(phase)) ** 2
    # mean(cos^2 (1 + cos)^2) = 1/2 + 3/8 and mean(cos (1 + cos)) = 1/2
    assert pn.white_density(phase, gamma, density) == pytest.approx(7 / 8 * 1e-22, rel=1e-12)
    assert pn.flicker_density(phase, gamma, density) == pytest.approx(1 / 4 * 1e-22, rel=1e-12)
    with pytest.raises(EstimateError):
        pn.white_density(phase, gamma, -density)


def test_devices_are_summed_alone():
    # two devices whose noise peaks in opposite halves of the cycle: each
    # upconverts S/4, while their sum first would cancel to nothing
    phase = 2 * np.pi * (np.arange(32) + 0.5) / 32
    isf = {"tp": np.cos(phase)}
    rising = 1e-22 * (1 + np.cos(phase)) ** 2
    falling = 1e-22 * (1 - np.cos(phase)) ** 2
    terms = {}
    for name, density in (("m1", rising), ("m2", falling)):
        white, flicker = pn.device_terms(phase, isf, "tp", "0", phase, 0 * density, density, 1e-12, 1e5)
        assert white == 0
        terms[name] = flicker
    expected = 1e-22 / 4 / (8 * np.pi ** 2 * 1e10 * 1e-24)
    assert terms["m1"] == pytest.approx(expected, rel=1e-9)
    assert terms["m2"] == pytest.approx(expected, rel=1e-9)
    assert pn.flicker_density(phase, isf["tp"], rising + falling) < 1e-30


def test_device_terms_interpolate_the_isf():
    isf_phase = 2 * np.pi * (np.arange(32) + 0.5) / 32
    noise_phase = 2 * np.pi * np.arange(16) / 16
    isf = {"tp": isf_shape(isf_phase), "tn": -isf_shape(isf_phase)}
    white, flicker = pn.device_terms(isf_phase, isf, "tp", "tn", noise_phase,
                                     np.full(16, 1e-22), np.full(16, 1e-20), 1e-12, 1e6)
    gamma_rms2 = 4 * (0.25 ** 2 + 0.8 ** 2 / 2 + 0.1 ** 2 / 2)
    scale = 8 * np.pi ** 2 * 1e12 * 1e-24
    assert white == pytest.approx(gamma_rms2 * 1e-22 / scale, rel=1e-9)
    assert flicker == pytest.approx(0.5 ** 2 * 1e-20 / scale, rel=1e-9)


def test_slow_source():
    # 100 MHz/V with 4kT * 10 kohm at 27 C gives K^2 S / (2 df^2) at 1 MHz
    density = 4 * pn.BOLTZMANN * 300.15 * 10e3
    assert pn.dbc(pn.slow_source(100e6, density, 1e6)) == pytest.approx(-120.82, abs=0.01)
    assert pn.slow_source(-100e6, density, 1e6) == pn.slow_source(100e6, density, 1e6)
    assert pn.slow_source(100e6, density, 1e5) == pytest.approx(100 * pn.slow_source(100e6, density, 1e6))
    with pytest.raises(EstimateError):
        pn.slow_source(100e6, density, 0)


def test_terms_add_as_powers():
    total, each = pn.combine({"core": 1e-13, "vtune": 1e-13, "tail": 0.0})
    assert total == pytest.approx(-126.99, abs=0.01)
    assert each["core"] == pytest.approx(-130.0, abs=1e-9)
    assert each["tail"] == -np.inf
    with pytest.raises(EstimateError):
        pn.combine({})
    with pytest.raises(EstimateError):
        pn.dbc(0.0)


def test_negative_or_missing_term_fails():
    for bad in (-1e-15, np.nan, np.inf):
        with pytest.raises(EstimateError, match="tail"):
            pn.combine({"core": 1e-13, "tail": bad})
    with pytest.raises(EstimateError):
        pn.slow_source(np.nan, 1e-20, 1e6)
    with pytest.raises(EstimateError):
        pn.slow_source(1e6, -1e-20, 1e6)


def test_flicker_below_white_fails():
    white = np.array([2e-22, 1e-22])
    assert np.allclose(pn.flicker_part(np.array([3e-22, 1e-22 * (1 - 1e-12)]), white), [1e-22, 0.0], rtol=1e-9, atol=0)
    with pytest.raises(EstimateError):
        pn.flicker_part(np.array([3e-22, 0.99e-22]), white)
    with pytest.raises(EstimateError):
        pn.flicker_part(np.array([1.99e-22, 2e-22]), white)


def test_flicker_floor_takes_a_small_shortfall_only():
    # a device that is off for part of the cycle, read as the tt run of the drawn core did
    total = np.array([5.07e-22, 3.5016e-27, 1.1587e-26])
    white = np.array([3.07e-22, 3.5040e-27, 1.1589e-26])
    with pytest.raises(EstimateError, match="at point 1"):
        pn.flicker_part(total, white)
    assert np.allclose(pn.flicker_part(total, white, floor=1e-27), [2e-22, 0.0, 0.0], rtol=1e-9, atol=0)
    with pytest.raises(EstimateError, match="by 2.000e-24"):
        pn.flicker_part(np.array([5.07e-22, 1e-24]), np.array([3.07e-22, 3e-24]), floor=1e-27)
    with pytest.raises(EstimateError):
        pn.flicker_part(total, white, floor=-1.0)


@pytest.mark.parametrize("predicted, measured", [(1.2e9, 1e9), (1e9, 1.2e9), (1.142e9, 1.353e9), (-1.3e9, -1e9)])
def test_tail_check_within_its_ratio(predicted, measured):
    assert pn.tail_check(predicted, measured, np.sqrt(2)) == pytest.approx(predicted / measured)


@pytest.mark.parametrize("predicted, measured", [
    (2e9, 1e9), (1e9, 2e9), (-1.2e9, 1e9), (1.2e9, -1e9), (1e9, 0.0), (np.nan, 1e9), (1e9, np.inf)])
def test_tail_check_outside_its_ratio_fails(predicted, measured):
    with pytest.raises(EstimateError):
        pn.tail_check(predicted, measured, np.sqrt(2))


def test_tail_check_needs_a_ratio_above_one():
    with pytest.raises(EstimateError):
        pn.tail_check(1e9, 1e9, 1.0)


def test_normalising_charge_cancels():
    reference, positive, negative, kicks, phase = kicked_runs()
    kick = SHARE * 2e-12
    estimates = []
    for charge in (2e-12, 5.1e-12):
        isf = pn.isf_from_kicks(reference, positive, negative, kicks, kick, charge)
        white = pn.phase_noise(pn.white_density(isf.phase, isf.gamma, np.full(PHASES, 1e-22)), charge, 1e6)
        flicker = pn.phase_noise(pn.flicker_density(isf.phase, isf.gamma, np.full(PHASES, 1e-20)), charge, 1e5)
        tail = isf.mean() / (2 * np.pi * charge)
        estimates.append((white, flicker, tail))
    assert np.allclose(estimates[0], estimates[1], rtol=1e-9)
    # the runs were made with gamma's mean 0.25 against 2 pC
    assert estimates[0][2] == pytest.approx(0.25 / (2 * np.pi * 2e-12), rel=1e-6)


def test_tail_isf_model_weighs_the_tank_nodes():
    phase = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    gamma_p, gamma_n = np.cos(phase), -0.5 * np.cos(phase)
    assert np.allclose(pn.tail_isf_model(gamma_p, gamma_n, np.ones(16)), gamma_p)
    assert np.allclose(pn.tail_isf_model(gamma_p, gamma_n, np.zeros(16)), gamma_n)
    assert np.allclose(pn.tail_isf_model(gamma_p, gamma_n, np.full(16, 0.25)), 0.25 * gamma_p + 0.75 * gamma_n)
    assert np.allclose(pn.tail_isf_model(gamma_n, gamma_p, np.full(16, 0.25)), 0.25 * gamma_n + 0.75 * gamma_p)
    for share in (np.full(16, 1.5), np.full(16, -0.1), np.full(16, np.nan)):
        with pytest.raises(EstimateError):
            pn.tail_isf_model(gamma_p, gamma_n, share)


def bench():
    from helpers import load
    return load("benches/phase_noise.py", "phase_noise_bench")


def test_bench_fast_terms_against_closed_form():
    module = bench()
    phase = 2 * np.pi * np.arange(16) / 16
    white, flicker = 1e-22, 3e-21
    density = np.tile([white + flicker, white + flicker / 10, white, white], (16, 1))
    frequencies = [1e5, 1e6, module.FLAT_AT, 1.6e9]
    isf = {module.TP: np.cos(phase), module.TN: -np.cos(phase), module.TAIL: 0.3 + 0.2 * np.cos(2 * phase)}
    charge = module.NORMALISING_CHARGE
    terms = module.fast_terms("xmp1", density, isf, phase, frequencies, 1.6e9, {}, 1.6e-20)
    scale = 8 * np.pi ** 2 * charge ** 2
    assert terms["1m"][0] == pytest.approx(0.5 * white / (scale * 1e12), rel=1e-9)
    assert terms["100k"][0] == pytest.approx(100 * terms["1m"][0], rel=1e-9)
    assert terms["100k"][1] == pytest.approx(0.0, abs=1e-30)
    # the tail's white term keeps its harmonic part only, and it has no flicker term here
    tail = module.fast_terms("xmtail", density, isf, phase, frequencies, 1.6e9, {}, 1.6e-20)
    assert tail["1m"] == (pytest.approx(0.02 * white / (scale * 1e12), rel=1e-9), None)
    # xmn1 between tp and the tail sees the difference, whose mean carries the flicker
    pair = module.fast_terms("xmn1", density, isf, phase, frequencies, 1.6e9, {}, 1.6e-20)
    assert pair["100k"][1] == pytest.approx(0.3 ** 2 * flicker / (scale * 1e10), rel=1e-9)


def test_bench_fails_on_a_negative_flicker_part():
    module = bench()
    phase = 2 * np.pi * np.arange(16) / 16
    density = np.tile([1e-22, 1e-22, 1e-22, 1e-22], (16, 1))
    density[5, 0] = 0.9e-22
    isf = {module.TP: np.cos(phase), module.TN: -np.cos(phase), module.TAIL: 0.1 * np.cos(phase)}
    with pytest.raises(SystemExit, match="xmn1 at 100k"):
        module.fast_terms("xmn1", density, isf, phase, [1e5, 1e6, module.FLAT_AT, 1.6e9], 1.6e9, {}, 1.6e-20)
    floor = module.FLICKER_FLOOR * 1e-22
    with pytest.raises(SystemExit, match="xmn1 at 100k"):
        module.fast_terms("xmn1", density, isf, phase, [1e5, 1e6, module.FLAT_AT, 1.6e9], 1.6e9, {}, 1.6e-20, floor)


def test_bench_takes_an_off_device_shortfall_under_its_floor():
    module = bench()
    phase = 2 * np.pi * np.arange(16) / 16
    density = np.tile([1.1e-22, 1.1e-22, 1e-22, 1e-22], (16, 1))
    density[4:8] = [3.5016e-27, 3.5016e-27, 3.5040e-27, 6.3e-26]
    isf = {module.TP: np.cos(phase), module.TN: -np.cos(phase), module.TAIL: np.zeros(16)}
    floor = module.FLICKER_FLOOR * 1e-22
    frequencies = [1e5, 1e6, module.FLAT_AT, 1.6e9]
    with pytest.raises(SystemExit, match="xmp1 at 100k"):
        module.fast_terms("xmp1", density, isf, phase, frequencies, 1.6e9, {}, 1.6e-20)
    terms = module.fast_terms("xmp1", density, isf, phase, frequencies, 1.6e9, {}, 1.6e-20, floor)
    on = np.ones(16, dtype=bool)
    on[4:8] = False
    mean = pn.periodic_mean(phase, np.where(on, np.cos(phase), 0.0)) * np.sqrt(1e-23)
    scale = 8 * np.pi ** 2 * module.NORMALISING_CHARGE ** 2
    assert terms["100k"][1] == pytest.approx(mean ** 2 / (scale * 1e10), rel=1e-9)


def test_bench_tail_ratio_passes_the_recorded_tt_figures_and_fails_a_factor_of_two():
    ratio = bench().TAIL_CHECK_RATIO
    assert pn.tail_check(1.142e9, 1.353e9, ratio) == pytest.approx(0.844, abs=1e-3)
    for predicted in (2 * 1.353e9, 0.5 * 1.353e9, -1.142e9):
        with pytest.raises(EstimateError):
            pn.tail_check(predicted, 1.353e9, ratio)


@pytest.mark.parametrize("values", [[1e-22, 0.0], [1e-22, -1e-24], [np.nan, 1e-22], [1e-22], []])
def test_bench_fails_on_a_source_without_noise(values):
    with pytest.raises(SystemExit, match="xrgp"):
        bench().own_density("xrgp", values)


def test_bench_prints_every_term_at_both_offsets(capsys):
    terms = {"100k": {"tank loss": 1e-12, "vref resistor": 1e-13, "varactor gate p": 0.0},
             "1m": {"tank loss": 1e-14, "vref resistor": 1e-15, "varactor gate p": 0.0}}
    results = bench().totals(terms)
    assert results["100k"] == pytest.approx(10 * np.log10(1.1e-12), abs=1e-9)
    assert results["1m"] == pytest.approx(10 * np.log10(1.1e-14), abs=1e-9)
    printed = capsys.readouterr().out.splitlines()
    for offset in ("100k", "1m"):
        assert f"term at {offset}: tank loss -{120 + 20 * (offset == '1m'):.1f} dBc/Hz" in printed
        assert f"term at {offset}: varactor gate p -inf dBc/Hz" in printed
    assert len(printed) == 6


@pytest.mark.parametrize("offset", ["100k", "1m"])
@pytest.mark.parametrize("bad", [-1e-16, np.nan, np.inf])
def test_bench_fails_on_a_negative_term(offset, bad):
    terms = {"100k": {"tank loss": 1e-12, "vref resistor": 1e-13},
             "1m": {"tank loss": 1e-14, "vref resistor": 1e-15}}
    terms[offset]["vref resistor"] = bad
    with pytest.raises(SystemExit, match=f"terms at {offset}: terms vref resistor"):
        bench().totals(terms)


def test_bench_tail_check_fails_outside_its_tolerance():
    module = bench()
    measured = 1.353e9
    agreeing = 0.844 * measured * 2 * np.pi * module.NORMALISING_CHARGE
    assert module.check_tail(agreeing, measured) == pytest.approx(0.844, rel=1e-9)
    for mean_gamma in (2 * agreeing, 0.5 * agreeing, -agreeing, np.nan):
        with pytest.raises(SystemExit, match="tail check"):
            module.check_tail(mean_gamma, measured)


def test_isf_period_is_taken_over_the_kicks_not_the_start_up():
    start_up = np.cumsum(np.full(40, 0.7e-9))
    steady = start_up[-1] + np.cumsum(np.full(450, 0.64e-9))
    reference = np.concatenate((start_up, steady))
    kicks = steady[20] + 0.3e-9 + np.arange(32) * (12 + 1 / 32) * 0.64e-9
    isf = pn.isf_from_kicks(reference, reference, reference, kicks, 1e-15, 1e-12)
    assert isf.period == pytest.approx(0.64e-9, rel=1e-9)
