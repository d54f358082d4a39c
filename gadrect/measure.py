import itertools

import numpy as np

LIVE_PEAK = 0.4
LIVE_CYCLES = 50
LIVE_DRIFT = 0.02


class MeasurementError(ValueError):
    pass


class NotOscillating(MeasurementError):
    pass


def crossings(time, signal, edge, level=0.0):
    """Times at which ``signal`` (a differential v(p) - v(n)) crosses ``level``.

    ``edge`` is "rise" or "fall" and has no default. Each crossing is placed
    by linear interpolation between the two samples around it, so the time
    steps may be non-uniform.
    """
    time, signal = _waveform(time, signal)
    offset = signal - level
    if edge == "rise":
        index = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    elif edge == "fall":
        index = np.flatnonzero((offset[:-1] > 0) & (offset[1:] <= 0))
    else:
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    before, after = offset[index], offset[index + 1]
    return time[index] - before * (time[index + 1] - time[index]) / (after - before)


def last_crossing(time, signal, edge, level=0.0):
    """Time of the last crossing of ``level`` on ``edge``; fails when there is none."""
    found = crossings(time, signal, edge, level)
    if len(found) == 0:
        raise MeasurementError(f"no {edge} crossing of {level}")
    return float(found[-1])


def swing_envelope(time, signal, edge):
    """Peak-to-peak swing of each whole cycle between consecutive crossings.

    Returns (cycle midpoints, peak-to-peak values). Each extreme is refined
    by a parabola through the sample and its two neighbours.
    """
    time, signal = _waveform(time, signal)
    edges = crossings(time, signal, edge)
    if len(edges) < 2:
        raise NotOscillating(f"{len(edges)} {edge} crossings, no whole cycle")

    bounds = np.searchsorted(time, edges)
    swing = np.empty(len(edges) - 1)
    for cycle, (first, last) in enumerate(zip(bounds[:-1], bounds[1:])):
        if last <= first:
            raise MeasurementError(f"cycle {cycle} holds no sample")
        segment = signal[first:last]
        high = _extreme(time, signal, first + int(np.argmax(segment)))
        low = _extreme(time, signal, first + int(np.argmin(segment)))
        swing[cycle] = high - low
    return 0.5 * (edges[:-1] + edges[1:]), swing


def least_swing(time, signal, edge, cycles):
    """Smallest peak-to-peak swing among the last ``cycles`` whole cycles."""
    _, swing = swing_envelope(time, signal, edge)
    if cycles < 1 or len(swing) < cycles:
        raise MeasurementError(f"{len(swing)} whole cycles, {cycles} asked")
    return float(swing[-cycles:].min())


def check_alive(time, signal, edge, min_peak=LIVE_PEAK, cycles=LIVE_CYCLES, max_drift=LIVE_DRIFT):
    """Raise NotOscillating unless the oscillation is settled and large.

    The last ``cycles`` whole cycles must exist, the last one must exceed
    ``min_peak`` (half its peak-to-peak), and their swings must span less
    than ``max_drift`` of their mean. Returns that mean peak-to-peak swing.
    """
    _, swing = swing_envelope(time, signal, edge)
    if len(swing) < cycles:
        raise NotOscillating(f"{len(swing)} whole cycles, {cycles} needed")
    last = swing[-cycles:]
    if last[-1] / 2 <= min_peak:
        raise NotOscillating(f"final swing {last[-1] / 2:.4g} V peak, not above {min_peak} V")
    final = float(np.mean(last))
    drift = (last.max() - last.min()) / final
    if drift >= max_drift:
        raise NotOscillating(f"envelope moves {100 * drift:.2f}% over {cycles} cycles")
    return final


def frequency(time, signal, edge, cycles, live_cycles=LIVE_CYCLES):
    """Mean frequency over the last ``cycles`` whole cycles of a live oscillation,
    whose last ``live_cycles`` cycles are checked by check_alive."""
    check_alive(time, signal, edge, cycles=live_cycles)
    edges = crossings(time, signal, edge)
    if cycles < 1 or len(edges) < cycles + 1:
        raise MeasurementError(f"{len(edges)} crossings, {cycles} whole cycles asked")
    return cycles / (edges[-1] - edges[-1 - cycles])


def final_swing(time, signal, edge, live_cycles=LIVE_CYCLES):
    """Mean peak-to-peak swing over the settled cycles checked by check_alive."""
    return check_alive(time, signal, edge, cycles=live_cycles)


def t90(time, signal, edge, start, fraction=0.9):
    """Delay from ``start`` until the swing envelope reaches and stays above
    ``fraction`` of its final value.

    The envelope is linearly interpolated between cycle midpoints. If the
    first whole cycle after ``start`` is already above the threshold, its
    midpoint is returned, which bounds the delay from above.
    """
    final = check_alive(time, signal, edge)
    middle, swing = swing_envelope(time, signal, edge)
    keep = middle >= start
    middle, swing = middle[keep], swing[keep]
    if len(swing) == 0:
        raise MeasurementError(f"no whole cycle after {start}")
    threshold = fraction * final

    below = np.flatnonzero(swing < threshold)
    if len(below) == 0:
        return middle[0] - start
    last = below[-1]
    if last == len(swing) - 1:
        raise NotOscillating("envelope ends below the threshold")
    share = (threshold - swing[last]) / (swing[last + 1] - swing[last])
    return middle[last] + share * (middle[last + 1] - middle[last]) - start


def cycle_average(time, value, signal, edge, cycles):
    """Mean of ``value`` (a supply current) over the last ``cycles`` whole
    cycles of ``signal``, integrated between crossings so that no part cycle
    biases it."""
    time, value = _waveform(time, value)
    _, signal = _waveform(time, signal)
    edges = crossings(time, signal, edge)
    if cycles < 1 or len(edges) < cycles + 1:
        raise MeasurementError(f"{len(edges)} crossings, {cycles} whole cycles asked")
    begin, end = edges[-1 - cycles], edges[-1]
    return _integral(time, value, begin, end) / (end - begin)


def coverage_margin(ranges, band=(1.55e9, 1.65e9)):
    """Worst margin of the band coverage by a set of tuning ranges.

    ``ranges`` maps each bank code to its frequencies at the two ends of the
    tuning voltage, in either order. For every frequency in ``band`` the best
    code is the one whose nearer range end is furthest away; the margin is the
    least of these distances over the band, negative where a frequency is
    reached by no code. Returns (margin, frequency where it occurs).
    """
    if not ranges:
        raise MeasurementError("no tuning ranges")
    ends = np.array([sorted(pair) for pair in ranges.values()], dtype=float)
    if ends.shape[1] != 2 or not np.all(np.isfinite(ends)):
        raise MeasurementError(f"tuning ranges must be finite pairs: {ranges}")
    low, high = sorted(band)

    # the best-code distance is piecewise linear, so its minimum lies at a band
    # end or where one range's falling side meets another's rising side
    candidates = [low, high]
    candidates += [(top + bottom) / 2 for top, bottom in itertools.product(ends[:, 1], ends[:, 0])]
    candidates = np.array([f for f in candidates if low <= f <= high])

    distance = np.minimum(candidates[:, None] - ends[:, 0], ends[:, 1] - candidates[:, None])
    best = distance.max(axis=1)
    worst = int(np.argmin(best))
    return float(best[worst]), float(candidates[worst])


def max_terminal_voltage(time, devices, window):
    """Largest voltage across any two terminals of any device within ``window``.

    ``devices`` maps a device name to a mapping of terminal name to waveform.
    Returns (voltage, device, (terminal, terminal)), the first terminal being
    the higher one.
    """
    time = np.asarray(time, dtype=float)
    begin, end = window
    inside = (time >= begin) & (time <= end)
    if not np.any(inside):
        raise MeasurementError(f"no sample in window {window}")
    if not devices:
        raise MeasurementError("no devices")

    best = (-np.inf, None, None)
    for name, terminals in devices.items():
        if len(terminals) < 2:
            raise MeasurementError(f"{name}: fewer than two terminals")
        labels = list(terminals)
        stack = np.array([_waveform(time, terminals[label])[1][inside] for label in labels])
        spread = stack.max(axis=0) - stack.min(axis=0)
        moment = int(np.argmax(spread))
        if spread[moment] > best[0]:
            pair = (labels[int(np.argmax(stack[:, moment]))], labels[int(np.argmin(stack[:, moment]))])
            best = (float(spread[moment]), name, pair)
    return best


def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError(f"time {time.shape} and signal {signal.shape} do not match")
    if len(time) < 2:
        raise MeasurementError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, signal


def _extreme(time, signal, index):
    if index == 0 or index == len(signal) - 1:
        return signal[index]
    span = time[index + 1] - time[index - 1]
    left = (time[index - 1] - time[index]) / span
    right = (time[index + 1] - time[index]) / span
    rise_left = signal[index - 1] - signal[index]
    rise_right = signal[index + 1] - signal[index]
    determinant = left * right * (left - right)
    curvature = (rise_left * right - rise_right * left) / determinant
    slope = (rise_right * left * left - rise_left * right * right) / determinant
    if curvature == 0 or not left <= -slope / (2 * curvature) <= right:
        return signal[index]
    return signal[index] - slope * slope / (4 * curvature)


def _integral(time, value, begin, end):
    inside = (time > begin) & (time < end)
    t = np.concatenate(([begin], time[inside], [end]))
    v = np.concatenate(([np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))
