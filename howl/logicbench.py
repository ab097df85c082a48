"""Reading the logic bench around the loop model: parameter files, case lines, failures."""

import re
from pathlib import Path

from howl.measure import MeasurementError

CASE = re.compile(r"^case (\S+)\s+(pass|FAIL)\b")
FAILURES = re.compile(r"^failures = (\d+)$")
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$")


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


def parse_cases(text):
    """Verdict of every case in one run, as {name: passed}.

    The run must print at least one case and a failures line whose count equals its FAIL
    lines, or it is not read at all.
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
    if failures is None:
        raise MeasurementError("the run printed no failures line")
    failed = sum(1 for passed in cases.values() if not passed)
    if failed != failures:
        raise MeasurementError("failures = %d against %d FAIL lines" % (failures, failed))
    return cases


def failed_cases(runs):
    """Names of the cases that failed in any run, or ran in one simulator and not the other.

    runs maps (simulator, corner) to the verdicts of that run.
    """
    if not runs:
        raise MeasurementError("no run to read")
    failed = set()
    for corner in {corner for _, corner in runs}:
        seen = [verdicts for (_, where), verdicts in runs.items() if where == corner]
        names = set().union(*[set(verdicts) for verdicts in seen])
        for name in names:
            if any(not verdicts.get(name, False) for verdicts in seen):
                failed.add(name)
    return sorted(failed)


def parse_unknowns(text):
    """The count of outputs still unknown in the reset test."""
    counts = [int(found.group(1)) for found in map(UNKNOWNS.match, text.splitlines()) if found]
    if len(counts) != 1:
        raise MeasurementError("expected one reset_unknowns line, found %d" % len(counts))
    return counts[0]
