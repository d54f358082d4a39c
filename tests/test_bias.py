import numpy as np
import pytest

from gadrect import bias
from gadrect.measure import MeasurementError

from helpers import ROOT


def supply_step(time, final=1.8, edge=1e-9):
    return final * np.clip(time / edge, 0, 1)


def start_pin(time, supply, release=370e-9, fall=20e-9):
    return supply * np.clip((release + fall / 2 - time) / fall, 0, 1)


def test_supply_level():
    assert bias.supply_level(1.8) == 1.62
    assert bias.supply_level(1.6192) == pytest.approx(0.99 * 1.6192)
    with pytest.raises(MeasurementError):
        bias.supply_level(0.0)


def test_first_rise_and_after():
    time = np.linspace(0, 20e-6, 20001)
    ramp = 1.62 * np.clip(time / 10e-6, 0, 1)
    assert bias.first_rise(time, ramp, 0.81) == pytest.approx(5e-6, rel=1e-9)
    dip = 1.8 - 0.4 * ((time > 1e-6) & (time < 2e-6))
    assert bias.first_rise(time, dip, 1.62, after=1e-6) == pytest.approx(2e-6, abs=2e-9)
    with pytest.raises(MeasurementError):
        bias.first_rise(time, ramp, 1.7)


def test_release_is_the_last_fall():
    time = np.linspace(0, 2e-6, 20001)
    supply = supply_step(time)
    start = start_pin(time, supply)
    assert bias.release_time(time, start, supply) == pytest.approx(370e-9, abs=1e-10)

    # a glitch that recovers is no release
    glitch = start.copy()
    glitch[(time > 100e-9) & (time < 120e-9)] = 0.0
    assert bias.release_time(time, glitch, supply) == pytest.approx(370e-9, abs=1e-10)

    # the inverted pin rises instead of falling, and ends high
    with pytest.raises(MeasurementError):
        bias.release_time(time, supply - start, supply)
    with pytest.raises(MeasurementError):
        bias.release_time(time, start, supply, after=1e-6)
    with pytest.raises(MeasurementError):
        bias.release_time(time, start[:-1], supply)


def test_errors_and_implied_frequency():
    time = np.linspace(0, 1e-3, 1001)
    tail = 0.8 - 0.010 * np.exp(-time / 100e-6)
    varactor = 1.2 + 0.005 * np.exp(-time / 200e-6)
    errors = {"tail_gate": bias.error_at(time, tail, 0.8, 0.0), "var_bias": bias.error_at(time, varactor, 1.2, 0.0)}
    assert errors["tail_gate"] == pytest.approx(-0.010)
    assert errors["var_bias"] == pytest.approx(0.005)
    gains = {"tail_gate": 86e6, "var_bias": 92e6}
    assert bias.implied_error(errors, gains) == pytest.approx(-0.010 * 86e6 + 0.005 * 92e6)

    # each node keeps its own gain and sign
    swapped = {"tail_gate": 92e6, "var_bias": 86e6}
    assert bias.implied_error(errors, swapped) != pytest.approx(bias.implied_error(errors, gains))
    assert bias.implied_error(errors, {"tail_gate": -86e6, "var_bias": 92e6}) == pytest.approx(0.010 * 86e6 + 0.005 * 92e6)

    with pytest.raises(MeasurementError):
        bias.implied_error({"tail_gate": -0.01}, gains)
    with pytest.raises(MeasurementError):
        bias.error_at(time, tail, 0.8, 2e-3)
    with pytest.raises(MeasurementError):
        bias.error_at(time, tail, float("nan"), 0.0)


def test_gain_table(tmp_path):
    measured = {"tt": (-120.68e6, -78.74e6), "ss_hot": (-4.586e6, -99.11e6), "ss_cold": (-227.9e6, -90.33e6),
                "ff_cold": (-328.1e6, -56.45e6)}
    for corner, (tail_gate, var_bias) in measured.items():
        assert bias.load_gains(ROOT / "benches" / "bias_gains.toml", corner) == {"tail_gate": tail_gate,
                                                                                 "var_bias": var_bias}

    table = tmp_path / "gains.toml"
    table.write_text('[tt]\ntail_gate = 316e6\nvar_bias = -50e6\n')
    assert bias.load_gains(table, "tt") == {"tail_gate": 316e6, "var_bias": -50e6}
    with pytest.raises(MeasurementError):
        bias.load_gains(table, "ss_hot")

    for text in ('[tt]\ntail_gate = 86e6\n', '[tt]\ntail_gate = "86e6"\nvar_bias = 92e6\n',
                 '[tt]\ntail_gate = nan\nvar_bias = 92e6\n', '[tt]\ntail_gate = 86e6\nvar_bias = 92e6\nvref = 1\n',
                 '[tt\ntail_gate = 86e6\n'):
        table.write_text(text)
        with pytest.raises(MeasurementError):
            bias.load_gains(table, "tt")
    with pytest.raises(MeasurementError):
        bias.load_gains(tmp_path / "missing.toml", "tt")
