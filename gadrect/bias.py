import math
import tomllib
from pathlib import Path

import numpy as np

from gadrect.measure import MeasurementError, _waveform, crossings, last_crossing

NODES = ("tail_gate", "var_bias")


def supply_level(final, floor=1.62, share=0.99):
    """Level at which a rising supply counts as up: ``floor``, or ``share`` of ``final`` where that is lower.

    A corner whose final supply is the floor itself (1.62 V less the source
    resistance's drop) would otherwise never cross it on a ramp.
    """
    if not final > 0:
        raise MeasurementError(f"final supply {final} is not positive")
    return min(floor, share * final)


def first_rise(time, value, level, after=0.0):
    """First moment after ``after`` at which ``value`` rises through ``level``."""
    found = crossings(time, value, "rise", level)
    found = found[found >= after]
    if len(found) == 0:
        raise MeasurementError(f"never rises through {level:.4g} after {after:.4g} s")
    return float(found[0])


def release_time(time, start, supply, after=0.0):
    """Moment at which START falls through half the supply for good, after ``after``.

    START follows the supply while the timer is held, so only its last fall
    through VDD/2 is the release, and it must still be low at the end.
    """
    time, start = _waveform(time, start)
    _, supply = _waveform(time, supply)
    keep = time >= after
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"fewer than two samples after {after:.4g} s")
    time, offset = time[keep], start[keep] - 0.5 * supply[keep]
    if offset[-1] > 0:
        raise MeasurementError("START is still high at the end")
    try:
        return last_crossing(time, offset, "fall")
    except MeasurementError:
        raise MeasurementError(f"START does not fall after {after:.4g} s") from None


def error_at(time, value, final, moment):
    """``value`` less its ``final`` value at ``moment``, which must lie inside the run."""
    time, value = _waveform(time, value)
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"{moment:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    if not math.isfinite(final):
        raise MeasurementError(f"final value {final} is not finite")
    return float(np.interp(moment, time, value)) - final


def implied_error(errors, gains):
    """Frequency error in Hz from node errors in V, summed with each node's gain in Hz/V and its sign."""
    missing = set(errors) ^ set(gains)
    if missing:
        raise MeasurementError(f"errors and gains differ in nodes {sorted(missing)}")
    return sum(gains[node] * np.asarray(errors[node], dtype=float) for node in errors)


def load_gains(path, corner):
    """Gain of the frequency to each filtered node at ``corner``, Hz/V, from a TOML table of corners."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no gain table") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if corner not in table:
        raise MeasurementError(f"{path}: no gains for corner {corner}")
    row = table[corner]
    gains = {}
    for node in NODES:
        value = row.get(node)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{path}: {corner}.{node} is {value!r}, not a number")
        gains[node] = float(value)
    extra = set(row) - set(NODES)
    if extra:
        raise MeasurementError(f"{path}: unknown nodes {sorted(extra)} at {corner}")
    return gains
