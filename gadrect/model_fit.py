from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from gadrect import measure

CODES = tuple(range(8))
FIT_VTUNE = (0.3, 0.55, 1.05, 1.3)
CHECK_VTUNE = 0.8
TUNE_RANGE = (0.3, 1.3)
F_NOM = 1.6e9

# bounds of an s-curve's centre and width (V); the width keeps tanh from a step
CENTRE_BOUNDS = (-1.0, 3.0)
WIDTH_BOUNDS = (0.05, 3.0)


class FitError(ValueError):
    pass


@dataclass
class BlockRun:
    frequency: float
    amplitude: float
    supply: float
    ibias_volts: float

    def check(self, label):
        values = (self.frequency, self.amplitude, self.supply, self.ibias_volts)
        if not all(np.isfinite(value) for value in values):
            raise FitError(f"{label}: non-finite figure in {self}")
        if self.frequency <= 0 or self.amplitude <= 0 or self.ibias_volts <= 0:
            raise FitError(f"{label}: frequency, amplitude and IBIAS level must be positive, not {self}")


@dataclass
class Parameters:
    vdd_nom: float
    pushing: float
    curves: dict
    amplitudes: dict
    idd: float
    r_ibias: float
    residual: float
    f_nom: float = F_NOM

    def frequency(self, code, vtune, vdd=None):
        """The model's frequency, the same expression as in the Verilog-A."""
        middle, span, centre, width = self.curves[code]
        value = middle + span * np.tanh((np.asarray(vtune, dtype=float) - centre) / width)
        if vdd is not None:
            value = value + self.pushing * (vdd - self.vdd_nom)
        return value

    def kvco(self, code, vtune):
        middle, span, centre, width = self.curves[code]
        return span / width / np.cosh((np.asarray(vtune, dtype=float) - centre) / width) ** 2

    def card(self, name, title):
        """An ngspice model card for the gadrect_vco Verilog-A module."""
        lines = [f"* {title}", f".model {name} gadrect_vco",
                 f"+ f_nom={self.f_nom:.9e} vdd_nom={self.vdd_nom:.6f} pushing={self.pushing:.9e}",
                 f"+ idd={self.idd:.9e} r_ibias={self.r_ibias:.9e}"]
        for code in CODES:
            middle, span, centre, width = self.curves[code]
            lines.append(f"+ f_mid{code}={middle:.9e} f_span{code}={span:.9e} v_mid{code}={centre:.9e} "
                         f"v_width{code}={width:.9e} amp{code}={self.amplitudes[code]:.9e}")
        return "\n".join(lines) + "\n"


def fit_curve(vtunes, frequencies):
    """The s-curve middle + span tanh((VTUNE - centre) / width) through one code's points.

    Frequency must rise with VTUNE. Returns the four parameters and the
    largest distance of a point from the curve.
    """
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(vtunes) < 4 or len(set(vtunes)) != len(vtunes):
        raise FitError(f"an s-curve needs four distinct points, not VTUNE {list(vtunes)}")
    order = np.argsort(vtunes)
    vtunes, frequencies = vtunes[order], frequencies[order]
    rise = frequencies[-1] - frequencies[0]
    if rise <= 0:
        raise FitError(f"frequency does not rise with VTUNE: {frequencies[0]:.6g} to {frequencies[-1]:.6g} Hz")

    scale = rise
    start = [(frequencies.mean() - frequencies[0]) / scale, 0.6, float(vtunes.mean()), 0.3]
    lower = [-np.inf, 1e-3, CENTRE_BOUNDS[0], WIDTH_BOUNDS[0]]
    upper = [np.inf, np.inf, CENTRE_BOUNDS[1], WIDTH_BOUNDS[1]]

    def misfit(values):
        middle, span, centre, width = values
        return middle + span * np.tanh((vtunes - centre) / width) - (frequencies - frequencies[0]) / scale

    result = least_squares(misfit, start, bounds=(lower, upper), xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)
    if not result.success:
        raise FitError(f"s-curve fit did not converge: {result.message}")
    middle, span, centre, width = result.x
    curve = (frequencies[0] + middle * scale, span * scale, centre, width)
    residual = float(np.max(np.abs(result.fun))) * scale
    return tuple(float(value) for value in curve), residual


def fit(runs, vdd, push_low, push_high, push_step, ibias):
    """Model parameters of one corner from its block runs.

    ``runs`` maps (code, vtune) to a BlockRun for every code at every
    FIT_VTUNE, and must not hold the check point. ``push_low`` and
    ``push_high`` are BlockRuns at ``vdd`` less and plus ``push_step``.
    """
    expected = {(code, vtune) for code in CODES for vtune in FIT_VTUNE}
    if any(np.isclose(vtune, CHECK_VTUNE) for _, vtune in runs):
        raise FitError(f"a block run at the check point VTUNE {CHECK_VTUNE} V is offered to the fit")
    missing = sorted(expected - set(runs))
    if missing:
        raise FitError(f"block runs missing: {missing}")
    extra = sorted(set(runs) - expected)
    if extra:
        raise FitError(f"block runs the fit does not use: {extra}")
    for key, run in runs.items():
        run.check(f"code {key[0]} at {key[1]} V")
    for label, run in (("pushing low", push_low), ("pushing high", push_high)):
        run.check(label)
    if push_step <= 0 or ibias <= 0:
        raise FitError("pushing step and bench current must be positive")

    curves, amplitudes, residual = {}, {}, 0.0
    for code in CODES:
        frequencies = [runs[code, vtune].frequency for vtune in FIT_VTUNE]
        try:
            curves[code], distance = fit_curve(FIT_VTUNE, frequencies)
        except FitError as error:
            raise FitError(f"code {code}: {error}") from None
        residual = max(residual, distance)
        amplitudes[code] = float(np.mean([runs[code, vtune].amplitude for vtune in FIT_VTUNE]))

    pushing = (push_high.frequency - push_low.frequency) / (2 * push_step)
    idd = float(np.mean([run.supply for run in runs.values()])) - ibias
    r_ibias = float(np.mean([run.ibias_volts for run in runs.values()])) / ibias
    return Parameters(vdd, pushing, curves, amplitudes, idd, r_ibias, residual)


def coverage(parameters, points=201, band=(1.55e9, 1.65e9)):
    """Band coverage margin of the fitted curves on a fine VTUNE grid."""
    grid = np.linspace(*TUNE_RANGE, points)
    ranges = {}
    for code in CODES:
        curve = parameters.frequency(code, grid)
        ranges[code] = (float(curve.min()), float(curve.max()))
    return measure.coverage_margin(ranges, band)


def agreement(model, transistors):
    """Largest frequency error of the model over the codes, in percent of
    the transistor figure, and the code where it occurs."""
    if set(model) != set(CODES) or set(transistors) != set(CODES):
        raise FitError(f"both sides need every code: model {sorted(model)}, transistors {sorted(transistors)}")
    errors = {}
    for code in CODES:
        if not (np.isfinite(model[code]) and np.isfinite(transistors[code]) and transistors[code] > 0):
            raise FitError(f"code {code}: frequencies {model[code]} and {transistors[code]}")
        errors[code] = 100 * abs(model[code] - transistors[code]) / transistors[code]
    worst = max(errors, key=errors.get)
    return errors[worst], worst
