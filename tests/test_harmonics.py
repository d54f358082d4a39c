import numpy as np
import pytest

import helpers
from gadrect import harmonics
from gadrect.measure import MeasurementError

F0 = 1.6e9
PERIOD = 1 / F0


def grid(stop):
    return helpers.grid(stop, seed=2, per_cycle=200)


def wave(time, first=0.8, third=0.06, shift=0.7):
    phase = 2 * np.pi * F0 * time
    return first * np.sin(phase) + third * np.sin(3 * phase + shift)


def test_third_harmonic_ratio_known_answer():
    time = grid(30 * PERIOD)
    assert harmonics.third_harmonic_ratio(time, wave(time), "rise", 20) == pytest.approx(0.075, rel=2e-3)
    assert harmonics.third_harmonic_ratio(time, wave(time, third=0.2), "fall", 20) == pytest.approx(0.25, rel=2e-3)


def test_amplitudes_by_order_and_sign():
    time = grid(30 * PERIOD)
    amplitudes = harmonics.harmonic_amplitudes(time, -wave(time, 0.5, 0.1), "rise", 10, (3, 1, 2))
    assert amplitudes[1] == pytest.approx(0.5, rel=2e-3)
    assert amplitudes[3] == pytest.approx(0.1, rel=5e-3)
    assert amplitudes[2] < 1e-3


def test_harmonics_reject_short_or_garbled_input():
    time = grid(5 * PERIOD)
    with pytest.raises(MeasurementError):
        harmonics.third_harmonic_ratio(time, wave(time), "rise", 10)
    with pytest.raises(MeasurementError):
        harmonics.third_harmonic_ratio(time, wave(time)[:-1], "rise", 2)
    signal = wave(time)
    signal[40] = np.nan
    with pytest.raises(MeasurementError):
        harmonics.third_harmonic_ratio(time, signal, "rise", 2)
    with pytest.raises(MeasurementError):
        harmonics.harmonic_amplitudes(time, wave(time), "rise", 2, (0,))


def test_triode_fraction_known_answer():
    time = np.linspace(0, 1, 10001)
    vds = 1 - time
    vdsat = np.full_like(time, 0.25)
    on = np.full_like(time, 1.0)
    threshold = np.full_like(time, 0.5)
    assert harmonics.triode_fraction(time, vds, vdsat, on, threshold, (0, 1)) == pytest.approx(0.25, abs=1e-3)
    assert harmonics.triode_fraction(time, -vds, -vdsat, -on, -threshold, (0, 1)) == pytest.approx(0.25, abs=1e-3)
    assert harmonics.triode_fraction(time, vds, vdsat, on, threshold, (0.5, 1)) == pytest.approx(0.5, abs=1e-3)


def test_triode_fraction_counts_only_conducting():
    time = np.linspace(0, 1, 10001)
    vds = np.full_like(time, 0.1)
    vdsat = np.full_like(time, 0.2)
    vgs = np.where(time < 0.3, 1.0, 0.0)
    threshold = np.full_like(time, 0.5)
    assert harmonics.triode_fraction(time, vds, vdsat, vgs, threshold, (0, 1)) == pytest.approx(0.3, abs=1e-3)


def test_triode_fraction_rejects_bad_window_and_input():
    time = np.linspace(0, 1, 101)
    ones = np.ones_like(time)
    with pytest.raises(MeasurementError):
        harmonics.triode_fraction(time, ones, ones, ones, ones, (0.5, 0.5))
    with pytest.raises(MeasurementError):
        harmonics.triode_fraction(time, ones, ones, ones, ones, (0.5, 1.5))
    with pytest.raises(MeasurementError):
        harmonics.triode_fraction(time, ones[:-1], ones, ones, ones, (0, 1))
