"""Static and settling measurements of the integral path's DAC and buffer."""

from dataclasses import dataclass

import numpy as np


class DacError(ValueError):
    pass


@dataclass
class Steps:
    lsb: float           # mean step over the whole range, volts
    dead: int            # steps below a quarter of lsb, negative ones included
    nonmonotonic: int    # negative steps
    dnl_max: float       # largest |step/lsb - 1|


def bits(code, width=9):
    """Bits of code, LSB first."""
    if not 0 <= code < 2 ** width:
        raise DacError("code %r outside %d bits" % (code, width))
    return [(code >> k) & 1 for k in range(width)]


def steps(levels, codes=None):
    """Step statistics of the output at consecutive codes, lowest code first."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise DacError("need the output at three codes or more")
    if codes is not None and levels.size != codes:
        raise DacError("%d levels for %d codes" % (levels.size, codes))
    if not np.all(np.isfinite(levels)):
        raise DacError("output holds a non-finite value")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb <= 0:
        raise DacError("output does not rise from the first code to the last")
    step = np.diff(levels)
    return Steps(lsb=float(lsb),
                 dead=int(np.count_nonzero(step < 0.25 * lsb)),
                 nonmonotonic=int(np.count_nonzero(step < 0)),
                 dnl_max=float(np.max(np.abs(step / lsb - 1.0))))


def waveform(t, v):
    """Time and value as float arrays of one shape, three samples at least, every one finite."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise DacError("time and value differ in shape or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise DacError("waveform holds a non-finite value")
    return t, v


def held_levels(t, v, hold, count, guard, tolerance):
    """Value of v at the end of each of count holds, each hold long; raises where v still moves.

    v must change by no more than tolerance over the last guard seconds of every hold.
    """
    t, v = waveform(t, v)
    if not 0 < guard < hold:
        raise DacError("guard must lie inside the hold")
    ends = hold * np.arange(1, count + 1) - 1e-3 * hold
    if t[0] > ends[0] - guard or t[-1] < ends[-1]:
        raise DacError("waveform does not cover %d holds of %.4g s" % (count, hold))
    level = np.interp(ends, t, v)
    drift = np.abs(level - np.interp(ends - guard, t, v))
    if np.max(drift) > tolerance:
        worst = int(np.argmax(drift))
        raise DacError("hold %d still moves by %.3g over its last %.3g s"
                       % (worst, drift[worst], guard))
    return level


def settle_time(t, v, start, stop, target, tolerance):
    """Time from start until v stays within tolerance of target, looking no later than stop."""
    t, v = waveform(t, v)
    if tolerance <= 0 or stop <= start:
        raise DacError("tolerance and window must be positive")
    if start < t[0] or stop > t[-1]:
        raise DacError("window %.4g to %.4g s lies outside the waveform" % (start, stop))
    window = (t >= start) & (t <= stop)
    tw, error = t[window], np.abs(v[window] - target)
    if error[0] <= tolerance:
        raise DacError("output already within tolerance at the step; no step seen")
    if error[-1] > tolerance:
        raise DacError("output not settled by %.4g s" % stop)
    last = np.nonzero(error > tolerance)[0][-1]
    # interpolate the last exit from the band
    e0, e1 = error[last], error[last + 1]
    crossing = tw[last] + (e0 - tolerance) * (tw[last + 1] - tw[last]) / (e0 - e1)
    return float(crossing - start)


def slowest_settle(t, v, edges, targets, tolerance):
    """Largest settling time over several steps; each step is watched until the next."""
    if len(edges) != len(targets) or len(edges) < 1:
        raise DacError("one target per edge is needed")
    ends = list(edges[1:]) + [float(np.asarray(t)[-1])]
    return max(settle_time(t, v, start, stop, target, tolerance)
               for start, stop, target in zip(edges, ends, targets))


def hold_settle(t, v, start, end, tolerance, guard):
    """Time from a step at start until v stays within tolerance of its level at end.

    The level at end is the final value, so v must move by less than a fifth of tolerance over
    the last guard seconds before end. A v that never leaves the band settles at once (zero).
    """
    t, v = waveform(t, v)
    if not tolerance > 0 or not 0 < guard < end - start:
        raise DacError("tolerance and guard must be positive, the guard inside the hold")
    if start < t[0] or end > t[-1]:
        raise DacError("hold %.4g to %.4g s lies outside the waveform" % (start, end))
    final = float(np.interp(end, t, v))
    tail = (t >= end - guard) & (t <= end)
    drift = float(np.max(np.abs(v[tail] - final), initial=0.0))
    drift = max(drift, abs(float(np.interp(end - guard, t, v)) - final))
    if drift > 0.2 * tolerance:
        raise DacError("still moves by %.3g over the last %.3g s of the hold at %.4g s"
                       % (drift, guard, start))
    window = (t > start) & (t < end)
    tw = np.concatenate(([start], t[window], [end]))
    error = np.abs(np.concatenate(([np.interp(start, t, v)], v[window], [final])) - final)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # interpolate the last exit from the band
    e0, e1 = error[last], error[last + 1]
    crossing = tw[last] + (e0 - tolerance) * (tw[last + 1] - tw[last]) / (e0 - e1)
    return float(crossing - start)


def slowest_hold_settle(t, waves, edges, stop, tolerance, guard):
    """Largest hold_settle over every wave and every hold; each hold runs to the next edge."""
    if len(edges) < 1 or not waves:
        raise DacError("at least one edge and one wave are needed")
    if any(b <= a for a, b in zip(edges, list(edges[1:]) + [stop])):
        raise DacError("edges must rise and end before the stop")
    # each hold ends a thousandth of itself before the next edge
    ends = [b - 1e-3 * (b - a) for a, b in zip(edges, list(edges[1:]) + [stop])]
    return max(hold_settle(t, v, start, end, tolerance, guard)
               for v in waves for start, end in zip(edges, ends))


def _spectrum(freq, value):
    freq = np.asarray(freq, dtype=float)
    value = np.asarray(value, dtype=float)
    if freq.ndim != 1 or freq.shape != value.shape or freq.size < 3:
        raise DacError("frequency and value differ in shape or are too short")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(value))):
        raise DacError("spectrum holds a non-finite value")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise DacError("frequencies must be positive and rising")
    if np.any(value < 0):
        raise DacError("a magnitude is negative")
    return freq, value


def bandwidth(freq, transfer):
    """Frequency at which |transfer| first falls 3 dB below its value at the lowest frequency."""
    freq, transfer = _spectrum(freq, transfer)
    if not transfer[0] > 0:
        raise DacError("no transfer at the lowest frequency")
    below = np.nonzero(transfer < transfer[0] / np.sqrt(2.0))[0]
    if below.size == 0:
        raise DacError("transfer stays within 3 dB up to %.4g Hz" % freq[-1])
    k = below[0]
    # interpolate the crossing on log scales
    level = np.log(transfer[0] / np.sqrt(2.0))
    a, b = np.log(transfer[k - 1]), np.log(transfer[k])
    x = np.log(freq[k - 1]) + (level - a) * (np.log(freq[k]) - np.log(freq[k - 1])) / (b - a)
    return float(np.exp(x))


def worst_below(freq, value, limit):
    """Largest value at frequencies up to limit, with the frequency where it lies."""
    freq, value = _spectrum(freq, value)
    if not freq[0] < limit:
        raise DacError("spectrum starts above %.4g Hz" % limit)
    band = freq <= limit
    k = int(np.argmax(np.where(band, value, -np.inf)))
    return float(value[k]), float(freq[k])


def worst_within(freq, value, low, high):
    """Largest value between low and high, which the spectrum must cover."""
    freq, value = _spectrum(freq, value)
    if not 0 < low < high or freq[0] > low or freq[-1] < high:
        raise DacError("spectrum %.4g to %.4g Hz does not cover %.4g to %.4g Hz"
                       % (freq[0], freq[-1], low, high))
    band = (freq >= low) & (freq <= high)
    return float(np.max(value[band]))
