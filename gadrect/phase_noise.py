"""Phase-noise estimate from an impulse sensitivity function (ISF).

The theory is that of Hajimiri and Lee, "A general theory of phase noise in
electrical oscillators", IEEE Journal of Solid-State Circuits, 1998. Every
density here is single-sided (a resistor gives 4kT/R), as ngspice's .noise
reports it, and L(df) is the single-sideband phase noise in 1/Hz.

Gamma is dimensionless and is normalised to one charge ``q_max`` for the
whole oscillator, so the ISFs of different nodes can be subtracted. A
positive Gamma means that positive charge pushed into the node advances the
phase, so the crossings after the kick come earlier.
"""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
TWO_PI = 2 * np.pi


class EstimateError(ValueError):
    pass


@dataclass
class Isf:
    phase: np.ndarray
    gamma: np.ndarray
    even: np.ndarray
    period: float

    def mean(self):
        return periodic_mean(self.phase, self.gamma)

    def rms(self):
        return float(np.sqrt(periodic_mean(self.phase, self.gamma ** 2)))


def isf_from_kicks(reference, positive, negative, kick_times, kick_charge, q_max, settle=0.5):
    """ISF of one node from the crossings of three runs.

    ``reference``, ``positive`` and ``negative`` are crossing times (one edge)
    of the unkicked run and of runs kicked by +``kick_charge`` and
    -``kick_charge`` at ``kick_times`` (the charge centroid of each pulse).
    The phase of a kick is measured from the reference crossing just before it.

    Returns an Isf sorted by phase: ``gamma`` is the part odd in the charge
    and ``even`` the part that grows with the kick, a check on its size.
    """
    reference = np.asarray(reference, dtype=float)
    kicks = np.sort(np.asarray(kick_times, dtype=float))
    if kick_charge <= 0 or q_max <= 0:
        raise EstimateError("kick charge and q_max must be positive")

    # the period over the kicks, not over the whole run, whose start-up runs at another frequency
    span = reference[(reference >= kicks[0]) & (reference <= kicks[-1])]
    if len(span) < 2:
        raise EstimateError("fewer than two reference crossings among the kicks")
    period = (span[-1] - span[0]) / (len(span) - 1)
    scale = TWO_PI / period * q_max / kick_charge
    pushed = scale * np.diff(settled_shifts(reference, positive, kicks, settle))
    pulled = -scale * np.diff(settled_shifts(reference, negative, kicks, settle))

    before = np.searchsorted(reference, kicks) - 1
    local = reference[before + 1] - reference[before]
    phase = TWO_PI * (kicks - reference[before]) / local

    order = np.argsort(phase)
    return Isf(phase[order], 0.5 * (pushed + pulled)[order], 0.5 * (pushed - pulled)[order], period)


def settled_shifts(reference, run, kick_times, settle=0.5):
    """Mean advance of ``run`` over ``reference`` in each settled window.

    Window j spans the interval between kick j-1 and kick j less its first
    ``settle`` fraction; window 0 ends at the first kick and the last one
    starts after the last kick. Returns len(kick_times) + 1 advances (s), so
    that their differences are the settled advances due to each kick.
    """
    reference = np.asarray(reference, dtype=float)
    run = np.asarray(run, dtype=float)
    kicks = np.sort(np.asarray(kick_times, dtype=float))
    if len(kicks) < 2:
        raise EstimateError("at least two kicks are needed")
    if len(reference) < 3:
        raise EstimateError("reference run has fewer than three crossings")
    if abs(len(reference) - len(run)) > 1:
        raise EstimateError(f"runs have {len(reference)} and {len(run)} crossings")

    period = (reference[-1] - reference[0]) / (len(reference) - 1)
    spacing = float(np.median(np.diff(kicks)))
    if kicks[0] - spacing * (1 - settle) < reference[0] or kicks[-1] + spacing > reference[-1]:
        raise EstimateError("kicks leave no settled window inside the reference run")

    count = min(len(reference), len(run))
    shift = reference[:count] - run[:count]
    if np.any(np.abs(shift) > period / 4):
        raise EstimateError("crossings of the run do not pair with the reference")

    starts = np.concatenate(([kicks[0] - spacing], kicks)) + settle * spacing
    stops = np.concatenate((kicks, [kicks[-1] + spacing]))
    settled = []
    for start, stop in zip(starts, stops):
        inside = (reference[:count] >= start) & (reference[:count] < stop)
        if not np.any(inside):
            raise EstimateError(f"no crossing settled between {start:.6g} and {stop:.6g} s")
        settled.append(shift[inside].mean())
    return np.array(settled)


def effective_isf(isf, node_a, node_b, ground=("0", "gnd")):
    """Gamma_a - Gamma_b for a device between two nodes.

    ``isf`` maps node name to Gamma at common phases. A device's noise current
    is taken as pushed into node_a and drawn from node_b. Only a ground node
    has Gamma zero without a measurement.
    """
    def lookup(node):
        if node.lower() in ground:
            return 0.0
        if node not in isf:
            raise EstimateError(f"no measured ISF for node {node}")
        return np.asarray(isf[node], dtype=float)

    return lookup(node_a) - lookup(node_b)


def periodic_mean(phase, values):
    """Cycle average of samples at arbitrary phases (trapezoidal on the circle)."""
    phase = np.mod(np.asarray(phase, dtype=float), TWO_PI)
    values = np.asarray(values, dtype=float)
    if phase.shape != values.shape or len(phase) < 2:
        raise EstimateError("phases and values must match, two at least")
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    gaps = np.diff(np.concatenate((phase, [phase[0] + TWO_PI])))
    weight = 0.5 * (gaps + np.roll(gaps, 1))
    return float(np.sum(weight * values) / TWO_PI)


def periodic_interpolate(phase, values, at, harmonics=None):
    """Evaluate a periodic function sampled at ``phase`` at phases ``at``.

    A least-squares Fourier series is fitted with ``harmonics`` terms, by
    default the most that the samples support.
    """
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if harmonics is None:
        harmonics = (len(phase) - 1) // 2
    if harmonics < 1 or 2 * harmonics + 1 > len(phase):
        raise EstimateError(f"{len(phase)} samples cannot carry {harmonics} harmonics")

    def basis(x):
        x = np.asarray(x, dtype=float)[:, None]
        n = np.arange(1, harmonics + 1)
        return np.hstack((np.ones_like(x), np.cos(n * x), np.sin(n * x)))

    coefficients, *_ = np.linalg.lstsq(basis(phase), values, rcond=None)
    return basis(at) @ coefficients


def white_density(phase, gamma, density):
    """Effective white density mean(Gamma^2 S) of a cyclostationary source.

    ``gamma`` is the device's effective ISF and ``density`` its .noise density
    (A^2/Hz) at the operating point of each phase.
    """
    return periodic_mean(phase, np.asarray(gamma) ** 2 * _density(density))


def flicker_density(phase, gamma, density):
    """Effective flicker density (mean(Gamma sqrt(S)))^2 at one offset.

    ``density`` is the flicker part of the .noise density at the offset for
    each phase. Its square root is the noise modulation, so the slow noise
    is upconverted through the mean of the ISF times that modulation.
    """
    return periodic_mean(phase, np.asarray(gamma) * np.sqrt(_density(density))) ** 2


def phase_noise(effective_density, q_max, offset):
    """L(df) = S_eff / (8 pi^2 df^2 q_max^2) in 1/Hz, S_eff from white_density or flicker_density."""
    if q_max <= 0 or offset <= 0:
        raise EstimateError("q_max and offset must be positive")
    return effective_density / (2 * (TWO_PI * offset) ** 2 * q_max ** 2)


def slow_source(sensitivity, density, offset):
    """L(df) = K^2 S / (2 df^2) of a slow source modulating the frequency.

    ``sensitivity`` is K in Hz per unit of the source (Hz/A for a current
    across the source, Hz/V for a control voltage) and ``density`` its
    single-sided density in unit^2/Hz at df.
    """
    if offset <= 0 or not density >= 0 or not np.isfinite(density) or not np.isfinite(sensitivity):
        raise EstimateError("offset must be positive, density not negative and both finite")
    return sensitivity ** 2 * density / (2 * offset ** 2)


def device_terms(isf_phase, isf, node_a, node_b, noise_phase, white, flicker, q_max, offset):
    """White and flicker terms L(df) of one device, from its own noise alone.

    ``isf`` maps node to Gamma at ``isf_phase``. ``white`` and ``flicker`` are
    the device's densities at ``noise_phase``, the flicker one at ``offset``.
    Returns (white term, flicker term) in 1/Hz.
    """
    gamma = effective_isf(isf, node_a, node_b)
    if np.ndim(gamma) == 0:
        raise EstimateError(f"device between {node_a} and {node_b} sees no measured node")
    at_noise = periodic_interpolate(isf_phase, gamma, noise_phase)
    white_term = phase_noise(white_density(noise_phase, at_noise, white), q_max, offset)
    flicker_term = phase_noise(flicker_density(noise_phase, at_noise, flicker), q_max, offset)
    return white_term, flicker_term


def flicker_part(total, white, tolerance=1e-9, floor=0.0):
    """Flicker part of a density, ``total`` at the offset less ``white``.

    A difference below zero by no more than ``tolerance`` of the white part,
    or by no more than ``floor`` (A^2/Hz), becomes zero, a larger one is an
    error.
    """
    total = np.asarray(total, dtype=float)
    white = np.asarray(white, dtype=float)
    if floor < 0:
        raise EstimateError("the flicker floor must not be negative")
    part = total - white
    below = part < -np.maximum(tolerance * np.abs(white), floor)
    if np.any(below):
        worst = int(np.argmin(np.where(below, part, 0.0)))
        raise EstimateError(f"density at the offset is below the white density by {-part.flat[worst]:.3e} A^2/Hz "
                            f"at point {worst}")
    return np.maximum(part, 0.0)


def tail_check(predicted, measured, ratio):
    """Mean tail ISF against a dc current into the tail, both in Hz/A.

    They must have the same sign and agree within a factor ``ratio``.
    Returns predicted / measured.
    """
    if ratio <= 1:
        raise EstimateError("the tail check's ratio must exceed 1")
    if not (np.isfinite(predicted) and np.isfinite(measured)) or measured == 0:
        raise EstimateError(f"tail check on {predicted} and {measured} Hz/A")
    agreement = predicted / measured
    if not 1 / ratio <= agreement <= ratio:
        raise EstimateError(f"mean tail ISF predicts {predicted / 1e9:.3f} MHz/mA, a dc current gives "
                            f"{measured / 1e9:.3f} MHz/mA, outside a factor {ratio:.3f}")
    return agreement


def closure(measured, predicted, tolerance):
    """A sensitivity built from parts against the same one measured whole.

    Both carry their sign and must agree within ``tolerance`` (0.1 for 10%).
    Returns predicted / measured.
    """
    if not 0 < tolerance < 1:
        raise EstimateError("the closure tolerance must lie between 0 and 1")
    if not (np.isfinite(predicted) and np.isfinite(measured)) or measured == 0:
        raise EstimateError(f"closure on {predicted} and {measured}")
    ratio = predicted / measured
    if not abs(ratio - 1) <= tolerance:
        raise EstimateError(f"the parts give {predicted:.4g} against {measured:.4g} measured, ratio {ratio:.4f}, "
                            f"outside 1 +- {tolerance:g}")
    return ratio


def allowed_density(total, gain, offset, margin_db):
    """Density of a slow source that gives a term ``margin_db`` under ``total`` (1/Hz) at ``offset``.

    ``gain`` is the frequency's sensitivity to the source at that offset.
    """
    if not (total > 0 and np.isfinite(total) and np.isfinite(gain) and gain != 0 and offset > 0):
        raise EstimateError(f"allowed density from a total of {total} and a gain of {gain}")
    return 10 ** (-margin_db / 10) * total * 2 * offset ** 2 / gain ** 2


def tail_isf_model(gamma_p, gamma_n, share):
    """Tail ISF from the tank ISFs, for corners where it is not measured.

    Charge put on the tail leaves through the pair, so it reaches each tank
    node in proportion to the share of the pair's conduction on that side:
    Gamma_tail = s Gamma_p + (1 - s) Gamma_n, ``share`` s being the part of
    the device whose drain is the p node.
    """
    share = np.asarray(share, dtype=float)
    if np.any(share < 0) or np.any(share > 1) or not np.all(np.isfinite(share)):
        raise EstimateError("conduction shares must lie between 0 and 1")
    return share * np.asarray(gamma_p, dtype=float) + (1 - share) * np.asarray(gamma_n, dtype=float)


def dbc(value):
    if value <= 0:
        raise EstimateError(f"phase noise {value} is not positive")
    return 10 * np.log10(value)


def combine(terms):
    """Sum terms given in 1/Hz as powers. Returns (total dBc/Hz, {name: dBc/Hz}).

    A negative or non-finite term is an error, a term of zero (a source whose
    paths cancel) prints as -inf.
    """
    if not terms:
        raise EstimateError("no terms")
    bad = sorted(name for name, value in terms.items() if not np.isfinite(value) or value < 0)
    if bad:
        raise EstimateError(f"terms {', '.join(bad)} are negative or not finite")
    total = sum(terms.values())
    return dbc(total), {name: (dbc(value) if value > 0 else -np.inf) for name, value in terms.items()}


def _density(density):
    density = np.asarray(density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise EstimateError("densities must be finite and not negative")
    return density
