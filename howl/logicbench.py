"""Reading the logic bench around the loop model: parameter files, case lines, failures."""

import re
from pathlib import Path

from howl.measure import MeasurementError

CASE = re.compile(r"^case (\S+)\s+(pass|FAIL)\b")
FAILURES = re.compile(r"^failures = (\d+)$")
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$")

# CASES EXPECTED FROM A RUN
RATIOS = (16, 18, 20)
PLACES = ("mid", "low", "high")
SUPPLIES = ("vlow", "vhigh")          # the supply at 100 C along each diagonal
EVERY_CORNER = ("divider_delay", "band_edge", "band_2p9_off", "release_late_120ps",
                "release_early_70ps", "extra_divided_edge")
TYPICAL_ONLY = ("start_100mhz_slow", "start_100mhz_fast", "tail_discharged", "no_band_too_slow",
                "no_band_too_fast", "pfd_between_edges", "phase_jump", "acquisition_timeout")


def expected_cases(corner, every_drift=True):
    """Names of every case that a run at the corner must print.

    Without every_drift (+every_drift not given) the drift runs at N = 20 with the target
    where the table puts it, on both diagonals.
    """
    names = ["lock_n%d_%s" % (n, corner) for n in RATIOS]
    drifts = [(n, place) for n in RATIOS for place in PLACES] if every_drift else [(20, "mid")]
    names += ["drift_n%d_%s_%s_%s" % (n, place, supply, corner)
              for n, place in drifts for supply in SUPPLIES]
    names += ["%s_%s" % (name, corner) for name in EVERY_CORNER]
    if corner == "tt":
        names += list(TYPICAL_ONLY)
    return names


def read_args(path):
    """Plusargs of a parameter file: one +name=value a line, # comments and blank lines skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing parameter file %s" % path)
    args = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if not re.fullmatch(r"\+[a-z_0-9]+=[-+0-9.eE]+", line):
            raise MeasurementError("%s:%d: not a +name=value line: %r" % (path, number, line))
        args.append(line)
    if not args:
        raise MeasurementError("%s holds no parameter" % path)
    return args


def parse_cases(text, expected):
    """Verdict of every case in one run, as {name: passed}.

    The run must print exactly the expected cases and a failures line whose count equals its
    FAIL lines, or it is not read at all.
    """
    cases, failures = {}, None
    for line in text.splitlines():
        found = CASE.match(line)
        if found:
            if found.group(1) in cases:
                raise MeasurementError("case %s printed twice" % found.group(1))
            cases[found.group(1)] = found.group(2) == "pass"
            continue
        found = FAILURES.match(line.strip())
        if found:
            failures = int(found.group(1))
    if not cases:
        raise MeasurementError("the run printed no case")
    missing = [name for name in expected if name not in cases]
    if missing:
        raise MeasurementError("the run did not print %s" % ", ".join(missing))
    unexpected = sorted(set(cases) - set(expected))
    if unexpected:
        raise MeasurementError("the run printed cases not expected: %s" % ", ".join(unexpected))
    if failures is None:
        raise MeasurementError("the run printed no failures line")
    failed = sum(1 for passed in cases.values() if not passed)
    if failed != failures:
        raise MeasurementError("failures = %d against %d FAIL lines" % (failures, failed))
    return cases


def failed_cases(runs, expected=None):
    """Names of the cases that failed in any run, or that a run expected and did not print.

    runs maps (simulator, corner) to the verdicts of that run, and expected maps it to the
    names that run must print; without expected every run must print the same names as the
    other runs at its corner.
    """
    if not runs:
        raise MeasurementError("no run to read")
    failed = set()
    for key, verdicts in runs.items():
        if expected is not None:
            names = set(expected[key])
        else:
            names = set().union(*[set(other) for (_, corner), other in runs.items()
                                  if corner == key[1]])
        failed.update(name for name in names if not verdicts.get(name, False))
    return sorted(failed)


def parse_unknowns(text):
    """The count of outputs still unknown in the reset test."""
    counts = [int(found.group(1)) for found in map(UNKNOWNS.match, text.splitlines()) if found]
    if len(counts) != 1:
        raise MeasurementError("expected one reset_unknowns line, found %d" % len(counts))
    return counts[0]
