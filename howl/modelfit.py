"""Fits that turn block measurements into the loop model's parameters."""

from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit, least_squares
from scipy.signal import lsim

from howl.measure import MeasurementError
from howl.pump import window_means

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


def time_constant(t, y, start, delay=False):
    """Time constant of a settling y(t) = final + (initial - final) exp(-(t - start)/tau).

    Samples before start are ignored. The record must run for more than one time constant,
    so that the final value is seen, and the step must be clear of the wiggle around the fit.
    With delay, the exponential may start a dead time after start, which takes up a fast pole
    ahead of the slow one; the dead time is fitted and not returned.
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

    def settling(time, final, initial, tau, dead=0.0):
        return final + (initial - final) * np.exp(-np.maximum(time - dead, 0.0) / tau)

    try:
        if delay:
            (final, initial, tau, dead), _ = curve_fit(settling, t, y,
                                                       p0=(y[-1], y[0], guess, 0.1 * guess),
                                                       maxfev=20000)
            if not 0 <= dead < tau:
                raise MeasurementError("the dead time %.3g s is not below the time constant"
                                       % dead)
        else:
            (final, initial, tau), _ = curve_fit(settling, t, y, p0=(y[-1], y[0], guess),
                                                 maxfev=5000)
            dead = 0.0
    except (RuntimeError, ValueError) as error:
        raise MeasurementError("no exponential fits the step: %s" % error)
    if not tau > 0:
        raise MeasurementError("the fitted time constant is not positive")
    if t[-1] < 1.0 * tau:
        raise MeasurementError("the record ends at %.3g of the time constant" % (t[-1] / tau))
    wiggle = np.max(np.abs(settling(t, final, initial, tau, dead) - y))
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


def ring_about(f0, vi0, kvi, kvi2, vi):
    """The ring's parabola in vi re-expanded about another vi.

    f = f0 + kvi (v - vi0) + kvi2 (v - vi0)^2 is rewritten as
    f1 (1 + kvi_rel (v - vi) + kvi2_rel (v - vi)^2); returns f1, kvi_rel and kvi2_rel,
    the form that the model's ring takes about vi_mid.
    """
    values = np.array([f0, vi0, kvi, kvi2, vi], dtype=float)
    _finite(values)
    shift = vi - vi0
    frequency = f0 + kvi * shift + kvi2 * shift ** 2
    if not frequency > 0:
        raise MeasurementError("the ring's frequency at %.4g V is not positive" % vi)
    return float(frequency), float((kvi + 2 * kvi2 * shift) / frequency), float(kvi2 / frequency)


def reference_state(capacitance, conductance, integral):
    """State-space form of vref's recovery, states (vref less its rest level, buffer current).

    The pump's current i charges the reference capacitance. The buffer's output stage answers
    at once through its Miller capacitor with the conductance, and its first stage integrates
    the excess into a further current m:
    C dv/dt = i - conductance v - m and dm/dt = integral v.
    """
    a = np.array([[-conductance / capacitance, -1.0 / capacitance], [integral, 0.0]])
    b = np.array([[1.0 / capacitance], [0.0]])
    return a, b, np.array([[1.0, 0.0]]), np.array([[0.0]])


def reference_response(t, current, capacitance, conductance, integral):
    """vref less its rest level for a current into it, from rest at t[0]."""
    _, level, _ = lsim(reference_state(capacitance, conductance, integral), current, t)
    return level


def cycle_areas_agree(t, difference, pulse_area, period):
    """Whether a difference of levels integrates to less than a hundredth of pulse_area over
    every whole period of the record."""
    if pulse_area is None or period is None:
        return False
    if not (pulse_area > 0 and period > 0):
        raise MeasurementError("the pulse area and period must be positive")
    edges = np.arange(t[0], t[-1] - period / 2, period)
    if edges.size < 2:
        raise MeasurementError("the record holds fewer than two periods")
    for start in edges:
        grid = np.linspace(start, min(start + period, t[-1]), 401)
        if abs(np.trapezoid(np.interp(grid, t, difference), grid)) > 0.01 * pulse_area:
            return False
    return True


RECOVERY_STARTS = ((10e-9, 10e6), (1e-9, 100e6), (0.2e-9, 1e9))   # s, Hz


def reference_fit(t, current, level, guess_capacitance, pulse_area=None, period=None):
    """Capacitance, conductance and integral gain of vref's recovery from a current train
    into it.

    level is vref less its rest level. The fit must leave less than a tenth of the largest
    excursion, and the record must run three decay times past the largest excursion, so
    that the recovery is seen. A follower whose own loop rings within a pulse cannot be
    followed that closely by two states. When pulse_area (V s, the filter's deflection for one
    pulse) and period (s) are given, such a fit still passes if vref's area over every
    period differs from the record's by less than a hundredth of pulse_area, since that
    area is all the ring sees of vref.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    level = np.asarray(level, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.shape != level.shape or t.size < 100:
        raise MeasurementError("a reference fit needs 100 or more samples of time, current and "
                               "level")
    _finite(t, current, level)
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not rise")
    if not np.ptp(current) > 0 or not np.ptp(level) > 0:
        raise MeasurementError("the current or vref does not move")
    if not guess_capacitance > 0:
        raise MeasurementError("the capacitance guess must be positive")
    peak = np.max(np.abs(level))

    def residual(logs):
        return (reference_response(t, current, *np.exp(logs)) - level) / peak

    # Fitted in logarithms from several starts, a class-A buffer recovering over about 10 ns
    # at 10 MHz up to a follower recovering within a nanosecond at 1 GHz, and the best kept.
    best = None
    for recovery, ringing in RECOVERY_STARTS:
        start = np.log([guess_capacitance, guess_capacitance / recovery,
                        guess_capacitance * (2 * np.pi * ringing) ** 2])
        try:
            found = least_squares(residual, start, bounds=(start - 6, start + 6))
        except (ValueError, np.linalg.LinAlgError) as error:
            raise MeasurementError("no recovery fits vref: %s" % error)
        if found.success and (best is None or found.cost < best[0].cost):
            best = (found, start)
    if best is None:
        raise MeasurementError("no recovery fits vref")
    found, guess = best
    capacitance, conductance, integral = np.exp(found.x)
    wiggle = np.max(np.abs(found.fun))
    if wiggle > 0.1 and not cycle_areas_agree(t, found.fun * peak, pulse_area, period):
        raise MeasurementError("vref does not recover as the buffer's two paths (%.0f%% off)"
                               % (100 * wiggle))
    if np.any(np.abs(found.x - guess) > 5.9):
        raise MeasurementError("the reference fit ran to the end of its range")
    decay = 2 * capacitance / conductance
    recovery = np.abs(reference_response(t, current, capacitance, conductance, integral))
    if t[-1] - t[np.argmax(recovery)] < 3 * decay:
        raise MeasurementError("the record ends before vref recovers")
    return float(capacitance), float(conductance), float(integral)


def proportional_ratio(t, vp, vref, start, period, rest=1e-9):
    """The proportional correction of one pump pulse as the ring sees it, over that of the pump
    and filter alone.

    The ring's varactor sees vp against ground, so the correction is vp's deflection from its
    rest level integrated over the cycle [start, start + period]. With an ideal vref the
    deflection would be vp less vref alone, which a current into vp sets whatever vref does.
    Rest levels are the means over `rest` before start.
    """
    t, vp, vref = (np.asarray(x, dtype=float) for x in (t, vp, vref))
    if t.ndim != 1 or t.shape != vp.shape or t.shape != vref.shape or t.size < 10:
        raise MeasurementError("a proportional ratio needs 10 or more samples of time, vp and "
                               "vref")
    _finite(t, vp, vref)
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not rise")
    if not (period > 0 and rest > 0):
        raise MeasurementError("the period and rest span must be positive")
    if start - rest < t[0] or start + period > t[-1]:
        raise MeasurementError("the cycle from %.3g s and its rest span are not all in the record"
                               % start)
    before = (t >= start - rest) & (t < start)
    if np.count_nonzero(before) < 2:
        raise MeasurementError("fewer than two samples before the pulse")
    grid = np.linspace(start, start + period, 2001)
    seen = np.interp(grid, t, vp) - np.mean(vp[before])
    alone = np.interp(grid, t, vp - vref) - np.mean((vp - vref)[before])
    seen_area = np.trapezoid(seen, grid)
    alone_area = np.trapezoid(alone, grid)
    if not alone_area > 0:
        raise MeasurementError("vp does not rise above vref with the pulse")
    return float(seen_area / alone_area)


def pump_current(t, vp, edges, resistance, window, settled=50e-12):
    """Current that the pump returns through the filter resistor into vref.

    Over `window` after each reference edge it is vp less its level `settled` before the edge,
    over the resistance, and zero elsewhere. vp before an edge is taken as vref's own level,
    since the filter has settled by then.
    """
    t = np.asarray(t, dtype=float)
    vp = np.asarray(vp, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if t.ndim != 1 or t.shape != vp.shape or t.size < 2 or edges.ndim != 1:
        raise MeasurementError("the pump current needs one vp sample per instant and a list of "
                               "edges")
    _finite(t, vp, edges)
    if not (resistance > 0 and window > 0):
        raise MeasurementError("the resistance and the window must be positive")
    if edges.size and (edges.min() - settled < t[0] or edges.max() + window > t[-1]):
        raise MeasurementError("an edge's window lies outside the waveform")
    current = np.zeros_like(t)
    for edge in edges:
        inside = (t >= edge) & (t < edge + window)
        current[inside] = (vp[inside] - np.interp(edge - settled, t, vp)) / resistance
    return current


def reference_start(t, vp, edges, until, resistance, window, capacitance, conductance, integral,
                    step=10e-12):
    """vref above its rest level, and the buffer's integrated current, at `until`, after the
    pump pulses of every edge before it, from rest at the waveform's start."""
    t = np.asarray(t, dtype=float)
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges < until - step]
    if edges.size == 0:
        raise MeasurementError("no pump pulse before %.4g s" % until)
    if until > t[-1]:
        raise MeasurementError("the waveform ends before %.4g s" % until)
    grid = np.arange(t[0], until + step / 2, step)
    current = pump_current(grid, np.interp(grid, t, vp), edges, resistance, window)
    _, _, states = lsim(reference_state(capacitance, conductance, integral), current, grid)
    level, slow = states[-1]
    return float(level), float(slow)


def pump_levels(areas, rest, width):
    """Levels of vp over the pump's window whose areas above rest match the largest and least
    pulse areas that the pump reached, (high, low).

    The areas are the whole pulses, the window and the filter's tail after it, as the pump's
    slope is fitted, so the model's ceiling holds the same charge; the mean of vp over the window
    alone leaves out the tail, which at ss was a third of the pulse. The areas must fall on both
    sides of zero.
    """
    areas = np.asarray(areas, dtype=float)
    if areas.ndim != 1 or areas.size < 2:
        raise MeasurementError("pump levels need two or more pulse areas")
    _finite(areas, np.asarray([rest, width], dtype=float))
    if not width > 0:
        raise MeasurementError("the pump's window must be longer than zero")
    if not areas.min() < 0 < areas.max():
        raise MeasurementError("the pulse areas do not fall on both sides of zero")
    return float(rest + areas.max() / width), float(rest + areas.min() / width)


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
