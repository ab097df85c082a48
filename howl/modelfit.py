"""Fits that turn block measurements into the loop model's parameters."""

from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from howl.measure import MeasurementError

BANDS = 32


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasurementError("a measured value is not finite")


def band_table(bands, frequencies, degree=2):
    """Ring frequency at every band code from a few measured bands.

    The tail sources are binary weighted, so the tail current is linear in the code and the
    frequency nearly so; a low-order polynomial in the code carries the bend. Returns the 32
    frequencies and the largest residual of the fit relative to the measured frequency.
    """
    bands = np.asarray(bands, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if bands.ndim != 1 or bands.shape != frequencies.shape or bands.size < degree + 2:
        raise MeasurementError("a band fit of degree %d needs %d or more bands, one frequency each"
                               % (degree, degree + 2))
    _finite(bands, frequencies)
    if np.unique(bands).size != bands.size or bands.min() < 0 or bands.max() > BANDS - 1:
        raise MeasurementError("band codes must be distinct and within 0 to %d" % (BANDS - 1))
    order = np.argsort(bands)
    if np.any(np.diff(frequencies[order]) <= 0):
        raise MeasurementError("frequency does not rise with the band code")
    coefficients = np.polyfit(bands, frequencies, degree)
    residual = float(np.max(np.abs(np.polyval(coefficients, bands) / frequencies - 1)))
    table = np.polyval(coefficients, np.arange(BANDS))
    if np.any(np.diff(table) <= 0) or table[0] <= 0:
        raise MeasurementError("the fitted band table does not rise with the code")
    return table, residual


def time_constant(t, y, start):
    """Time constant of a settling y(t) = final + (initial - final) exp(-(t - start)/tau).

    Samples before start are ignored. The record must run for more than one time constant,
    so that the final value is seen, and the step must be clear of the wiggle around the fit.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1:
        raise MeasurementError("time and signal differ in shape")
    _finite(t, y)
    after = t >= start
    t, y = t[after] - start, y[after]
    if t.size < 8:
        raise MeasurementError("fewer than eight samples after the step")
    step = y[-1] - y[0]
    if step == 0:
        raise MeasurementError("the signal does not move after the step")

    # first guess from the 63% point
    reached = np.nonzero((y - y[0]) / step >= 1 - np.exp(-1))[0]
    guess = t[reached[0]] if reached.size and t[reached[0]] > 0 else t[-1] / 3

    def settling(time, final, initial, tau):
        return final + (initial - final) * np.exp(-time / tau)

    try:
        (final, initial, tau), _ = curve_fit(settling, t, y, p0=(y[-1], y[0], guess),
                                             maxfev=5000)
    except (RuntimeError, ValueError) as error:
        raise MeasurementError("no exponential fits the step: %s" % error)
    if not tau > 0:
        raise MeasurementError("the fitted time constant is not positive")
    if t[-1] < 1.0 * tau:
        raise MeasurementError("the record ends at %.3g of the time constant" % (t[-1] / tau))
    wiggle = np.max(np.abs(settling(t, final, initial, tau) - y))
    if wiggle > 0.1 * abs(final - initial):
        raise MeasurementError("the step does not settle as one exponential (%.0f%% off)"
                               % (100 * wiggle / abs(final - initial)))
    return float(tau)


def tanh_scale(errors, areas, slope):
    """Scale s of area = slope * s * tanh((error - zero)/s), with the small-signal slope given.

    Returns s and the zero. Points that compress by less than 1% at the largest error do not
    fix s, so the fit is refused rather than returning a guess.
    """
    errors = np.asarray(errors, dtype=float)
    areas = np.asarray(areas, dtype=float)
    if errors.shape != areas.shape or errors.ndim != 1 or errors.size < 4:
        raise MeasurementError("a tanh fit needs four or more errors, one area each")
    _finite(errors, areas)
    if not slope > 0:
        raise MeasurementError("the small-signal slope must be positive")
    span = float(np.max(np.abs(errors)))
    if not span > 0:
        raise MeasurementError("every error is zero")

    # fitted in units of the largest error, where curve_fit's tolerances apply
    x = errors / span
    y = areas / (slope * span)

    def law(error, scale, zero):
        return scale * np.tanh((error - zero) / scale)

    try:
        (scale, zero), _ = curve_fit(law, x, y, p0=(1.0, 0.0), bounds=([0.05, -1.0], [100.0, 1.0]))
    except (RuntimeError, ValueError) as error:
        raise MeasurementError("no tanh fits the pump's areas: %s" % error)
    scale, zero = scale * span, zero * span
    compression = 1 - scale * np.tanh(span / scale) / span
    if compression < 0.01:
        raise MeasurementError("the areas compress by only %.2g%% within %.3g s"
                               % (100 * compression, span))
    return float(scale), float(zero)


def share_ratio(held_low, shared_low, held_high, shared_high):
    """Share divider with ptrim3 low over that with it high, each the slope of the held
    differential against the pair's own differential."""
    dividers = []
    for held, shared in ((held_low, shared_low), (held_high, shared_high)):
        held = np.asarray(held, dtype=float)
        shared = np.asarray(shared, dtype=float)
        if held.shape != shared.shape or held.ndim != 1 or held.size < 2:
            raise MeasurementError("a share divider needs two or more cycles, one level each")
        _finite(held, shared)
        if not np.ptp(shared) > 0:
            raise MeasurementError("the pair's differential does not move")
        divider = np.polyfit(shared, held, 1)[0]
        if not divider > 1:
            raise MeasurementError("share divider %.3g is not above 1" % divider)
        dividers.append(divider)
    return float(dividers[0] / dividers[1])


def write_parameters(path, parameters, controls=()):
    """Writes the model's plusargs, one `+name=value` a line, and returns them as a list."""
    arguments = []
    for name, value in parameters.items():
        value = float(value)
        if not np.isfinite(value):
            raise MeasurementError("model parameter %s is not finite" % name)
        arguments.append("+%s=%.9g" % (name, value))
    arguments += ["+%s=%s" % pair for pair in controls]
    Path(path).write_text("\n".join(arguments) + "\n")
    return arguments
