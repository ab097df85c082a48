"""Loop figures from the model's per-cycle traces: jitter transfer, bandwidth, peaking, and the
agreement of a phase-step response with the settling run."""

import re
from pathlib import Path

import numpy as np

from howl.measure import MeasurementError

TRACE_COLUMNS = ("cycle", "time_s", "error_s", "vp_v", "vi_v", "code", "band", "ptrim", "locked",
                 "state")


def read_trace(path, columns=TRACE_COLUMNS):
    """Per-cycle trace of the model as a dict of arrays.

    Fields are separated by commas or white space. A first line naming the columns is
    allowed, and it must then name them in this order. Any other unreadable line fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing trace %s" % path)
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if lines and re.match(r"^[A-Za-z_]", lines[0]):
        names = tuple(re.split(r"[,\s]+", lines[0]))
        if names != tuple(columns):
            raise MeasurementError("%s: columns %s, not %s" % (path, names, tuple(columns)))
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasurementError("%s: fewer than two cycles" % path)
    rows = []
    for number, line in enumerate(lines, 1):
        fields = re.split(r"[,\s]+", line)
        if len(fields) != len(columns):
            raise MeasurementError("%s: line %d has %d fields, not %d"
                                   % (path, number, len(fields), len(columns)))
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError("%s: line %d is not numeric: %r" % (path, number, line))
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError("%s: a value is not finite" % path)
    trace = {name: data[:, i] for i, name in enumerate(columns)}
    if np.any(np.diff(trace["time_s"]) <= 0):
        raise MeasurementError("%s: time does not rise from cycle to cycle" % path)
    return trace


# JITTER TRANSFER

def tone(t, x, frequency):
    """Complex amplitude of x at frequency, fitted with an offset and a linear drift.

    x(t) = Re(a exp(j 2 pi f t)) + c + d t; returns a. The span should hold whole periods.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.ndim != 1:
        raise MeasurementError("time and signal differ in shape")
    if not frequency > 0:
        raise MeasurementError("a tone needs a positive frequency")
    if t.size < 8 or (t[-1] - t[0]) * frequency < 1:
        raise MeasurementError("fewer than one period of %.4g Hz in the record" % frequency)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasurementError("a sample is not finite")
    phase = 2 * np.pi * frequency * t
    centred = t - np.mean(t)
    design = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(t), centred])
    (cosine, sine, _, _), _, rank, _ = np.linalg.lstsq(design, x, rcond=None)
    if rank < 4:
        raise MeasurementError("the tone fit is degenerate")
    return complex(cosine, -sine)


def transfer(t, source, response, frequency):
    """Complex ratio of response to source at frequency."""
    driven = tone(t, source, frequency)
    if abs(driven) == 0:
        raise MeasurementError("the source holds no tone at %.4g Hz" % frequency)
    return tone(t, response, frequency) / driven


def _sweep(frequencies, gains):
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.abs(np.asarray(gains, dtype=complex))
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < 3:
        raise MeasurementError("a sweep needs three or more frequencies, one gain each")
    if np.any(np.diff(frequencies) <= 0) or not frequencies[0] > 0:
        raise MeasurementError("sweep frequencies must be positive and rising")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise MeasurementError("a gain of the sweep is not positive and finite")
    return frequencies, 20 * np.log10(gains)


def bandwidth(frequencies, gains, drop=-3.0103):
    """First frequency at which the gain falls below drop dB, interpolated in log f and dB.

    The gain is taken against unity, the low-frequency gain of a jitter transfer. The sweep
    must start above the drop and cross it.
    """
    frequencies, db = _sweep(frequencies, gains)
    if db[0] <= drop:
        raise MeasurementError("the gain is already %.2f dB at %.4g Hz, the sweep's start"
                               % (db[0], frequencies[0]))
    below = np.nonzero(db <= drop)[0]
    if below.size == 0:
        raise MeasurementError("the gain stays above %.2f dB up to %.4g Hz"
                               % (drop, frequencies[-1]))
    k = below[0]
    low, high = np.log(frequencies[k - 1]), np.log(frequencies[k])
    share = (db[k - 1] - drop) / (db[k - 1] - db[k])
    return float(np.exp(low + share * (high - low)))


def peaking(frequencies, gains):
    """Largest gain of the sweep in dB, refined by a parabola in log f through the three
    points around the largest sample."""
    frequencies, db = _sweep(frequencies, gains)
    k = int(np.argmax(db))
    if k == 0 or k == db.size - 1:
        return float(db[k])
    x = np.log(frequencies[k - 1:k + 2])
    a, b, c = np.polyfit(x - x[1], db[k - 1:k + 2], 2)
    if a >= 0:
        return float(db[k])
    return float(max(db[k], c - b * b / (4 * a)))


# AGREEMENT WITH THE SETTLING RUN

def agreement(model, reference, step, least=10):
    """Largest deviation of the model's per-cycle error from the reference's, as a percentage
    of the step. Both start at the same cycle; the model must cover every reference cycle."""
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if model.ndim != 1 or reference.ndim != 1:
        raise MeasurementError("error traces must be one value a cycle")
    if reference.size < least:
        raise MeasurementError("the reference trace holds %d cycles, fewer than %d"
                               % (reference.size, least))
    if model.size < reference.size:
        raise MeasurementError("the model trace holds %d cycles against the reference's %d"
                               % (model.size, reference.size))
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise MeasurementError("an error of the traces is not finite")
    if not abs(step) > 0:
        raise MeasurementError("a step of zero has no share")
    return float(100 * np.max(np.abs(model[:reference.size] - reference)) / abs(step))
