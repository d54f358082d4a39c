import numpy as np

from gadrect.measure import MeasurementError, _waveform, crossings


def harmonic_amplitudes(time, signal, edge, cycles, orders=(1, 3)):
    """Peak amplitude of each harmonic in ``orders`` over the last ``cycles``
    whole cycles of ``signal``, its period taken from the crossings.

    The samples may be non-uniform, so the Fourier integral is taken by the
    trapezoid rule between the first and last crossing of the window.
    """
    time, signal = _waveform(time, signal)
    edges = crossings(time, signal, edge)
    if cycles < 1 or len(edges) < cycles + 1:
        raise MeasurementError(f"{len(edges)} crossings, {cycles} whole cycles asked")
    begin, end = edges[-1 - cycles], edges[-1]
    inside = (time > begin) & (time < end)
    moments = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(moments, time, signal)
    omega = 2 * np.pi * cycles / (end - begin)
    amplitudes = {}
    for order in orders:
        if order < 1:
            raise MeasurementError(f"harmonic order {order} is not positive")
        phasor = values * np.exp(-1j * order * omega * (moments - begin))
        amplitudes[order] = float(2 * abs(np.trapezoid(phasor, moments)) / (end - begin))
    return amplitudes


def third_harmonic_ratio(time, signal, edge, cycles):
    """V3/V1 of ``signal`` over its last ``cycles`` whole cycles."""
    amplitudes = harmonic_amplitudes(time, signal, edge, cycles, (1, 3))
    if amplitudes[1] <= 0:
        raise MeasurementError("no fundamental")
    return amplitudes[3] / amplitudes[1]


def triode_fraction(time, vds, vdsat, vgs, vth, window):
    """Share of ``window`` in which a MOS conducts in triode.

    Magnitudes are compared, so the same call serves n and p devices: the
    device conducts where |vgs| exceeds |vth| and is in triode where, in
    addition, |vds| is below |vdsat|. Each sample interval counts by its
    length, judged at its midpoint.
    """
    time = np.asarray(time, dtype=float)
    arrays = []
    for name, values in (("vds", vds), ("vdsat", vdsat), ("vgs", vgs), ("vth", vth)):
        _, values = _waveform(time, values)
        arrays.append(np.abs(values))
    vds, vdsat, vgs, vth = arrays
    begin, end = window
    if not end > begin:
        raise MeasurementError(f"empty window {window}")
    if begin < time[0] or end > time[-1]:
        raise MeasurementError(f"window {window} outside the samples")

    inside = (time > begin) & (time < end)
    moments = np.concatenate(([begin], time[inside], [end]))
    middle = 0.5 * (moments[:-1] + moments[1:])
    conducting = np.interp(middle, time, vgs) > np.interp(middle, time, vth)
    triode = np.interp(middle, time, vds) < np.interp(middle, time, vdsat)
    return float(np.sum(np.diff(moments)[conducting & triode]) / (end - begin))
