"""Waveform measurements shared by the benches: edges, frequency, duty, phase and ripple."""

import numpy as np


class MeasurementError(ValueError):
    pass


class NotLocked(MeasurementError):
    """A loop run that ran to its end without the lock it was to reach: a result, not a fault
    of the run."""


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and value differ in shape")
    if t.size < 3:
        raise MeasurementError("waveform has fewer than three points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasurementError("edge must be rise or fall, not %r" % edge)
    t, v = _trace(t, v)
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(t, v, level, skip=0, least=3):
    """Rising-edge periods after skipping the first `skip` edges."""
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < least + 1:
        raise MeasurementError("only %d rising edges, %d periods wanted"
                               % (edges.size, least))
    return np.diff(edges)


def frequency(t, v, level, skip=0, least=3):
    """Mean frequency over whole periods between the first and last counted edge."""
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < least + 1:
        raise MeasurementError("only %d rising edges, %d periods wanted"
                               % (edges.size, least))
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, skip=0, least=3):
    """Share of each period spent above level, in percent, over whole periods."""
    rises = crossings(t, v, level, "rise")[skip:]
    falls = crossings(t, v, level, "fall")
    if rises.size < least + 1:
        raise MeasurementError("only %d rising edges for a duty cycle" % rises.size)
    high = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasurementError("period at %.4g s holds %d falling edges"
                                   % (start, inside.size))
        high.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(high))


def offsets(reference, edges, period):
    """Signed time from each reference instant to the nearest edge, within half a period."""
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("fewer than two edges to compare against")
    if period <= 0:
        raise MeasurementError("period must be positive")
    result = []
    for instant in reference:
        if instant < edges[0] - period / 2 or instant > edges[-1] + period / 2:
            raise MeasurementError("reference instant %.4g s lies outside the edges" % instant)
        nearest = edges[np.argmin(np.abs(edges - instant))]
        result.append(nearest - instant)
    return np.array(result)


def detector_zero(offset, held, linear):
    """Offset at which the held differential voltage crosses zero.

    A straight line is fitted to the samples with |held| below `linear` volts, where the
    sampler is on the slope of the waveform. The slope must be negative: a late ring
    (positive offset) holds its 0 degree tap low.
    """
    offset = np.asarray(offset, dtype=float)
    held = np.asarray(held, dtype=float)
    if offset.shape != held.shape or offset.size == 0:
        raise MeasurementError("offsets and held voltages differ in length")
    chosen = np.abs(held) < linear
    if np.count_nonzero(chosen) < 2 or np.ptp(offset[chosen]) == 0:
        raise MeasurementError("%d held samples on the waveform's slope at %d offsets, two "
                               "wanted" % (np.count_nonzero(chosen),
                                           np.unique(offset[chosen]).size))
    slope, intercept = np.polyfit(offset[chosen], held[chosen], 1)
    if slope >= 0:
        raise MeasurementError("held voltage rises with a late ring; tap or sign swapped")
    return float(-intercept / slope)


def phase_errors(offset, held, linear, skip=0):
    """Phase error of each cycle, in seconds, from the detector's own zero.

    The zero is fitted from the samples after the first `skip`, so a sample taken before the
    ring has settled does not move it; every cycle still gets its error.
    """
    offset = np.asarray(offset, dtype=float)
    held = np.asarray(held, dtype=float)
    if offset.shape != held.shape:
        raise MeasurementError("offsets and held voltages differ in length")
    zero = detector_zero(offset[skip:], held[skip:], linear)
    return offset - zero


def ripple(t, v, start, stop):
    """Peak-to-peak of v between start and stop."""
    t, v = _trace(t, v)
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("no samples between %.4g and %.4g s" % (start, stop))
    return float(np.ptp(v[window]))


def count_edges(t, v, level, start, stop):
    """Rising edges of v between start and stop."""
    t, v = _trace(t, v)
    if t[0] > start or t[-1] < stop:
        raise MeasurementError("waveform does not span %.4g to %.4g s" % (start, stop))
    edges = crossings(t, v, level, "rise")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def sample(t, v, instants):
    """Values of v at the given instants, linearly interpolated."""
    t, v = _trace(t, v)
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < t[0]) or np.any(instants > t[-1]):
        raise MeasurementError("an instant lies outside the waveform")
    return np.interp(instants, t, v)


def correction_sign(start_error, first_kick, end_error):
    """1 when the first correction pushes against the start error and the end error is smaller.

    A late ring (positive error) must be sped up, so the first kick on the proportional
    control must have the sign of the error.
    """
    values = np.array([start_error, first_kick, end_error], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a phase error or the first kick is not finite")
    if start_error == 0 or first_kick == 0:
        raise MeasurementError("no start error or no first kick to take a sign from")
    right = np.sign(first_kick) == np.sign(start_error) and abs(end_error) < abs(start_error)
    return 1 if right else 0


def reset_edges(rising, falling, release, period, least=2):
    """Rising reference edges before the reset release, checked for a clean release.

    rst_n must rise after at least `least` rising edges, between a rising edge and the next
    falling edge and an eighth of a period or more from both. The logic samples it on the
    rising edge and the PFD hold on the falling one, so a release near either races a clock.
    """
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.size == 0 or falling.size == 0:
        raise MeasurementError("no rising or no falling reference edge")
    if not (np.isfinite(release) and period > 0):
        raise MeasurementError("release time or period not usable")
    before = rising[rising < release]
    if before.size < least:
        raise MeasurementError("reset held for %d rising reference edges, %d wanted"
                               % (before.size, least))
    after = falling[falling > before[-1]]
    if after.size == 0:
        raise MeasurementError("no falling reference edge after the last rising edge in reset")
    if after[0] < release:
        raise MeasurementError("reset released in the low half of the reference cycle")
    if min(release - before[-1], after[0] - release) < period / 8:
        raise MeasurementError("reset released within an eighth of a period of a clock edge")
    return int(before.size)


def hold_release(falling, hold_falls, release, latest):
    """Delay from the first falling reference edge after the reset release to the fall of hold.

    hold must fall on that edge, no earlier and at most `latest` after it.
    """
    falling = np.asarray(falling, dtype=float)
    hold_falls = np.asarray(hold_falls, dtype=float)
    edge = falling[falling > release]
    fall = hold_falls[hold_falls > release]
    if edge.size == 0 or fall.size == 0:
        raise MeasurementError("no falling reference edge or no fall of hold after the release")
    delay = float(fall[0] - edge[0])
    if delay < 0:
        raise MeasurementError("hold falls %.4g s before the falling reference edge" % -delay)
    if delay > latest:
        raise MeasurementError("hold falls %.4g s after the falling reference edge" % delay)
    return delay


def reset_release(t, refclk, rst_n, hold, vdd, period, least, latest):
    """Rising and falling reference edges of a run, and the delay from the falling edge after
    the reset release to the fall of hold, with the release checked by reset_edges and the
    fall by hold_release. rst_n must rise exactly once.
    """
    rising = crossings(t, refclk, vdd / 2, "rise")
    falling = crossings(t, refclk, vdd / 2, "fall")
    released = crossings(t, rst_n, vdd / 2, "rise")
    if released.size != 1:
        raise MeasurementError("rst_n rises %d times" % released.size)
    reset_edges(rising, falling, released[0], period, least)
    delay = hold_release(falling, crossings(t, hold, vdd / 2, "fall"), released[0], latest)
    return rising, falling, delay


def settling_cycles(errors, bound):
    """Cycles before the error enters +-bound for good, or the number of cycles if it never does."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("no usable phase errors")
    if not bound > 0:
        raise MeasurementError("the bound must be positive")
    outside = np.nonzero(np.abs(errors) > bound)[0]
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def reference_lead(reference, divided, window):
    """Time by which the first reference edge leads the first divided edge.

    A divided edge more than `window` ahead of the first reference edge would be paired by
    the PFD with that reference edge as a lead of nearly a whole cycle, so it raises.
    """
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if reference.size == 0 or divided.size == 0:
        raise MeasurementError("no reference or no divided edge")
    lead = float(divided[0] - reference[0])
    if lead < -window:
        raise MeasurementError("the divided edge leads the first reference edge by %.4g s" % -lead)
    return lead

