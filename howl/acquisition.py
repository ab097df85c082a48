"""Lock from a start 100 MHz off the target, band forced, on the loop model (DR6)."""

from pathlib import Path

import numpy as np

from howl.measure import MeasurementError, NotLocked

TARGET = 5.0e9
OFFSET = 100e6
RATIO = 20
CYCLES = 5000                 # 20 us, twice the lock-time limit
SEED = 11


def band_table(parameters):
    """The 32 band frequencies of a parameter set, in band order."""
    names = ["band_hz_%02d" % band for band in range(32)]
    missing = [name for name in names if name not in parameters]
    if missing:
        raise MeasurementError("the parameter set has no %s" % ", ".join(missing[:3]))
    table = np.array([float(parameters[name]) for name in names])
    if not np.all(np.diff(table) > 0):
        raise MeasurementError("the band table does not rise with the band")
    return table


def starts(parameters, target=TARGET, offset=OFFSET):
    """Band nearest the target and the ring's relative offsets that start it offset slow and
    offset fast, as the logic bench's case of the same name."""
    table = band_table(parameters)
    band = int(np.argmin(np.abs(table - target)))
    return band, {"slow": (target - offset) / table[band] - 1.0,
                  "fast": (target + offset) / table[band] - 1.0}


def offset_locks(parameters, folder, run_model, arguments):
    """Lock time in us from each start, through run_model(arguments, folder, name)."""
    band, offsets = starts(parameters)
    found = {}
    for side, trim_rel in offsets.items():
        name = "offset_%s" % side
        figures = run_model(arguments(parameters, mode="lock", ratio=RATIO, noise=1, seed=SEED,
                                      cycles=CYCLES, band_override=band,
                                      trim_rel="%.9g" % trim_rel), Path(folder), name)
        for key in ("locked", "lock_time_us"):
            if key not in figures:
                raise MeasurementError("%s: the model printed no %s" % (name, key))
        if figures["locked"] != 1 or not figures["lock_time_us"] > 0:
            raise NotLocked("%s: no lock within %d cycles from %+.0f MHz"
                                   % (name, CYCLES, (1 if side == "fast" else -1) * OFFSET / 1e6))
        found[side] = figures["lock_time_us"]
    return band, found
