"""Quadrature clock pins: phase spacing, duty, their settling and the worst of a mismatch run."""

import re

import numpy as np

from howl.measure import MeasurementError, _trace, crossings

PINS = ("ck0", "ck90", "ck180", "ck270")
SIGMA_ONE_FIN = 25e-3       # V of threshold offset for one fin, scaled by 1/sqrt(fins)
PERIOD_SPREAD = 0.05        # relative spread of ck0 periods allowed inside one window


def _whole(count, even):
    """Number of whole periods to average, an even number when even is set."""
    return count - count % 2 if even else count


def spacings(t, pins, level, least=4, even=False):
    """Mean spacing in degrees from each pin's rising edge to the next pin's, in phase order.

    pins holds the four waveforms in the order ck0, ck90, ck180, ck270, and the fourth spacing
    runs from ck270 to the next ck0. Every ck0 period in the run must hold exactly one rising
    edge of each other pin, in that order, and every pin must toggle up to the end, so a
    swapped, inverted, stopped or cut-off pin raises. With even, the last period is left out
    of the mean when the count is odd.
    """
    if len(pins) != 4:
        raise MeasurementError("four clock pins wanted, %d given" % len(pins))
    traces = [_trace(t, v) for v in pins]
    t = traces[0][0]
    edges = [crossings(t, v, level, "rise") for _, v in traces]
    starts = edges[0]
    if starts.size < least + 1:
        raise MeasurementError("only %d rising edges of ck0, %d periods wanted"
                               % (starts.size, least))
    periods = np.diff(starts)
    period = float(np.median(periods))
    if np.any(np.abs(periods - period) > PERIOD_SPREAD * period):
        raise MeasurementError("ck0 periods spread from %.4g to %.4g s"
                               % (periods.min(), periods.max()))
    for name, pin in zip(PINS, edges):
        if pin.size == 0 or pin[0] - t[0] > 1.5 * period or t[-1] - pin[-1] > 1.5 * period:
            raise MeasurementError("%s does not toggle over the whole run" % name)

    cycles = []
    for begin, end in zip(starts[:-1], starts[1:]):
        instants = [begin]
        for name, pin in zip(PINS[1:], edges[1:]):
            inside = pin[(pin > begin) & (pin <= end)]
            if inside.size != 1:
                raise MeasurementError("%s has %d rising edges in the ck0 period at %.4g s"
                                       % (name, inside.size, begin))
            instants.append(inside[0])
        instants.append(end)
        if np.any(np.diff(instants) <= 0):
            raise MeasurementError("pins out of phase order in the ck0 period at %.4g s" % begin)
        cycles.append(360.0 * np.diff(instants) / (end - begin))
    return np.mean(cycles[:_whole(len(cycles), even)], axis=0)


def pin_duties(t, pins, level, least=4, even=False):
    """Duty in percent of each pin over its whole periods, an even number of them with even."""
    found = []
    for name, (t_pin, v) in zip(PINS, (_trace(t, v) for v in pins)):
        rises = crossings(t_pin, v, level, "rise")
        falls = crossings(t_pin, v, level, "fall")
        count = _whole(rises.size - 1, even)
        if count < least:
            raise MeasurementError("%s has %d whole periods, %d wanted" % (name, count, least))
        high = []
        for start, stop in zip(rises[:count], rises[1:count + 1]):
            inside = falls[(falls > start) & (falls < stop)]
            if inside.size != 1:
                raise MeasurementError("%s: period at %.4g s holds %d falling edges"
                                       % (name, start, inside.size))
            high.append((inside[0] - start) / (stop - start))
        found.append(100.0 * float(np.mean(high)))
    return np.array(found)


def settled(t, pins, level, window, degrees=0.05, percent=0.05, least=4, even=False):
    """Spacings and duties over the last two windows of the run, which must agree.

    A self-biased buffer input that is still moving shows as a change from one window to the
    next; beyond the tolerances (degrees, percentage points) the run is void. even is passed
    to spacings and pin_duties.
    """
    t = np.asarray(t, dtype=float)
    if t.size < 3 or t[-1] - t[0] < 2 * window:
        raise MeasurementError("run shorter than two windows of %.4g s" % window)
    stop = t[-1]
    found = []
    for chosen in ((t >= stop - 2 * window) & (t <= stop - window), t >= stop - window,
                   t >= stop - 2 * window):
        waves = [np.asarray(v, dtype=float)[chosen] for v in pins]
        found.append((spacings(t[chosen], waves, level, least, even),
                      pin_duties(t[chosen], waves, level, least, even)))
    (early_spacing, early_duty), (late_spacing, late_duty), both = found
    moved = np.max(np.abs(late_spacing - early_spacing))
    if moved > degrees:
        raise MeasurementError("phase spacing still moving by %.3f degrees" % moved)
    moved = np.max(np.abs(late_duty - early_duty))
    if moved > percent:
        raise MeasurementError("duty still moving by %.3f points" % moved)
    return both


def worst(spacing_runs, duty_runs):
    """Worst and rms deviation from 90 degrees, and the least and greatest duty, over runs.

    Each run gives four spacings and four duties; every run must be complete.
    """
    spacing_runs = np.asarray(spacing_runs, dtype=float)
    duty_runs = np.asarray(duty_runs, dtype=float)
    if spacing_runs.ndim != 2 or spacing_runs.shape[1] != 4 or spacing_runs.shape[0] == 0:
        raise MeasurementError("four spacings a run wanted, got shape %s" % (spacing_runs.shape,))
    if duty_runs.shape != spacing_runs.shape:
        raise MeasurementError("four duties a run wanted, got shape %s" % (duty_runs.shape,))
    if not (np.all(np.isfinite(spacing_runs)) and np.all(np.isfinite(duty_runs))):
        raise MeasurementError("a spacing or duty is not finite")
    if np.any(np.abs(spacing_runs.sum(axis=1) - 360.0) > 1e-6):
        raise MeasurementError("the four spacings of a run do not add up to a period")
    error = spacing_runs - 90.0
    return {"phase_error_deg": float(np.max(np.abs(error))),
            "phase_error_rms_deg": float(np.sqrt(np.mean(error ** 2))),
            "duty_min_pct": float(np.min(duty_runs)),
            "duty_max_pct": float(np.max(duty_runs))}


def initial_solution(log):
    """Node voltages of the Initial Transient Solution table in an ngspice log.

    Branch currents are left out. A log without the table, or with an empty one, raises.
    """
    lines = log.splitlines()
    try:
        head = lines.index("Initial Transient Solution")
    except ValueError:
        raise MeasurementError("no Initial Transient Solution in the log")
    rules = [index for index in range(head + 1, len(lines)) if lines[index].startswith("----")]
    if len(rules) < 2:
        raise MeasurementError("Initial Transient Solution without its header")
    found = {}
    for line in lines[rules[1] + 1:]:
        words = line.split()
        if len(words) != 2:
            break
        try:
            value = float(words[1])
        except ValueError:
            break
        if "#" not in words[0]:
            found[words[0]] = value
    if not found:
        raise MeasurementError("Initial Transient Solution holds no node")
    return found


# MISMATCH

def subcircuit_devices(netlist, cell, net=None):
    """(name, fins, drain, source) of every N device of a subcircuit, optionally only those
    with drain or source on net.

    The netlist text is the one signoff supplies, so a changed block is followed as it is.
    """
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    found = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            if inside:
                break
            continue
        if not inside or not head.startswith("n"):
            continue
        fins = re.search(r"\bnfin\s*=\s*([0-9.eE+-]+)", line, re.IGNORECASE)
        if len(words) < 6 or not fins:
            raise MeasurementError("%s: device line without four nets, a model and nfin: %r"
                                   % (cell, line))
        drain, source = words[1], words[3]
        if net is None or net in (drain, source):
            found.append((words[0].lower(), float(fins.group(1)), drain, source))
    if not found:
        raise MeasurementError("no device of %s%s in the netlist"
                               % (cell, "" if net is None else " on " + net))
    return found


def threshold_offsets(devices, seed, sigma=SIGMA_ONE_FIN):
    """Gaussian threshold offset of each (path, fins), sigma/sqrt(fins), in the given order."""
    paths = [path for path, _ in devices]
    if len(set(paths)) != len(paths):
        raise MeasurementError("a device is listed twice")
    fins = np.array([count for _, count in devices], dtype=float)
    if np.any(fins <= 0):
        raise MeasurementError("a device has no fins")
    draws = np.random.default_rng(seed).standard_normal(len(paths))
    return dict(zip(paths, draws * sigma / np.sqrt(fins)))


def alter_lines(offsets):
    """ngspice control lines that set delvtrand on each device path (n.xring.nmpp0)."""
    return ["alter @%s[delvtrand]=%.6g" % (path, value) for path, value in offsets.items()]
