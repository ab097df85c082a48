"""Counting measurements of the divider and band counter bench."""

import numpy as np

from howl.junction import KEYS as JUNCTION_KEYS, MODELS
from howl.measure import MeasurementError, crossings


def count_value(levels, vdd):
    """Integer read from the counter outputs q0..q9 (LSB first), sampled as voltages."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise MeasurementError("no counter bits to read")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a counter bit is not finite")
    if vdd <= 0:
        raise MeasurementError("supply must be positive")
    unsettled = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
    if np.any(unsettled):
        raise MeasurementError("counter bit %d sits at %.3f V, neither 0 nor 1"
                               % (int(np.argmax(unsettled)), levels[unsettled][0]))
    bits = levels >= 0.5 * vdd
    return int(sum(1 << i for i, bit in enumerate(bits) if bit))


def edges_in_window(edges, start, stop, guard):
    """Edges in [start, stop); an edge within guard of either end makes the count ambiguous."""
    edges = np.asarray(edges, dtype=float)
    if stop <= start:
        raise MeasurementError("window closes before it opens")
    if edges.size == 0 or edges[0] > start or edges[-1] < stop:
        raise MeasurementError("edges do not cover the window")
    near = np.abs(edges - start) < guard
    near |= np.abs(edges - stop) < guard
    if np.any(near):
        raise MeasurementError("an edge at %.4g s lies within %.3g s of a window end"
                               % (edges[near][0], guard))
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def interval_ratio(input_edges, divided_edges, start, stop, least=3):
    """Input edges in the last whole divided period inside (start, stop).

    At least `least` divided edges must fall inside, so that the period measured is not
    the first one after power-up (least=3) or after a change of ratio (least=2).
    """
    divided = np.asarray(divided_edges, dtype=float)
    divided = divided[(divided > start) & (divided < stop)]
    if divided.size < max(2, least):
        raise MeasurementError("only %d divided edges between %.4g and %.4g s"
                               % (divided.size, start, stop))
    first, last = divided[-2], divided[-1]
    inputs = np.asarray(input_edges, dtype=float)
    if inputs.size == 0 or inputs[0] > first or inputs[-1] < last:
        raise MeasurementError("input edges do not cover the divided period")
    return int(np.count_nonzero((inputs >= first) & (inputs < last)))


def ratio_error(measured, wanted):
    """Largest |measured - wanted| over the ratios, with the ratio that gave it."""
    if not measured or set(measured) != set(wanted):
        raise MeasurementError("ratios measured %s, wanted %s"
                               % (sorted(measured), sorted(wanted)))
    worst = max(measured, key=lambda key: abs(measured[key] - wanted[key]))
    return abs(measured[worst] - wanted[worst]), worst


def preceding_delay(causes, effects):
    """Time from each effect edge back to the latest cause edge before it."""
    causes = np.sort(np.asarray(causes, dtype=float))
    effects = np.asarray(effects, dtype=float)
    if causes.size == 0 or effects.size == 0:
        raise MeasurementError("no edges to compare")
    index = np.searchsorted(causes, effects) - 1
    if np.any(index < 0):
        raise MeasurementError("an effect edge comes before every cause edge")
    return effects - causes[index]


def chain_delay(t, stages, vdd, after=0.0):
    """Delay from the first stage's rising edge through each later stage's rising edge,
    each stage taken from the latest rising edge of the one before it. Only last-stage
    edges later than `after` are measured."""
    if len(stages) < 2:
        raise MeasurementError("a delay needs two stages")
    edges = [crossings(t, v, 0.5 * vdd, "rise") for v in stages]
    later = edges[-1][edges[-1] > after]
    total = np.zeros(later.size)
    for earlier in reversed(edges[:-1]):
        step = preceding_delay(earlier, later)
        total += step
        later = later - step
    return total


def rise_time(t, v, vdd, low=0.2, high=0.8):
    """Mean 20 to 80% rise time of the whole rising edges of v."""
    starts = crossings(t, v, low * vdd, "rise")
    stops = crossings(t, v, high * vdd, "rise")
    if starts.size == 0 or stops.size == 0:
        raise MeasurementError("no whole rising edge")
    times = []
    for start in starts:
        after = stops[stops > start]
        if after.size:
            times.append(after[0] - start)
    if not times:
        raise MeasurementError("no whole rising edge")
    return float(np.mean(times))


def mean_over(t, v, start, stop):
    """Time-weighted mean of v between start and stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("no samples between %.4g and %.4g s" % (start, stop))
    ts, vs = t[window], v[window]
    return float(np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts)) / (ts[-1] - ts[0]))


def bits_toggled(t, bits, vdd, start, stop):
    """How many counter outputs cross mid-supply at least once between start and stop."""
    if len(bits) == 0:
        raise MeasurementError("no counter bits to check")
    if vdd <= 0:
        raise MeasurementError("supply must be positive")
    t = np.asarray(t, dtype=float)
    if stop <= start or t.size < 2 or t[0] > start or t[-1] < stop:
        raise MeasurementError("record does not cover %.4g to %.4g s" % (start, stop))
    toggled = 0
    for bit in bits:
        level = np.asarray(bit, dtype=float)
        if level.shape != t.shape or not np.all(np.isfinite(level)):
            raise MeasurementError("a counter bit has no usable trace")
        edges = np.concatenate([crossings(t, level, 0.5 * vdd, "rise"),
                                crossings(t, level, 0.5 * vdd, "fall")])
        if np.any((edges > start) & (edges < stop)):
            toggled += 1
    return toggled


def max_step(period, steps, fixed_ps=None):
    """Largest time step: period/steps, or fixed_ps picoseconds where it is given."""
    if not fixed_ps:
        return period / steps
    try:
        step = float(fixed_ps) * 1e-12
    except ValueError:
        raise MeasurementError("step %r ps is not a number" % (fixed_ps,))
    if not 0 < step <= period / 20:
        raise MeasurementError("a %s ps step does not fit a %.1f ps period"
                               % (fixed_ps, period * 1e12))
    return step


def kit_basis(sources, cells):
    """Where each kit cell is defined and how many of its transistors carry junction geometry.

    sources are (label, netlist text) pairs in the order the deck includes them. ngspice keeps
    the first definition of a subcircuit, so that one is the cell the run simulates. Returns
    {cell: (label, devices, stamped)}.
    """
    found = {}
    for label, text in sources:
        current = None
        for line in _joined_lines(text):
            words = line.split("$")[0].split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) >= 2:
                current = words[1] if words[1] in cells and words[1] not in found else None
                if current:
                    found[current] = [label, 0, 0]
            elif keyword == ".ends":
                current = None
            elif current and words[0][0] in "mMnN" and any(w.lower() in MODELS for w in words[1:]):
                keys = {w.split("=")[0].lower() for w in words[1:] if "=" in w}
                found[current][1] += 1
                found[current][2] += int(set(JUNCTION_KEYS) <= keys)
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise MeasurementError("kit cells %s are defined in no netlist of the deck"
                               % ", ".join(missing))
    empty = [cell for cell in cells if found[cell][1] == 0]
    if empty:
        raise MeasurementError("kit cells %s hold no transistor" % ", ".join(empty))
    return {cell: tuple(found[cell]) for cell in cells}


def _joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines
