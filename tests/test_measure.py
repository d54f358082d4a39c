import numpy as np
import pytest

import helpers
from gadrect import measure
from gadrect.measure import MeasurementError, NotOscillating

F0 = 1.6e9
PERIOD = 1 / F0


def grid(stop):
    return helpers.grid(stop, seed=1, per_cycle=100)


def tone(time, peak=0.9, phase=0.3, frequency=F0):
    return peak * np.sin(2 * np.pi * frequency * time + phase)


def test_crossings_rise_and_fall():
    time = grid(5e-9)
    signal = tone(time)
    rise = measure.crossings(time, signal, "rise")
    fall = measure.crossings(time, signal, "fall")
    assert rise[0] == pytest.approx((2 * np.pi - 0.3) / (2 * np.pi * F0), abs=5e-15)
    assert fall[0] == pytest.approx((np.pi - 0.3) / (2 * np.pi * F0), abs=5e-15)
    assert np.allclose(np.diff(rise), PERIOD, rtol=0, atol=1e-14)


def test_crossings_level_and_bad_edge():
    time = grid(3e-9)
    signal = 1.0 + tone(time)
    assert len(measure.crossings(time, signal, "rise")) == 0
    assert len(measure.crossings(time, signal, "rise", level=1.0)) == 4
    with pytest.raises(MeasurementError):
        measure.crossings(time, signal, "both")
    with pytest.raises(MeasurementError):
        measure.crossings(time[::-1], signal, "rise")


def test_frequency_over_last_cycles():
    time = grid(120e-9)
    # the first 20 ns run at 1.5 GHz, the rest at 1.6 GHz, with phase kept continuous
    phase = np.where(time < 20e-9, 2 * np.pi * 1.5e9 * time,
                     2 * np.pi * (1.5e9 * 20e-9 + F0 * (time - 20e-9)))
    signal = 0.9 * np.sin(phase)
    assert measure.frequency(time, signal, "rise", 100) == pytest.approx(F0, rel=1e-6)
    assert measure.frequency(time, signal, "fall", 100) == pytest.approx(F0, rel=1e-6)
    with pytest.raises(MeasurementError):
        measure.frequency(time, signal, "rise", 10_000)


def test_differential_swing():
    time = grid(60e-9)
    positive = 0.9 + 0.45 * np.sin(2 * np.pi * F0 * time)
    negative = 0.9 - 0.45 * np.sin(2 * np.pi * F0 * time)
    middle, swing = measure.swing_envelope(time, positive - negative, "rise")
    assert np.allclose(swing, 1.8, rtol=2e-4)
    assert np.all(np.diff(middle) > 0)
    assert measure.final_swing(time, positive - negative, "rise") == pytest.approx(1.8, rel=2e-4)


def test_swing_of_squared_wave():
    time = grid(60e-9)
    omega = 2 * np.pi * F0 * time
    signal = 0.7 * np.sin(omega) + 0.2 * np.sin(3 * omega)
    expected = 2 * np.max(0.7 * np.sin(np.linspace(0, np.pi, 100001)) + 0.2 * np.sin(3 * np.linspace(0, np.pi, 100001)))
    assert measure.final_swing(time, signal, "rise") == pytest.approx(expected, rel=5e-4)


def growing(time, start, tau, peak=0.9):
    envelope = np.where(time > start, peak * (1 - np.exp(-(time - start) / tau)), 0.0)
    return envelope * np.sin(2 * np.pi * F0 * time)


def test_t90_of_exponential_growth():
    time = grid(300e-9)
    signal = growing(time, 10e-9, 20e-9)
    expected = 10e-9 + 20e-9 * np.log(10) - 5e-9
    assert measure.t90(time, signal, "rise", start=5e-9) == pytest.approx(expected, abs=0.5e-9)
    assert measure.t90(time, signal, "fall", start=5e-9) == pytest.approx(expected, abs=0.5e-9)


def test_t90_waits_for_last_dip():
    time = grid(300e-9)
    envelope = np.interp(time, [0, 30e-9, 60e-9, 100e-9, 300e-9], [0, 0.95, 0.6, 1.0, 1.0])
    signal = envelope * np.sin(2 * np.pi * F0 * time)
    # rises through 0.9 near 28.4 ns, dips, and comes back through 0.9 at 90 ns
    assert measure.t90(time, signal, "rise", start=0) == pytest.approx(90e-9, abs=0.5e-9)


def test_cycle_average_uses_whole_cycles():
    rng = np.random.default_rng(3)
    time = np.sort(rng.uniform(0, 30e-9, 40000))
    omega = 2 * np.pi * F0 * time
    # dense samples in part of each cycle bias a plain sample mean
    keep = (np.mod(omega, 2 * np.pi) < 2) | (rng.uniform(size=len(time)) < 0.2)
    time, omega = time[keep], omega[keep]
    current = 3.5e-3 + 2e-3 * np.sin(omega) + 1e-3 * np.sin(2 * omega + 0.4)
    signal = 0.9 * np.sin(omega + 0.1)
    average = measure.cycle_average(time, current, signal, "rise", 40)
    assert average == pytest.approx(3.5e-3, rel=2e-4)
    assert abs(np.mean(current) - 3.5e-3) > 1e-4


def test_cycle_average_takes_last_cycles():
    time = grid(40e-9)
    signal = tone(time)
    current = np.where(time < 20e-9, 1e-3, 2e-3)
    assert measure.cycle_average(time, current, signal, "fall", 20) == pytest.approx(2e-3, rel=1e-9)
    with pytest.raises(MeasurementError):
        measure.cycle_average(time, current, signal, "fall", 200)


def test_settled_tone_is_alive():
    time = grid(60e-9)
    assert measure.check_alive(time, tone(time), "rise") == pytest.approx(1.8, rel=2e-4)


def test_noise_alone_is_dead():
    time = grid(60e-9)
    noise = np.random.default_rng(7).normal(0, 33e-6, len(time))
    with pytest.raises(NotOscillating):
        measure.check_alive(time, noise, "rise")
    with pytest.raises(NotOscillating):
        measure.t90(time, noise, "rise", start=0)


def test_decaying_tone_is_dead():
    time = grid(80e-9)
    # rings down from 2 V to about 1.3 V peak, so only the drift test can catch it
    signal = 2.0 * np.exp(-time / 200e-9) * np.sin(2 * np.pi * F0 * time)
    with pytest.raises(NotOscillating):
        measure.check_alive(time, signal, "rise")
    with pytest.raises(NotOscillating):
        measure.frequency(time, signal, "rise", 20)


def test_growing_tone_is_dead():
    time = grid(80e-9)
    signal = growing(time, 0, 100e-9, peak=2.0)
    with pytest.raises(NotOscillating):
        measure.check_alive(time, signal, "rise")
    with pytest.raises(NotOscillating):
        measure.final_swing(time, signal, "rise")


def test_small_tone_is_dead():
    time = grid(60e-9)
    with pytest.raises(NotOscillating):
        measure.check_alive(time, tone(time, peak=0.39), "rise")
    assert measure.check_alive(time, tone(time, peak=0.41), "rise") > 0.8


def test_short_run_is_dead():
    time = grid(20e-9)
    with pytest.raises(NotOscillating):
        measure.frequency(time, tone(time), "rise", 10)


MHZ = 1e6


@pytest.mark.parametrize("first, second", [
    ((1530 * MHZ, 1600 * MHZ), (1590 * MHZ, 1660 * MHZ)),
    ((1600 * MHZ, 1530 * MHZ), (1660 * MHZ, 1590 * MHZ)),
])
def test_coverage_overlap(first, second):
    for ranges in ({0: first, 1: second}, {1: second, 0: first}):
        margin, where = measure.coverage_margin(ranges)
        assert margin == pytest.approx(5 * MHZ)
        assert where == pytest.approx(1595 * MHZ)


def test_coverage_gap_is_negative():
    margin, where = measure.coverage_margin({4: (1590 * MHZ, 1530 * MHZ), 5: (1600 * MHZ, 1660 * MHZ)})
    assert margin == pytest.approx(-5 * MHZ)
    assert where == pytest.approx(1595 * MHZ)


@pytest.mark.parametrize("ranges, margin, where", [
    ({0: (1560 * MHZ, 1610 * MHZ), 1: (1600 * MHZ, 1700 * MHZ)}, -10 * MHZ, 1550 * MHZ),
    ({0: (1500 * MHZ, 1610 * MHZ), 1: (1600 * MHZ, 1653 * MHZ)}, 3 * MHZ, 1650 * MHZ),
    ({0: (1500 * MHZ, 1700 * MHZ)}, 50 * MHZ, 1550 * MHZ),
])
def test_coverage_band_edges(ranges, margin, where):
    found, at = measure.coverage_margin(ranges)
    assert found == pytest.approx(margin)
    assert at == pytest.approx(where)


def test_coverage_bad_input_fails():
    with pytest.raises(MeasurementError):
        measure.coverage_margin({})
    with pytest.raises(MeasurementError):
        measure.coverage_margin({0: (1500 * MHZ, np.nan)})


def test_max_terminal_voltage():
    time = np.linspace(0, 10e-9, 2001)
    wave = np.sin(2 * np.pi * F0 * time)
    first = {"d": 0.9 + 0.9 * wave, "g": 0.8 - 0.9 * wave, "s": 0 * time, "b": 0 * time}
    second = {"d": 1.0 + 0.5 * wave, "g": 0.2 + 0 * time, "s": 0.2 + 0 * time}
    # a spike outside the window must not count
    second["d"] = np.where(time < 1e-9, 5.0, second["d"])
    for devices in ({"m1": first, "m2": second}, {"m2": second, "m1": first}):
        value, name, pair = measure.max_terminal_voltage(time, devices, (2e-9, 10e-9))
        assert value == pytest.approx(1.9, rel=5e-4)
        assert name == "m1"
        assert pair == ("d", "g")
    value, name, pair = measure.max_terminal_voltage(time, {"m2": second}, (2e-9, 10e-9))
    assert value == pytest.approx(1.3, rel=5e-4)
    assert pair == ("d", "g")


def test_max_terminal_voltage_bad_input_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        measure.max_terminal_voltage(time, {"m1": {"d": time, "s": time}}, (2e-9, 3e-9))
    with pytest.raises(MeasurementError):
        measure.max_terminal_voltage(time, {"m1": {"d": time[:5], "s": time}}, (0, 1e-9))


def test_frequency_of_a_short_run_checks_its_own_window():
    time = grid(30 * PERIOD)
    signal = tone(time, frequency=1.55e9)
    assert measure.frequency(time, signal, "rise", 20, live_cycles=20) == pytest.approx(1.55e9, rel=1e-6)
    assert measure.final_swing(time, signal, "rise", live_cycles=20) == pytest.approx(1.8, rel=1e-3)
    with pytest.raises(NotOscillating):
        measure.frequency(time, signal, "rise", 20)
    growing = signal * np.minimum(1.0, time / (25 * PERIOD))
    with pytest.raises(NotOscillating):
        measure.frequency(time, growing, "rise", 20, live_cycles=20)


def stepped_tone(time, amplitudes):
    # amplitudes change at rising zero crossings, so each cycle's swing is exactly twice its own
    cycle = np.floor(time * F0).astype(int)
    return np.asarray(amplitudes)[np.minimum(cycle, len(amplitudes) - 1)] * np.sin(2 * np.pi * F0 * time)


@pytest.mark.parametrize("where", ["first", "last", "middle"])
def test_least_swing_whichever_comes_first(where):
    time = helpers.grid(80 * PERIOD, seed=4, per_cycle=200)
    amplitudes = np.full(80, 0.9)
    whole = len(measure.crossings(time, stepped_tone(time, amplitudes), "rise")) - 1
    window = np.arange(whole - 50, whole) + 1
    amplitudes[{"first": window[0], "last": window[-1], "middle": window[20]}[where]] = 0.8
    # a smaller cycle just before the window must not count
    amplitudes[window[0] - 1] = 0.5
    signal = stepped_tone(time, amplitudes)
    assert measure.least_swing(time, signal, "rise", 50) == pytest.approx(1.6, rel=5e-4)


@pytest.mark.parametrize("slope", [1, -1])
def test_least_swing_of_a_ramp(slope):
    time = helpers.grid(80 * PERIOD, seed=5, per_cycle=200)
    envelope = 0.9 + slope * 0.1 * (time / time[-1] - 0.5)
    swings = measure.swing_envelope(time, envelope * np.sin(2 * np.pi * F0 * time), "rise")[1][-50:]
    least = measure.least_swing(time, envelope * np.sin(2 * np.pi * F0 * time), "rise", 50)
    assert least == swings[0 if slope > 0 else -1]
    assert least == pytest.approx(swings.min())
    assert least < swings.max() - 0.05


def test_least_swing_needs_its_cycles():
    time = grid(20 * PERIOD)
    with pytest.raises(MeasurementError):
        measure.least_swing(time, tone(time), "rise", 50)
    with pytest.raises(MeasurementError):
        measure.least_swing(time, tone(time), "rise", 0)


def test_last_crossing_takes_the_last_edge_of_its_kind():
    time = np.linspace(0, 10e-9, 10001)
    signal = np.where((time > 2e-9) & (time < 4e-9), 1.0, 0.0) + np.where(time > 6e-9, 1.0, 0.0) - 0.5
    assert measure.last_crossing(time, signal, "fall") == pytest.approx(4e-9, abs=2e-12)
    assert measure.last_crossing(time, signal, "rise") == pytest.approx(6e-9, abs=2e-12)
    assert measure.last_crossing(time, -signal, "fall") == pytest.approx(6e-9, abs=2e-12)


def test_last_crossing_without_an_edge_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasurementError):
        measure.last_crossing(time, np.ones_like(time), "fall")
