"""Dead-zone measurements: filtered pulses in each reference cycle and the effective window."""

import numpy as np

from howl.measure import MeasurementError, crossings


def high_intervals(t, v, level):
    """(start, stop) pairs during which v is at or above level."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    t = np.asarray(t, dtype=float)
    edges = sorted([(x, 1) for x in rises] + [(x, -1) for x in falls])
    high = float(np.asarray(v, dtype=float)[0]) >= level
    start = t[0] if high else None
    intervals = []
    for instant, step in edges:
        if step > 0:
            if high:
                raise MeasurementError("two rising crossings in a row at %.4g s" % instant)
            high, start = True, instant
        else:
            if not high:
                raise MeasurementError("two falling crossings in a row at %.4g s" % instant)
            intervals.append((start, instant))
            high = False
    if high:
        intervals.append((start, t[-1]))
    return intervals


def cycle_pulses(t, v, level, instants, before, after):
    """Time v spends above level in each window from instant - before to instant + after."""
    t = np.asarray(t, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasurementError("no cycles to measure")
    if before < 0 or after <= 0:
        raise MeasurementError("window must have positive length")
    intervals = high_intervals(t, v, level)
    widths = []
    for instant in instants:
        low, high = instant - before, instant + after
        if low < t[0] or high > t[-1]:
            raise MeasurementError("window at %.4g s lies outside the waveform" % instant)
        width = sum(max(0.0, min(b, high) - max(a, low)) for a, b in intervals)
        widths.append(width)
    return np.array(widths)


def window_bracket(skew, up, dn, sign, zero=1e-12):
    """Largest silent and least pulsing error on one side, as positive magnitudes.

    skew is the divided edge less the reference edge for each cycle; up and dn are the
    filtered pulse widths of those cycles. sign +1 takes the late divided edges, which must
    give up pulses only, and -1 the early ones, which must give dn pulses only. An error within
    zero of nought belongs to both sides. The pulsing bound is infinite when no tested error on
    that side gives a pulse.
    """
    skew = np.asarray(skew, dtype=float)
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if sign not in (1, -1):
        raise MeasurementError("sign must be +1 or -1")
    if not (skew.shape == up.shape == dn.shape) or skew.size == 0:
        raise MeasurementError("skews and pulse widths differ in length")
    if not (np.all(np.isfinite(skew)) and np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise MeasurementError("a skew or pulse width is not finite")
    side = sign * skew > -zero
    if not np.any(side):
        raise MeasurementError("no cycle on the %s side" % ("late" if sign > 0 else "early"))
    magnitude = np.maximum(sign * skew[side], 0.0)
    right, wrong = (up, dn) if sign > 0 else (dn, up)
    if np.any(wrong[side] > 0):
        bad = magnitude[wrong[side] > 0].min()
        raise MeasurementError("%s pulse at a %s divided edge (%.3g s); sign swapped"
                               % ("dn" if sign > 0 else "up", "late" if sign > 0 else "early", bad))
    order = np.argsort(magnitude)
    magnitude = magnitude[order]
    pulsing = right[side][order] > 0
    if pulsing[0]:
        raise MeasurementError("the least tested error (%.3g s) already gives a pulse"
                               % magnitude[0])
    if not np.any(pulsing):
        return float(magnitude[-1]), float("inf")
    first = int(np.argmax(pulsing))
    if not np.all(pulsing[first:]):
        raise MeasurementError("silent cycle above a pulsing one near %.3g s" % magnitude[first])
    return float(magnitude[first - 1]), float(magnitude[first])


def effective_window(skew, up, dn, sign, resolution, zero=1e-12):
    """Largest error on one side that gives no filtered pulse, bracketed within resolution."""
    silent, pulsing = window_bracket(skew, up, dn, sign, zero)
    if not pulsing - silent <= resolution:
        raise MeasurementError("window lies between %.4g and %.4g s, wider than %.3g s"
                               % (silent, pulsing, resolution))
    return silent


def pairing_errors(skew, upr, dnr):
    """Raw up width less raw dn width less the divided-edge error, for each cycle.

    A PFD that pairs a reference edge with the divided edge nearest it holds both flops high
    until its reset, so the leading output is wider by the error. Paired with an edge a cycle
    away, the difference is nearly a whole period of the other sign. A cycle in which either
    flop did not fire raises, since a PFD held in reset shows no pairing at all.
    """
    skew = np.asarray(skew, dtype=float)
    upr = np.asarray(upr, dtype=float)
    dnr = np.asarray(dnr, dtype=float)
    if not (skew.shape == upr.shape == dnr.shape) or skew.ndim != 1 or skew.size == 0:
        raise MeasurementError("skews and raw pulse widths differ in length")
    if not (np.all(np.isfinite(skew)) and np.all(np.isfinite(upr))
            and np.all(np.isfinite(dnr))):
        raise MeasurementError("a skew or raw pulse width is not finite")
    silent = (upr <= 0) | (dnr <= 0)
    if np.any(silent):
        raise MeasurementError("a flop did not fire in cycle %d" % int(np.argmax(silent)))
    return upr - dnr - skew


def hold_start(skew, up, dn, upr, dnr, flagged, tolerance):
    """True when every cycle after a hold release is silent and correctly paired.

    up and dn are the filtered pulse widths of each cycle, upr and dnr the raw ones, and
    flagged tells whether either sticky flag was high at the end of the cycle.
    """
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    flagged = np.asarray(flagged)
    errors = pairing_errors(skew, upr, dnr)
    if up.shape != errors.shape or dn.shape != errors.shape or flagged.shape != errors.shape:
        raise MeasurementError("filtered widths or flags differ in length from the skews")
    if flagged.dtype != bool:
        raise MeasurementError("flags must be true or false")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise MeasurementError("a filtered pulse width is not finite")
    if not tolerance > 0:
        raise MeasurementError("tolerance must be positive")
    return bool(np.all(up <= 0) and np.all(dn <= 0) and not np.any(flagged)
                and np.all(np.abs(errors) <= tolerance))
