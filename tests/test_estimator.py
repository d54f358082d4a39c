import shutil

import numpy as np
import pytest
from scipy.special import iv

from gadrect import isf_runner as runner
from gadrect import measure
from gadrect import phase_noise as pn

# ideal tank at 1.6 GHz with Q of 10, kept alive by the noiseless conductance
# i = -g1 v + g3 v^3 with g1 twice the loss, so the amplitude is
# sqrt(4 (g1 - 1/R) / (3 g3)) = 1 V and Gamma is -sin of the phase from the peak
CAPACITANCE = 2e-12
INDUCTANCE = 4.947e-9
RESISTANCE = 500.0
G1 = 2 / RESISTANCE
G3 = 4 * (G1 - 1 / RESISTANCE) / 3
AMPLITUDE = np.sqrt(4 * (G1 - 1 / RESISTANCE) / (3 * G3))
OMEGA = 1 / np.sqrt(INDUCTANCE * CAPACITANCE)
PERIOD = 2 * np.pi / OMEGA
Q_MAX = CAPACITANCE * AMPLITUDE

# ngspice's own constants, at its default 27 C
KELVIN = 300.15
THERMAL = 1.38064852e-23 * KELVIN / 1.6021766208e-19
KT = pn.BOLTZMANN * KELVIN

# noisy diode whose bias follows the inductor current, in quadrature with
# the tank voltage, so that its noise modulation is odd about the peak
DIODE_SATURATION = 1e-14
DIODE_BIAS = 1e-6
DIODE_KF = 1e-7
SENSE = 2.585
BIAS_VOLTAGE = THERMAL * np.log(DIODE_BIAS / DIODE_SATURATION)
BETA = SENSE * AMPLITUDE / (OMEGA * INDUCTANCE) / THERMAL

# varactor tank: 1.8 pF fixed plus 0.25 pF/V at 0.8 V through 10 kohm
FIXED = 1.8e-12
SLOPE = 0.25e-12
CONTROL = 0.8
CONTROL_RESISTANCE = 10e3

TOLERANCE_DB = 0.5
WINDOW_FS = 3.0
PHASES = 32
NOISE_POINTS = 16
OFFSET = 1e6
FLICKER_OFFSET = 1e5


def tank(capacitor=f"c1 tk 0 {CAPACITANCE}", extra=""):
    return f"""{capacitor}
l1 tk lx {INDUCTANCE}
vsl lx 0 0
r1 tk 0 {RESISTANCE}
bneg tk 0 i = -{G1}*v(tk) + {G3}*v(tk)*v(tk)*v(tk)
.ic v(tk)={AMPLITUDE}
{extra}"""


DIODE = f""".model dnoisy d is={DIODE_SATURATION} n=1 kf={DIODE_KF} af=2
by y 0 v = v(tk) - {BIAS_VOLTAGE} - {SENSE}*i(vsl)"""


def oscillator(netlist):
    return runner.Oscillator(netlist, "", ("tk", "0"), start=20 * PERIOD, period=PERIOD, uic=True)


def noise_phases():
    return 2 * np.pi * (np.arange(NOISE_POINTS) + 0.5) / NOISE_POINTS


def dbc(value):
    return float(pn.dbc(value))


@pytest.fixture(scope="module")
def simulator():
    assert shutil.which(runner.NGSPICE), f"{runner.NGSPICE} not found, the estimator checks cannot run"


@pytest.fixture(scope="module")
def tank_run(simulator, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tank")
    run = runner.run_isf(oscillator(tank()), ["tk"], Q_MAX, folder, phases=PHASES, jobs=2)
    return run, folder


def test_lc_tank_against_closed_form(tank_run):
    run, folder = tank_run
    isf = run.isf["tk"]
    phase = noise_phases()
    samples = runner.sample_cycle(oscillator(tank()), run.reference, phase, ["v(tk)"])

    netlist = f"""vtk tk 0 dc 0
c1 tk 0 {CAPACITANCE}
bneg tk 0 i = -{G1}*v(tk) + {G3}*v(tk)*v(tk)*v(tk)
vprobe_r1 tk r1a 0
r1 r1a 0 {RESISTANCE}"""
    density = runner.run_cycle_noise(netlist, "", {"vtk": samples["v(tk)"]}, ["vprobe_r1"],
                                     [OFFSET, 1 / PERIOD], folder / "noise")["vprobe_r1"]
    white, flicker = pn.device_terms(isf.phase, {"tk": isf.gamma}, "tk", "0", phase, density[:, 1],
                                     pn.flicker_part(density[:, 0], density[:, 1]), Q_MAX, OFFSET)

    hajimiri = (4 * KT / RESISTANCE) * 0.5 / (8 * np.pi ** 2 * OFFSET ** 2 * Q_MAX ** 2)
    power = AMPLITUDE ** 2 / (2 * RESISTANCE)
    quality = OMEGA * RESISTANCE * CAPACITANCE
    leeson = KT / (2 * power * quality ** 2) * (OMEGA / (2 * np.pi * OFFSET)) ** 2
    error = dbc(white) - dbc(hajimiri)

    # phase zero is the rising crossing, where positive charge advances the phase
    first = 2 * np.array([pn.periodic_mean(isf.phase, isf.gamma * np.cos(isf.phase)),
                          pn.periodic_mean(isf.phase, isf.gamma * np.sin(isf.phase))])

    print(f"isf_gamma_cos = {first[0]:.4f}")
    print(f"isf_gamma_sin = {first[1]:.4f}")
    print(f"isf_gamma_rms2 = {isf.rms() ** 2:.5f}")
    print(f"isf_gamma_dc = {isf.mean():.5f}")
    print(f"tank_estimate_dbc = {dbc(white):.3f}")
    print(f"hajimiri_closed_form_dbc = {dbc(hajimiri):.3f}")
    print(f"leeson_closed_form_dbc = {dbc(leeson):.3f}")
    print(f"hajimiri_error_db = {error:.3f}")
    print(f"isf_cpu_seconds = {run.cpu_seconds:.1f}")
    assert first[0] == pytest.approx(1, abs=0.05) and abs(first[1]) < 0.05
    assert np.allclose(density, 4 * KT / RESISTANCE, rtol=1e-6)
    assert flicker == 0
    assert dbc(leeson) == pytest.approx(dbc(hajimiri), abs=1e-9)
    assert abs(error) < TOLERANCE_DB


def test_asymmetric_source_against_closed_form(simulator, tmp_path_factory):
    # the diode draws at most 8 uA beside 20 mA in the inductor, so the tank is undisturbed
    folder = tmp_path_factory.mktemp("asymmetric")
    netlist = tank(extra=DIODE + "\nd1 tk y dnoisy")
    run = runner.run_isf(oscillator(netlist), ["tk", "y"], Q_MAX, folder, phases=PHASES,
                         save=["v(y)"], jobs=2)
    phase = noise_phases()
    samples = runner.sample_cycle(oscillator(netlist), run.reference, phase, ["v(tk)", "v(y)"])

    noise_netlist = f"""vtk tk 0 dc 0
vy y 0 dc 0
{DIODE.splitlines()[0]}
vprobe_d1 tk da 0
d1 da y dnoisy"""
    density = runner.run_cycle_noise(noise_netlist, "", {"vtk": samples["v(tk)"], "vy": samples["v(y)"]},
                                     ["vprobe_d1"], [FLICKER_OFFSET, 1 / PERIOD], folder / "noise")["vprobe_d1"]
    isf = {node: result.gamma for node, result in run.isf.items()}
    slow = pn.flicker_part(density[:, 0], density[:, 1])
    white, flicker = pn.device_terms(run.isf["tk"].phase, isf, "tk", "y", phase, density[:, 1], slow,
                                     Q_MAX, FLICKER_OFFSET)

    # I = I0 exp(beta sin(phase)) against Gamma = -sin(phase), so mean(Gamma I) = -I0 I1(beta)
    scale = 8 * np.pi ** 2 * FLICKER_OFFSET ** 2 * Q_MAX ** 2
    flicker_closed = DIODE_KF / FLICKER_OFFSET * (DIODE_BIAS * iv(1, BETA)) ** 2 / scale
    shot_closed = 2 * 1.6021766208e-19 * DIODE_BIAS * (iv(0, BETA) - iv(1, BETA) / BETA) / scale
    flicker_error = dbc(flicker) - dbc(flicker_closed)
    shot_error = dbc(white) - dbc(shot_closed)
    gamma = pn.periodic_interpolate(run.isf["tk"].phase, pn.effective_isf(isf, "tk", "y"), phase)
    weighted_dc = pn.periodic_mean(phase, gamma * np.sqrt(slow)) / pn.periodic_mean(phase, np.sqrt(slow))

    print(f"diode_beta = {BETA:.4f}")
    print(f"diode_weighted_gamma_dc = {weighted_dc:.4f}")
    print(f"node_y_gamma_rms = {run.isf['y'].rms():.2e}")
    print(f"flicker_estimate_dbc = {dbc(flicker):.3f}")
    print(f"flicker_closed_form_dbc = {dbc(flicker_closed):.3f}")
    print(f"dr1_flicker_error_db = {flicker_error:.3f}")
    print(f"dr1_shot_error_db = {shot_error:.3f}")
    print(f"isf_cpu_seconds = {run.cpu_seconds:.1f}")
    assert run.isf["y"].rms() < 1e-3
    assert abs(flicker_error) < TOLERANCE_DB
    assert abs(shot_error) < TOLERANCE_DB


def test_varactor_control_noise_against_closed_form(simulator, tmp_path_factory):
    folder = tmp_path_factory.mktemp("varactor")
    capacitor = f"""c0 tk 0 {FIXED}
cv tk 0 c = '{SLOPE}*v(ctl)'
vctl vin 0 dc {CONTROL}
rctl vin ctl {CONTROL_RESISTANCE}"""
    netlist = tank(capacitor)
    sensitivity, low, high = runner.frequency_sensitivity(oscillator(netlist), "vctl", CONTROL, 0.01, folder, jobs=2)
    density = runner.node_noise(netlist, "", "ctl", [OFFSET], folder)[0]
    estimate = pn.slow_source(sensitivity, density, OFFSET)

    total = FIXED + SLOPE * CONTROL
    frequency = 1 / (2 * np.pi * np.sqrt(INDUCTANCE * total))
    closed_sensitivity = -frequency * SLOPE / (2 * total)
    closed = closed_sensitivity ** 2 * 4 * KT * CONTROL_RESISTANCE / (2 * OFFSET ** 2)
    error = dbc(estimate) - dbc(closed)

    print(f"kvco_mhz_per_v = {sensitivity / 1e6:.3f}")
    print(f"kvco_closed_form_mhz_per_v = {closed_sensitivity / 1e6:.3f}")
    print(f"control_density_v2_per_hz = {density:.4e}")
    print(f"varactor_estimate_dbc = {dbc(estimate):.3f}")
    print(f"varactor_closed_form_dbc = {dbc(closed):.3f}")
    print(f"varactor_error_db = {error:.3f}")
    assert density == pytest.approx(4 * KT * CONTROL_RESISTANCE, rel=1e-6)
    assert sensitivity < 0 and low > high
    assert abs(error) < TOLERANCE_DB


def test_unkicked_runs_agree(tank_run):
    run, folder = tank_run
    spacing = np.median(np.diff(run.kick_times))
    stop = run.kick_times[-1] + spacing + 2 * run.period
    plain, seconds = runner.run_transient(oscillator(tank()), stop, folder, "no_pulse")
    unkicked = measure.crossings(plain["time"], plain["v(tk)"], "rise")
    reference = run.edges["reference"]

    apparent = np.diff(pn.settled_shifts(reference, unkicked, run.kick_times)) * 1e15
    span = reference >= run.kick_times[0] - spacing
    count = min(len(reference), len(unkicked))
    drift = np.abs(reference[:count] - unkicked[:count])[span[:count]].max() * 1e15

    print(f"unkicked_window_shift_max_fs = {np.abs(apparent).max():.3f}")
    print(f"unkicked_drift_over_all_kicks_fs = {drift:.3f}")
    print(f"no_pulse_cpu_seconds = {seconds:.1f}")
    assert np.abs(apparent).max() < WINDOW_FS
    assert drift < WINDOW_FS


# two control nodes, each tied to 0.4 V through 10 kohm, joined by a 5 kohm source
# resistor; the tank's capacitance follows both, so a current across the source
# resistor pulls one node up and the other down by 2 kohm times the current
PATH_RESISTANCE = 10e3
SOURCE_RESISTANCE = 5e3
SPLIT = PATH_RESISTANCE * SOURCE_RESISTANCE / (SOURCE_RESISTANCE + 2 * PATH_RESISTANCE)


def two_paths(slope_x, slope_y):
    capacitor = f"""c0 tk 0 {FIXED}
cv tk 0 c = '{slope_x}*v(x) + {slope_y}*v(y)'
vx sx 0 dc 0.4
rx sx x {PATH_RESISTANCE}
vy sy 0 dc 0.4
ry sy y {PATH_RESISTANCE}
rsource x y {SOURCE_RESISTANCE}
iinject_rsource y x dc 0"""
    return tank(capacitor)


@pytest.mark.parametrize("slope_y", [SLOPE, SLOPE / 3])
def test_source_with_two_opposite_paths(simulator, tmp_path_factory, slope_y):
    folder = tmp_path_factory.mktemp("two_paths")
    found, reference = runner.injection_sensitivity(oscillator(two_paths(SLOPE, slope_y)), {"iinject_rsource": 10e-6},
                                                    folder, cycles=50, stop_cycles=120, steps_per_cycle=400, jobs=2)
    sensitivity = found["iinject_rsource"]

    total = FIXED + 0.4 * (SLOPE + slope_y)
    frequency = 1 / (2 * np.pi * np.sqrt(INDUCTANCE * total))
    each_path = frequency / (2 * total) * SPLIT * np.array([SLOPE, slope_y])
    closed = -each_path[0] + each_path[1]
    density = 4 * KT / SOURCE_RESISTANCE
    term = pn.slow_source(sensitivity, density, OFFSET)
    apart = sum(pn.slow_source(path, density, OFFSET) for path in each_path)

    print(f"two_paths_k_mhz_per_ma = {sensitivity / 1e9:.4f}")
    print(f"two_paths_closed_form_mhz_per_ma = {closed / 1e9:.4f}")
    print(f"two_paths_each_path_mhz_per_ma = {each_path[0] / 1e9:.4f} {each_path[1] / 1e9:.4f}")
    print(f"two_paths_reference_mhz = {reference / 1e6:.3f}")
    assert reference == pytest.approx(frequency, rel=2e-3)
    if slope_y == SLOPE:
        assert abs(sensitivity) < 0.01 * each_path[0]
        assert term < 1e-3 * apart
    else:
        assert sensitivity == pytest.approx(closed, rel=0.02)
        assert term == pytest.approx((2 / 3) ** 2 / (1 + 1 / 9) * apart, rel=0.04)
