import numpy as np

from gadrect.measure import MeasurementError, _waveform


def settling_time(time, value, final, tolerance, start=0.0):
    """Delay from ``start`` after which ``value`` stays within ``tolerance`` of ``final``.

    The last sample outside the band and the first inside it are joined by a
    straight line to place the moment. A waveform that ends outside the band
    has not settled and raises MeasurementError.
    """
    time, value = _waveform(time, value)
    if tolerance <= 0:
        raise MeasurementError(f"tolerance {tolerance} is not positive")
    keep = time >= start
    time, value = time[keep], value[keep]
    if len(time) < 2:
        raise MeasurementError(f"fewer than two samples after {start}")
    error = np.abs(value - final) - tolerance
    outside = np.flatnonzero(error > 0)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError(f"still {error[-1] + tolerance:.4g} from its final value at the end")
    share = error[last] / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)
