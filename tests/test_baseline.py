import numpy as np
import pytest

import helpers

baseline = helpers.load("benches/baseline.py", "baseline")


def results(floor_dbc, corner_hz):
    # A/f^2 + B/f^3 with the 1/f^2 part at floor_dbc at 1 MHz and the 1/f^3 part equal to it at corner_hz
    white = 10 ** (floor_dbc / 10) * 1e12
    flicker = white * corner_hz
    return {label: 10 * np.log10(white / offset**2 + flicker / offset**3)
            for label, offset in (("100k", 1e5), ("1m", 1e6))}


@pytest.mark.parametrize("floor_dbc, corner_hz", [(-130.0, 200e3), (-125.0, 20e3), (-140.0, 2e6), (-132.0, 0.0)])
def test_floor_and_corner_known_answer(floor_dbc, corner_hz):
    floor, corner = baseline.floor_and_corner(results(floor_dbc, corner_hz))
    assert 10 * np.log10(floor) == pytest.approx(floor_dbc, abs=1e-9)
    assert corner == pytest.approx(corner_hz, rel=1e-9, abs=1e-3)


def test_floor_and_corner_without_white_part_fails():
    # a fall steeper than 30 dB a decade leaves a negative 1/f^2 part
    for far in (-152.0, -160.0):
        with pytest.raises(SystemExit):
            baseline.floor_and_corner({"100k": -120.0, "1m": far})


def test_gain_known_answer():
    # a baseline at twice the carrier is referred 6.02 dB down
    gain, referred = baseline.gain_100k(1.6e9, {"100k": -100.0}, 3.2e9, {"100k": -95.0})
    assert referred == pytest.approx(-20 * np.log10(2), abs=1e-12)
    assert gain == pytest.approx(5 - 20 * np.log10(2), abs=1e-12)

    gain, referred = baseline.gain_100k(1.6e9, {"100k": -108.5}, 1.6e9, {"100k": -100.0})
    assert referred == 0
    assert gain == pytest.approx(8.5, abs=1e-12)


def test_gain_sign_follows_the_better_oscillator():
    better, _ = baseline.gain_100k(1.6e9, {"100k": -110.0}, 1.6e9, {"100k": -102.0})
    worse, _ = baseline.gain_100k(1.6e9, {"100k": -102.0}, 1.6e9, {"100k": -110.0})
    assert better == pytest.approx(8.0) and worse == pytest.approx(-8.0)
    half_carrier, _ = baseline.gain_100k(1.6e9, {"100k": -100.0}, 0.8e9, {"100k": -100.0})
    assert half_carrier == pytest.approx(20 * np.log10(2), abs=1e-12)
