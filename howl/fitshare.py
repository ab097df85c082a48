"""Block fits made once in a sign-off run and read by every bench that needs them.

The model bench and the loop bench fit the same detector and PFD decks at each corner, on the
same netlist and header. The first bench to reach a group fits it under a file lock and stores
the result; a bench that comes later at the same corner waits on the lock and reads it. The store
lies in the run's own output folder, which signoff empties at the start of every run, and its key
holds the corner's settings, the project's folder and the statements of the netlist, the header
and the logic's package (whose trim table names the codes that the detector's fits read), so a patched
copy or another corner never reads it.
"""

import fcntl
import hashlib
import json
import math
from pathlib import Path

from howl.measure import MeasurementError

FOLDER = "shared-fits"
ROOT = Path(__file__).resolve().parent.parent
PACKAGE = "rtl/pllctl_pkg.sv"


def key(corner, root=ROOT):
    """Hex digest of the corner's settings, the project's folder and the statements of the
    netlist, the header and the logic's package."""
    digest = hashlib.sha256()
    for value in (corner.name, corner.process, corner.vdd, corner.temp, corner.rscale,
                  corner.cscale, corner.wireload, corner.seed, str(Path(root).resolve())):
        digest.update(repr(value).encode() + b"\0")
    for path in (corner.netlist, corner.header, Path(root) / PACKAGE):
        path = Path(path)
        if not path.is_file():
            raise MeasurementError("missing %s" % path)
        digest.update(statements(path.read_bytes()) + b"\0")
    return digest.hexdigest()


def statements(text):
    """The lines of a netlist less its whole-line comments: signoff heads each bench's copy of
    the cells with a comment that names the bench."""
    return b"\n".join(line for line in text.splitlines() if not line.lstrip().startswith(b"*"))


def store(corner, root=ROOT):
    """The run's store: two levels above the bench's corner folder, beside every bench of the
    run (signoff gives each bench OUT/spec/BENCH/CORNER)."""
    return Path(corner.folder).parent.parent / FOLDER / key(corner, root)[:20]


def _numbers(table, name):
    out = {}
    for item, value in table.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasurementError("%s: %s is not a number: %r" % (name, item, value))
        if not math.isfinite(number):
            raise MeasurementError("%s: %s is not finite" % (name, item))
        out[str(item)] = number
    return out


def read(path):
    """(found, log) of a stored group; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing %s" % path)
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise MeasurementError("%s is not JSON: %s" % (path, error))
    if not (isinstance(data, dict) and set(data) == {"found", "log"}
            and all(isinstance(data[part], dict) for part in data)):
        raise MeasurementError("%s holds no found and log tables" % path)
    return _numbers(data["found"], path.name), _numbers(data["log"], path.name)


def once(folder, group, job):
    """(found, log, fitted) of a group: job() -> (found, log) runs only if no bench has stored
    the group yet; fitted is True when this call ran it. A job that fails stores nothing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / (group + ".json")
    with open(folder / (group + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if result.exists():
                found, log = read(result)
                return found, log, False
            found, log = job()
            found, log = _numbers(found, group), _numbers(log, group)
            partial = result.with_suffix(".part")
            partial.write_text(json.dumps({"found": found, "log": log}, indent=1, sort_keys=True))
            partial.replace(result)
            return found, log, True
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
