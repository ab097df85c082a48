import argparse
import datetime
import hashlib
import re
import sys
from pathlib import Path

from howl.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")

NAMES = tuple("band_hz_%02d" % band for band in range(32)) + (
    "kvp_rel", "kvi_rel", "kvi2_rel", "vref", "vi_mid", "vi_low", "vi_high", "dac_tau", "drift_rel",
    "drift_cross_rel",
    "tail_tau", "tail_tau_fast", "fast_rel", "div_delay", "hold_slope", "pump_area_n16",
    "pump_area_n20",
    "pump_scale", "trim_low", "trim_high", "trim_bow", "share_low", "pump_start", "pump_width", "pump_high",
    "pump_low", "vref_cap", "vref_gm", "vref_gi", "cmp_offset", "pump_offset",
    "hold_noise", "ring_jitter", "ref_jitter", "da_eff", "d_eff", "cp_up", "cp_dn", "r_filter",
    "c_filter")
LINE = re.compile(r"\+([a-z_0-9]+)=([-+0-9.eE]+)")

# SOURCES OF A PARAMETER SET
# The netlists and the model bench's own code. A set made from other sources is refused by
# the logic bench.
SOURCES = ("spice/*.sp", "benches/model.py", "howl/modelbench.py", "howl/modelfit.py",
           "howl/pllbench.py", "howl/pfddecks.py", "howl/pfd.py", "howl/pumpchain.py",
           "howl/pump.py", "howl/budget.py", "howl/junction.py", "howl/spice.py")
HASH_FILE = "sources.sha256"
HASH_LINE = re.compile(r"^# sources sha256 ([0-9a-f]{64})$")


def source_files(root=ROOT):
    root = Path(root)
    files = sorted({path for pattern in SOURCES for path in root.glob(pattern) if path.is_file()})
    if not any(path.suffix == ".sp" for path in files):
        raise MeasurementError("no netlist in %s" % (root / "spice"))
    return files


def source_hash(root=ROOT):
    """sha256 over the name and bytes of every source file, in sorted order."""
    root = Path(root)
    digest = hashlib.sha256()
    for path in source_files(root):
        digest.update(path.relative_to(root).as_posix().encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


def write_hash(folder, root=ROOT):
    """Written by the model bench beside its parameter file."""
    target = Path(folder) / HASH_FILE
    target.write_text(source_hash(root) + "\n")
    return target


def run_hash(source):
    """The hash that a model bench run wrote beside its parameter file."""
    path = Path(source).parent / HASH_FILE
    if not path.is_file():
        raise MeasurementError("the model bench run has no %s beside %s" % (HASH_FILE, source))
    text = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{64}", text):
        raise MeasurementError("%s holds no sha256: %r" % (path, text[:80]))
    return text


def set_hash(path):
    """The sources hash of a parameter set, from its own line."""
    if not Path(path).is_file():
        raise MeasurementError("missing parameter set %s; run make model-params "
                               "RUN=<model bench run>" % path)
    found = [HASH_LINE.match(line) for line in Path(path).read_text().splitlines()]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        raise MeasurementError("%s carries %d sources hash lines, not one; run make model-params "
                               "RUN=<model bench run>" % (path, len(found)))
    return found[0]


def check_set(path, root=ROOT):
    """Refuses a parameter set whose sources are not those of the tree."""
    made, tree = set_hash(path), source_hash(root)
    if made != tree:
        raise MeasurementError("%s was made from other sources (sha256 %s..., tree %s...); run "
                               "make model-params RUN=<model bench run on this tree>"
                               % (path, made[:12], tree[:12]))
    return made


def run_files(run, corner):
    """The parameter file and netlist folder of a model bench run at one corner.

    run is the --out folder of `signoff sim ... model`, or its corner folder below it.
    """
    run = Path(run)
    for top in (run / corner, run):
        found = top / "spec" / "model" / corner / "model" / "parameters.args"
        if found.is_file():
            return found, top / "netlists"
    raise MeasurementError("no model bench parameters at %s in %s" % (corner, run))


def read_parameters(path):
    """Every +name=value line of a model bench parameter file, in order, checked."""
    values, seen = [], set()
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = LINE.fullmatch(line.strip())
        if not match:
            raise MeasurementError("%s:%d: not a +name=value line: %r" % (path, number, line))
        name, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise MeasurementError("%s:%d: %s is not a number" % (path, number, value))
        if number_value != number_value or abs(number_value) == float("inf"):
            raise MeasurementError("%s:%d: %s is not finite" % (path, number, name))
        if name in seen:
            raise MeasurementError("%s:%d: %s given twice" % (path, number, name))
        seen.add(name)
        values.append((name, value))
    missing = [name for name in NAMES if name not in seen]
    if missing:
        raise MeasurementError("%s lacks %s" % (path, ", ".join(missing)))
    return values


def view(netlists):
    """schematic or layout, from the names of the run's netlists (ring.schematic.spice)."""
    kinds = {path.name.split(".")[-2] for path in Path(netlists).glob("*.*.spice")}
    if not kinds:
        raise MeasurementError("no netlists in %s" % netlists)
    return " and ".join(sorted(kinds))


def generate(run, corner, folder=CASES):
    source, netlists = run_files(run, corner)
    values = read_parameters(source)
    made = datetime.datetime.fromtimestamp(source.stat().st_mtime, datetime.timezone.utc)
    header = ("# Generated by make model-params (howl/modelparams.py) from the model bench at %s "
              "on the %s, run of %s UTC. Do not edit; generate again from a new run."
              % (corner, view(netlists), made.strftime("%Y-%m-%d %H:%M")))
    sources = "# sources sha256 %s" % run_hash(source)
    target = Path(folder) / ("params_%s.args" % corner)
    target.write_text("\n".join([header, sources] + ["+%s=%s" % pair for pair in values]) + "\n")
    return target


def scratch(folder, sets=CASES, root=ROOT):
    """Copies of the committed sets under the tree's hash, for a logic bench run before the sets
    are generated again. They belong in build/ and are never committed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tree = source_hash(root)
    targets = []
    for corner in CORNERS:
        source = Path(sets) / ("params_%s.args" % corner)
        if not source.is_file():
            raise MeasurementError("missing parameter set %s" % source)
        lines = [line for line in source.read_text().splitlines() if not HASH_LINE.match(line)]
        header = "# Scratch copy of %s under the sources hash of the tree. Never commit." % source
        target = folder / source.name
        target.write_text("\n".join([header, "# sources sha256 %s" % tree] + lines) + "\n")
        targets.append(target)
    return targets


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy model bench fits into tests/cases.")
    parser.add_argument("run", nargs="?", help="the --out folder of a model bench run")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="one corner (repeat for more); every corner by default")
    parser.add_argument("--scratch", metavar="FOLDER",
                        help="write scratch copies of the committed sets under the tree's hash")
    arguments = parser.parse_args(argv)
    if arguments.scratch:
        for target in scratch(arguments.scratch):
            print(target)
        return 0
    if not arguments.run:
        parser.error("the folder of a model bench run is needed")
    for corner in arguments.corner or CORNERS:
        print(generate(arguments.run, corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
