"""The C bring-up code run on the loop model through its Verilator harness."""

from pathlib import Path

from howl import spice
from howl.measure import MeasurementError
from howl.modelbench import run_model

BRINGUP = spice.ROOT / "build" / "model" / "verilator" / "bringupmodel"
RATIOS = (16, 18, 20)
LIMIT = 5000                  # cycles, twice the specification's lock time
UNREACHABLE = -0.35           # every band 35% slow, as in the logic bench's unreachable case
UNREACHABLE_ERRORS = (1, 3)   # search above the top band, or the top band clamped high
LOCKED, TIMEOUT = 0, 8
FAILURES = range(1, 7)        # the logic's error codes
SEED = 7
TREF = 4e-9


def need(figures, names, name):
    missing = [key for key in names if key not in figures]
    if missing:
        raise MeasurementError("%s: the harness printed no %s" % (name, ", ".join(missing)))


def read_result(figures, name):
    """The result that the code returned, checked against what the logic shows.

    0 (lock) must come with the lock flag high and the band and ptrim that the logic drives,
    1 to 6 must equal STATUS's error code, and 8 is the code's own time-out. Any other result,
    or a disagreement, means the run is not read at all.
    """
    need(figures, ("result", "locked", "error_seen", "band_seen", "ptrim_seen",
                    "waited_cycles"), name)
    result = figures["result"]
    if result == LOCKED:
        need(figures, ("band", "ptrim", "code"), name)
        if figures["locked"] != 1:
            raise MeasurementError("%s: the code reports lock while the lock flag is low" % name)
        for key in ("band", "ptrim"):
            if figures[key] != figures[key + "_seen"]:
                raise MeasurementError("%s: the code reports %s %d, the logic drives %d"
                                       % (name, key, figures[key], figures[key + "_seen"]))
    elif result in FAILURES:
        if result != figures["error_seen"]:
            raise MeasurementError("%s: the code returns %d, STATUS holds error code %d"
                                   % (name, result, figures["error_seen"]))
    elif result != TIMEOUT:
        raise MeasurementError("%s: the code returned %g, which is no result of a run"
                               % (name, result))
    return int(result)


def bringup_runs(arguments, folder, binary=BRINGUP, seed=SEED):
    """Bring-up at every ratio on a corner's parameters, then with no band reaching the target.

    Returns the figures to print; bringup_locked and bringup_unreachable are 1 or 0. A run
    that cannot be made or read raises.
    """
    folder = Path(folder)
    common = ["+job=bringup", "+limit=%d" % LIMIT, "+noise=1"]
    figures, locked = {}, 1
    for ratio in RATIOS:
        name = "bringup%d" % ratio
        printed = run_model(list(arguments) + common + ["+ratio=%d" % ratio,
                                                        "+seed=%d" % (seed + ratio)],
                            folder, name, binary)
        result = read_result(printed, name)
        figures["bringup_result_n%d" % ratio] = result
        if result != LOCKED:
            locked = 0
            continue
        for key in ("band", "ptrim", "code"):
            figures["bringup_%s_n%d" % (key, ratio)] = int(printed[key])
        figures["bringup_lock_us_n%d" % ratio] = printed["waited_cycles"] * TREF * 1e6

    name = "unreachable"
    printed = run_model(list(arguments) + common + ["+ratio=20", "+seed=%d" % seed,
                                                    "+trim_rel=%g" % UNREACHABLE],
                        folder, name, binary)
    result = read_result(printed, name)
    figures["bringup_unreachable_result"] = result
    figures["bringup_locked"] = locked
    figures["bringup_unreachable"] = int(result in UNREACHABLE_ERRORS and printed["locked"] == 0)
    return figures
