"""Measurements of the sampling detector path: detector gain, pump pulse area, comparator offset."""

import re

import numpy as np

from howl import measure
from howl.measure import MeasurementError

BOLTZMANN = 1.380649e-23


# STIMULUS

def tap_edges(errors, reference_edges, tap_period, start, stop, switch_after):
    """Rising-edge times of a tap whose rising crossing sits errors[k] after reference edge k.

    The offset changes switch_after seconds past each reference edge, while the sampler tracks.
    """
    errors = np.asarray(errors, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if errors.shape != reference_edges.shape or errors.size == 0:
        raise MeasurementError("one timing error is needed for each reference edge")
    if np.any(np.abs(np.diff(errors)) >= tap_period / 4):
        raise MeasurementError("a step of the timing error exceeds a quarter tap period")
    bounds = reference_edges + switch_after
    edges = []
    for k, (edge, error) in enumerate(zip(reference_edges, errors)):
        low = start if k == 0 else bounds[k - 1]
        high = stop if k == errors.size - 1 else min(bounds[k], stop)
        first = np.ceil((low - edge - error) / tap_period)
        n = first
        while edge + error + n * tap_period < high:
            edges.append(edge + error + n * tap_period)
            n += 1
    return np.array(edges)


def square_pwl(rising, tap_period, edge, low, high, stop, invert=False, start=None):
    """PWL points of a 50% square wave with linear edges centred on the given rising times.

    The wave sits at `start` (default: its own level before the first edge) until then.
    """
    rising = np.asarray(rising, dtype=float)
    if rising.size == 0 or np.any(np.diff(rising) <= 2 * edge):
        raise MeasurementError("rising edges too close for the edge time")
    first, second = (high, low) if invert else (low, high)
    points = [(0.0, first if start is None else start)]
    for r in rising:
        fall = r + tap_period / 2
        for centre, a, b in ((r, first, second), (fall, second, first)):
            t0, t1 = centre - edge / 2, centre + edge / 2
            if t0 <= points[-1][0]:
                continue
            if t1 > stop:
                break
            points += [(t0, a), (t1, b)]
    points.append((stop, points[-1][1]))
    return points


# DETECTOR

def tap_errors(t, tap, reference_edges, tap_period, level):
    """Time from each reference edge to the nearest rising crossing of the tap (late is positive)."""
    rising = measure.crossings(t, tap, level, "rise")
    return measure.offsets(reference_edges, rising, tap_period)


def window_means(t, v, starts, stops):
    """Mean of v over each window [start, stop]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    result = []
    for start, stop in zip(starts, stops):
        if not stop > start:
            raise MeasurementError("window %.4g to %.4g s is empty" % (start, stop))
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError("no samples between %.4g and %.4g s" % (start, stop))
        result.append(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return np.array(result)


def areas(t, v, rest, starts, stops):
    """Integral of (v - rest) over each window, in V*s; rest is a waveform or a number."""
    t, v = measure._trace(t, v)
    rest = np.broadcast_to(np.asarray(rest, dtype=float), v.shape)
    if t[0] > min(starts) or t[-1] < max(stops):
        raise MeasurementError("waveform does not span the windows")
    result = []
    for start, stop in zip(starts, stops):
        grid = np.linspace(start, stop, 4001)
        result.append(np.trapezoid(np.interp(grid, t, v - rest), grid))
    return np.array(result)


def detector_gain(errors, held, linear):
    """Slope (V/s) and zero (s) of the held differential against timing error.

    The fit takes the samples with |held| below `linear`. The slope must be positive, because
    holdn - holdp rises when the ring is late.
    """
    errors = np.asarray(errors, dtype=float)
    held = np.asarray(held, dtype=float)
    if errors.shape != held.shape or errors.size < 2:
        raise MeasurementError("errors and held voltages differ in length or are too few")
    chosen = np.abs(held) < linear
    if np.count_nonzero(chosen) < 2 or np.ptp(errors[chosen]) == 0:
        raise MeasurementError("fewer than two held samples on the slope")
    slope, intercept = np.polyfit(errors[chosen], held[chosen], 1)
    if slope <= 0:
        raise MeasurementError("held differential falls with a late ring; tap or sign swapped")
    return float(slope), float(-intercept / slope)


def linear_range(errors, held, slope, zero, tolerance=0.1, floor=0.0):
    """Half-width (s) of the error span around zero over which held stays within tolerance of the line.

    A deviation below `floor` volts always passes, so that a sample next to the zero is not
    judged against a line of almost no height.

    Both sides are taken and the smaller one returned. A side with no sample off the line
    counts to its farthest sample, so the result is then a lower bound.
    """
    errors = np.asarray(errors, dtype=float) - zero
    held = np.asarray(held, dtype=float)
    line = slope * errors
    good = np.abs(held - line) <= tolerance * np.abs(line) + floor + 1e-12
    sides = []
    for sign in (1, -1):
        side = sign * errors > 0
        order = np.argsort(sign * errors[side])
        far, ok = (sign * errors[side])[order], good[side][order]
        if far.size == 0:
            raise MeasurementError("no sample on one side of the detector zero")
        bad = np.nonzero(~ok)[0]
        if bad.size == 0:
            sides.append(float(far[-1]))
        elif bad[0] == 0:
            sides.append(0.0)
        else:
            sides.append(float(far[bad[0] - 1]))
    return min(sides)


def area_line(errors, area):
    """Slope (V*s per s) and zero (s) of pulse area against timing error, from a straight-line fit."""
    errors = np.asarray(errors, dtype=float)
    area = np.asarray(area, dtype=float)
    if errors.shape != area.shape or errors.size < 2 or np.ptp(errors) == 0:
        raise MeasurementError("need two or more distinct errors with areas")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(area))):
        raise MeasurementError("an error or area is not finite")
    slope, intercept = np.polyfit(errors, area, 1)
    if slope <= 0:
        raise MeasurementError("pulse area falls with a late ring; pump sign swapped")
    return float(slope), float(-intercept / slope)


def chord_range(errors, area, slope, zero, tolerance=0.1, floor=0.0):
    """Smaller of the early and late offsets (s) at which area/offset leaves slope by `tolerance`.

    The chord gain area / (offset from zero) is taken at every sample, and the crossing of
    1 - tolerance (or 1 + tolerance) is interpolated between the last sample inside and the first
    outside, counting outward from the zero. An area within `floor` (V*s) of the line always
    passes, so that a sample next to the zero is not judged against a line of almost no height.
    A side that never leaves the band counts to its farthest sample, so the result is then a
    lower bound.
    """
    errors = np.asarray(errors, dtype=float) - zero
    area = np.asarray(area, dtype=float)
    if errors.shape != area.shape or errors.size < 2:
        raise MeasurementError("errors and areas differ in length or are too few")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(area))) or not slope > 0:
        raise MeasurementError("an error, area or the slope is not usable")
    sides = []
    for sign in (1, -1):
        chosen = sign * errors > 0
        if not np.any(chosen):
            raise MeasurementError("no sample on one side of the pump zero")
        distance = sign * errors[chosen]
        order = np.argsort(distance)
        distance = distance[order]
        line = slope * errors[chosen][order]
        deviation = np.maximum(np.abs(area[chosen][order] - line) - floor, 0.0) / np.abs(line)
        outside = np.nonzero(deviation > tolerance)[0]
        if outside.size == 0:
            sides.append(float(distance[-1]))
            continue
        k = outside[0]
        near, near_deviation = (0.0, 0.0) if k == 0 else (distance[k - 1], deviation[k - 1])
        share = (tolerance - near_deviation) / (deviation[k] - near_deviation)
        sides.append(float(near + share * (distance[k] - near)))
    return min(sides)


def zero_error_wave(errors, waves, zero):
    """Waveform at the detector zero, interpolated linearly between the two cycles that straddle it."""
    errors = np.asarray(errors, dtype=float)
    waves = np.asarray(waves, dtype=float)
    if waves.ndim != 2 or waves.shape[0] != errors.size:
        raise MeasurementError("one waveform is needed for each error")
    below = np.nonzero(errors <= zero)[0]
    above = np.nonzero(errors >= zero)[0]
    if below.size == 0 or above.size == 0:
        raise MeasurementError("no cycle on one side of the detector zero")
    i = below[np.argmax(errors[below])]
    j = above[np.argmin(errors[above])]
    if errors[i] == errors[j]:
        return waves[i].copy()
    weight = (zero - errors[i]) / (errors[j] - errors[i])
    return waves[i] + weight * (waves[j] - waves[i])


# TRIM

def trim_ratio(code, low, high, bow=0.0):
    """G at a ptrim code over G at code 8, from the measured ratios at codes 0, 11 and 15.

    ptrim0..2 add 1.25, 2.5 and 5 pump cells to the fixed ones, in equal steps k = code & 7 from
    code 8 to code 15. G follows a parabola in k through 1 at code 8 and high at code 15, bowed
    by bow at code 11 (k = 3), because the pair's gm falls behind its tail current as cells
    add up. ptrim3 low adds share capacitance, which scales every step by the ratio at code 0.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
        raise MeasurementError("ptrim code %r is not an integer from 0 to 15" % (code,))
    if not 0 < low < 1 < high:
        raise MeasurementError("trim ratios %r and %r do not straddle code 8" % (low, high))
    if not np.isfinite(bow):
        raise MeasurementError("trim bow %r is not finite" % (bow,))
    k = code & 7
    step = 1 + (high - 1) * k / 7 + bow * k * (7 - k) / 12
    return step if code & 8 else step * low


BOW_CODE = 11        # the code between the ends at which the law's bow is measured


def trim_bow(ratio_mid, high, code=BOW_CODE):
    """The law's bow from G at code over G at code 8, measured, and the ratio at code 15."""
    k = code & 7
    if not (code & 8 and 0 < k < 7):
        raise MeasurementError("the bow is measured between codes 8 and 15, not at %r" % (code,))
    if not (np.isfinite(ratio_mid) and ratio_mid > 0 and np.isfinite(high) and high > 1):
        raise MeasurementError("ratios %r and %r do not give a bow" % (ratio_mid, high))
    return float((ratio_mid - 1 - (high - 1) * k / 7) / (k * (7 - k) / 12))


def trim_code(gain_at_code8, target, low, high, bow=0.0):
    """ptrim code whose G comes nearest the target, as a ratio, from G at code 8."""
    if not (gain_at_code8 > 0 and target > 0):
        raise MeasurementError("no positive loop gain to trim")
    misses = [abs(np.log(gain_at_code8 * trim_ratio(code, low, high, bow) / target))
              for code in range(16)]
    return int(np.argmin(misses))


# COMPARATOR

def decisions(t, cmp, strobe_rises, wait, level):
    """Level of cmp `wait` seconds after each strobe rise, as 0 or 1."""
    values = measure.sample(t, cmp, np.asarray(strobe_rises, dtype=float) + wait)
    return (values > level).astype(int)


def decision_delays(t, strobe, cmp, level, least=1):
    """Time from each rising strobe to the next cmp crossing, over the cycles in which cmp changes."""
    rises = measure.crossings(t, strobe, level, "rise")
    changes = np.sort(np.concatenate([measure.crossings(t, cmp, level, "rise"),
                                      measure.crossings(t, cmp, level, "fall")]))
    delays = []
    for k, start in enumerate(rises):
        stop = rises[k + 1] if k + 1 < rises.size else np.inf
        inside = changes[(changes > start) & (changes < stop)]
        if inside.size:
            delays.append(inside[0] - start)
    if len(delays) < least:
        raise MeasurementError("cmp changed after %d strobes, %d wanted" % (len(delays), least))
    return np.array(delays)


def offset_sigma(sensitivities, fins, sigma_one_fin=25e-3):
    """Input-referred offset sigma (V) from per-pair sensitivities to one device's threshold.

    Each matched pair contributes twice the variance of one device, since both halves vary.
    """
    if set(sensitivities) != set(fins) or not sensitivities:
        raise MeasurementError("sensitivities and fin counts name different pairs")
    total = 0.0
    for name, gain in sensitivities.items():
        if fins[name] <= 0:
            raise MeasurementError("pair %s has no fins" % name)
        total += 2.0 * (gain * sigma_one_fin / np.sqrt(fins[name])) ** 2
    return float(np.sqrt(total))


# MISMATCH

def table_codes(package_text):
    """ptrim codes of the trim table's reset values, by ratio, from the logic's package.

    Each register holds four 4-bit codes, one for each group of eight bands. A ratio whose codes
    differ between groups gets every one of them.
    """
    codes = {}
    for ratio in (16, 18, 20):
        pattern = r"\bTRIM%d_RESET\s*=\s*16'h([0-9a-fA-F_]{4,5})\s*;" % ratio
        found = re.findall(pattern, package_text)
        if len(found) != 1:
            raise MeasurementError("TRIM%d_RESET found %d times in the package"
                                   % (ratio, len(found)))
        digits = found[0].replace("_", "")
        if len(digits) != 4:
            raise MeasurementError("TRIM%d_RESET is not four hex digits" % ratio)
        codes[ratio] = sorted({int(digit, 16) for digit in digits})
    return codes


def mismatch(fins, seed, sigma_one_fin=25e-3):
    """Threshold shifts (V) for named devices from their fin counts, fixed by the seed."""
    if not fins:
        raise MeasurementError("no devices to shift")
    generator = np.random.default_rng(seed)
    shifts = {}
    for name in sorted(fins):
        if not fins[name] > 0:
            raise MeasurementError("device %s has no fins" % name)
        shifts[name] = float(generator.normal(0.0, sigma_one_fin / np.sqrt(fins[name])))
    return shifts


def zero_of(differential, current):
    """Input differential (V) at which a rising output current crosses zero, interpolated.

    The current must rise with the differential (a late ring pumps vp up) and cross zero once.
    """
    x = np.asarray(differential, dtype=float)
    y = np.asarray(current, dtype=float)
    if x.shape != y.shape or x.size < 3 or not np.all(np.diff(x) > 0):
        raise MeasurementError("sweep needs three or more rising differentials, one current each")
    if not np.all(np.isfinite(y)):
        raise MeasurementError("a pump current is not finite")
    if not y[-1] > y[0]:
        raise MeasurementError("pump current falls with the differential; pump sign swapped")
    changes = np.nonzero(np.diff(np.sign(y)) != 0)[0]
    if changes.size != 1:
        raise MeasurementError("pump current crosses zero %d times in the sweep" % changes.size)
    k = changes[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def zero_spread(pump_zeros, comparator_zeros, held_slope):
    """Mean and sigma (s) over seeds of the pump's zero less the comparator's zero at the ring.

    Both zeros are held differentials (V, holdn - holdp) of the same seeds, and held_slope (V/s)
    refers them to the ring's timing.
    """
    pump = np.asarray(pump_zeros, dtype=float)
    comparator = np.asarray(comparator_zeros, dtype=float)
    if pump.shape != comparator.shape or pump.ndim != 1 or pump.size < 3:
        raise MeasurementError("need three or more seeds with both zeros")
    if not (np.all(np.isfinite(pump)) and np.all(np.isfinite(comparator))):
        raise MeasurementError("a zero is not finite")
    if not held_slope > 0:
        raise MeasurementError("held slope %r is not positive; tap or sign swapped" % (held_slope,))
    difference = (pump - comparator) / held_slope
    return float(np.mean(difference)), float(np.std(difference, ddof=1))


# NOISE

def ktc(temperature_c, capacitance):
    """rms kT/C voltage (V) of one capacitor at a temperature in Celsius."""
    if capacitance <= 0 or not np.isfinite(capacitance):
        raise MeasurementError("hold capacitance must be positive")
    return float(np.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance))
