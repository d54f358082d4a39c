import numpy as np
import pytest

from gadrect.measure import MeasurementError
from gadrect.settling import settling_time


def test_exponential_known_answer():
    time = np.linspace(0, 500e-9, 50001)
    value = 1.0 * (1 - np.exp(-time / 20e-9))
    assert settling_time(time, value, 1.0, 0.01) == pytest.approx(20e-9 * np.log(100), rel=1e-3)
    assert settling_time(time, 2 - value, 1.0, 0.01) == pytest.approx(20e-9 * np.log(100), rel=1e-3)


def test_start_and_ringing():
    time = np.linspace(0, 1e-6, 100001)
    ring = 50e-9
    value = 0.5 + 0.2 * np.exp(-time / 100e-9) * np.cos(2 * np.pi * time / ring)
    envelope = 100e-9 * np.log(20)
    # the start exceeds the window of half a ringing period, so a dropped or doubled offset falls outside it
    start = 40e-9
    found = settling_time(time, value, 0.5, 0.01, start=start)
    assert envelope - ring / 2 - start < found <= envelope - start


def test_unsettled_and_garbled():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        settling_time(time, time * 1e6, 0.5, 0.01)
    with pytest.raises(MeasurementError):
        settling_time(time, time[:-1], 0.5, 0.01)
    with pytest.raises(MeasurementError):
        settling_time(time, time, 0.5, 0.0)
    assert settling_time(time, np.full_like(time, 0.5), 0.5, 0.01) == 0.0
