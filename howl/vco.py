"""Oscillator measurements: settled frequency, band steps and overlap, gains and tap edges."""

import numpy as np

from howl.measure import MeasurementError, crossings, duty


def settled_frequency(t, v, start, least=4, tolerance=2e-3):
    """Mean frequency from the rising zero crossings of a differential v after start.

    The counted periods are split in two halves; if their frequencies differ by more than
    tolerance (relative), the ring has not settled and the run is void.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = crossings(t, v, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < least + 1:
        raise MeasurementError("only %d rising edges after %.4g s, %d periods wanted"
                               % (edges.size, start, least))
    if t[-1] - edges[-1] > 1.5 * (edges[-1] - edges[-2]):
        raise MeasurementError("oscillation stops %.4g s before the end of the run"
                               % (t[-1] - edges[-1]))
    middle = edges.size // 2
    first = middle / (edges[middle] - edges[0])
    second = (edges.size - 1 - middle) / (edges[-1] - edges[middle])
    if abs(second - first) > tolerance * second:
        raise MeasurementError("frequency still moving: %.6g Hz then %.6g Hz" % (first, second))
    return (edges.size - 1) / (edges[-1] - edges[0])


def settled_duty(t, v, level, window, tolerance=0.1):
    """Duty of v in percent over the last window of the run, in whole periods.

    The window before it must give the same duty within tolerance (percentage points), or
    the self-biased buffer input that sets the duty is still moving and the run is void.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 3 or t[-1] - t[0] < 2 * window:
        raise MeasurementError("run shorter than two windows of %.4g s" % window)
    stop = t[-1]
    last = t >= stop - window
    before = (t >= stop - 2 * window) & (t <= stop - window)
    late = duty(t[last], v[last], level)
    early = duty(t[before], v[before], level)
    if abs(late - early) > tolerance:
        raise MeasurementError("duty still moving: %.3f%% then %.3f%%" % (early, late))
    return late


def _bands(low, high):
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasurementError("need two or more bands with a low and a high frequency each")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasurementError("a band frequency is not finite")
    if np.any(high <= low):
        raise MeasurementError("band %d: the high clamp code is not faster than the low one"
                               % int(np.argmax(high <= low)))
    if np.any(np.diff(low) <= 0) or np.any(np.diff(high) <= 0):
        raise MeasurementError("bands out of order: frequency does not rise with the band code")
    return low, high


def band_steps(low, high):
    """Step from each band to the next, relative to the lower band, the larger of the two codes."""
    low, high = _bands(low, high)
    return np.maximum(np.diff(low) / low[:-1], np.diff(high) / high[:-1])


def band_overlap(low, high):
    """Least overlap of adjacent bands, as a share of the smaller span of the pair."""
    low, high = _bands(low, high)
    span = high - low
    overlap = high[:-1] - low[1:]
    return float(np.min(overlap / np.minimum(span[:-1], span[1:])))


def span_in_steps(low, high):
    """Least DAC span counted in band steps, each span against the steps on either side."""
    low, high = _bands(low, high)
    span = high - low
    step = np.maximum(np.diff(low), np.diff(high))
    return float(min(np.min(span[:-1] / step), np.min(span[1:] / step)))


def gain(x1, f1, x2, f2):
    """Slope of frequency against a control voltage; the two points must differ."""
    if not np.isfinite([x1, f1, x2, f2]).all():
        raise MeasurementError("gain from a non-finite point")
    if abs(x2 - x1) < 1e-6:
        raise MeasurementError("the two control voltages are the same")
    return (f2 - f1) / (x2 - x1)


def nearest(values, target):
    """Index of the value nearest target."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite value to choose from")
    return int(np.argmin(np.abs(values - target)))


def code_for(codes, freqs, target):
    """DAC code that gives target, interpolated over measured codes; target must lie inside."""
    codes = np.asarray(codes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    order = np.argsort(codes)
    codes, freqs = codes[order], freqs[order]
    if codes.size < 2 or np.any(np.diff(freqs) <= 0):
        raise MeasurementError("frequency must rise with the code at two or more codes")
    if not freqs[0] <= target <= freqs[-1]:
        raise MeasurementError("%.6g Hz lies outside %.6g to %.6g Hz" % (target, freqs[0], freqs[-1]))
    return int(round(np.interp(target, freqs, codes)))


def tap_edges(t, v, start):
    """Swing, mean 20-80% rise time and mean slope at mid-swing of a buffered tap after start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    window = t >= start
    if np.count_nonzero(window) < 10:
        raise MeasurementError("too few samples after %.4g s" % start)
    t, v = t[window], v[window]
    low, high = np.min(v), np.max(v)
    swing = high - low
    if swing <= 0:
        raise MeasurementError("the tap does not move")
    lows = crossings(t, v, low + 0.2 * swing, "rise")
    highs = crossings(t, v, low + 0.8 * swing, "rise")
    mids = crossings(t, v, low + 0.5 * swing, "rise")
    rises = []
    for start_time in lows:
        later = highs[highs > start_time]
        if later.size:
            rises.append(later[0] - start_time)
    if len(rises) < 2 or mids.size < 2:
        raise MeasurementError("fewer than two whole rising edges")
    index = np.clip(np.searchsorted(t, mids), 1, t.size - 1)
    slopes = (v[index] - v[index - 1]) / (t[index] - t[index - 1])
    return swing, float(np.mean(rises)), float(np.mean(slopes))


# TEMPERATURE AND SUPPLY DRIFT
COLD_LOW, COLD_HIGH, HOT_LOW, HOT_HIGH = (0.0, 0.665), (0.0, 0.735), (100.0, 0.665), (100.0, 0.735)
EXTREMES = (COLD_LOW, COLD_HIGH, HOT_LOW, HOT_HIGH)


def drift(frequencies, reference):
    """Largest excursion between the four extremes and the change along each diagonal.

    frequencies maps (temperature, supply) to the settled frequency at one band and code. The
    first diagonal runs from 0 C at 0.735 V to 100 C at 0.665 V, the second from 0 C at 0.665 V
    to 100 C at 0.735 V. All three are fractions of reference; the diagonals keep their sign.
    """
    missing = [point for point in EXTREMES if point not in frequencies]
    if missing:
        raise MeasurementError("drift point missing: %s" % ", ".join("%g C at %g V" % p for p in missing))
    values = np.array([frequencies[point] for point in EXTREMES], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0) and np.isfinite(reference)
            and reference > 0):
        raise MeasurementError("drift from a frequency that is not finite and positive")
    largest = (np.max(values) - np.min(values)) / reference
    first = (frequencies[HOT_LOW] - frequencies[COLD_HIGH]) / reference
    second = (frequencies[HOT_HIGH] - frequencies[COLD_LOW]) / reference
    return float(largest), float(first), float(second)


def drift_margin(span, excursion, step, counts):
    """DAC span less twice the drift, one band step and two DAC counts, all as fractions of f.

    counts is the number of DAC counts between the clamp codes, so one count is span / counts.
    """
    if not np.isfinite([span, excursion, step]).all() or span <= 0 or excursion < 0 or step < 0:
        raise MeasurementError("drift margin from a span, drift or step out of range")
    if counts < 1:
        raise MeasurementError("the DAC span holds no count")
    return float(span - (2 * excursion + step + 2 * span / counts))
