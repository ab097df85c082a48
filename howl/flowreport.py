"""Reading the reports of the logic's OpenROAD flow: router violations, slack, power and area."""

import re
from pathlib import Path

from howl.measure import MeasurementError

CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
VIOLATION = re.compile(r"^\s*violation type:\s*\S")
VIOLATION_DETAIL = re.compile(r"^\s*(srcs:|bbox\s*=|comment:|congestion information)")
POWER_TOTAL = re.compile(r"^Total(\s+\S+){4}\s+\S+%\s*$")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
AREA = re.compile(r"^cell_area_um2 = " + NUMBER + r"\s*$")
END = "end of report"


def read_text(path):
    """Text of a report, which must exist. The router leaves an empty one when it is clean."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing report %s" % path)
    return path.read_text(errors="replace")


def route_violations(drc_text, log_text):
    """Violations left by the detailed router.

    The router's DRC report lists each violation, and its log gives the count after its last
    pass. Both must agree, so a truncated report or a log cut short is not read as clean.
    """
    listed = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            listed += 1
        elif not VIOLATION_DETAIL.match(line):
            raise MeasurementError("DRC report line %d not understood: %r" % (number, line))
    counts = [int(found.group(1)) for found in map(ROUTER_COUNT.search, log_text.splitlines())
              if found]
    if not counts:
        raise MeasurementError("the router's log gives no count of violations")
    if counts[-1] != listed:
        raise MeasurementError("the router's log ends with %d violations, its report lists %d"
                               % (counts[-1], listed))
    return listed


def path_slacks(text):
    """Slack in ps of every path in OpenSTA's path reports, as {(corner, check): [slacks]}.

    Each path must name its corner and its path type and end with a slack line.
    """
    slacks = {}
    blocks = re.split(r"^Startpoint:", text, flags=re.MULTILINE)[1:]
    if not blocks:
        raise MeasurementError("the timing report holds no path")
    for block in blocks:
        corner = re.search(r"^Corner:\s*(\S+)\s*$", block, re.MULTILINE)
        kind = re.search(r"^Path Type:\s*(max|min)\s*$", block, re.MULTILINE)
        slack = [SLACK.match(line) for line in block.splitlines()]
        slack = [found for found in slack if found]
        if not (corner and kind) or len(slack) != 1:
            raise MeasurementError("a path of the timing report lacks its corner, type or slack")
        value = float(slack[0].group(1))
        if (slack[0].group(2) == "VIOLATED") != (value < 0):
            raise MeasurementError("slack %g ps is marked %s" % (value, slack[0].group(2)))
        slacks.setdefault((corner.group(1), CHECKS[kind.group(1)]), []).append(value)
    return slacks


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack in ns, each over every corner, and the slack of each corner.

    Returns ({"setup": ns, "hold": ns}, {(corner, check): ns}). Every corner must report both
    checks, or the timing was not run where it is judged.
    """
    slacks = path_slacks(text)
    each = {}
    for corner in corners:
        for check in CHECKS.values():
            if (corner, check) not in slacks:
                raise MeasurementError("no %s path at the %s corner" % (check, corner))
            each[(corner, check)] = min(slacks[(corner, check)]) / 1000.0
    worst = {check: min(each[(corner, check)] for corner in corners)
             for check in CHECKS.values()}
    return worst, each


def power_mw(text, corner="typical"):
    """Total power in mW from OpenSTA's power report that follows the line 'Corner: CORNER'."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "Corner: %s" % corner]
    if len(starts) != 1:
        raise MeasurementError("%d power reports at the %s corner" % (len(starts), corner))
    for line in lines[starts[0] + 1:]:
        if line.startswith("Corner:") or line.startswith("Startpoint:"):
            break
        if line.startswith("Total") and POWER_TOTAL.match(line):
            fields = line.split()
            try:
                watts = float(fields[4])
            except ValueError:
                raise MeasurementError("power total not a number: %r" % line)
            if not watts > 0:
                raise MeasurementError("power total %g W is not positive" % watts)
            return watts * 1e3
    raise MeasurementError("no power total at the %s corner" % corner)


def cell_area(text):
    """Cell area of the logic in um^2."""
    found = [AREA.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise MeasurementError("%d cell area lines" % len(found))
    area = float(found[0].group(1))
    if not area > 0:
        raise MeasurementError("cell area %g is not positive" % area)
    return area


def check_complete(text):
    """The report must run to its last line, or its script stopped on the way."""
    if not text.rstrip().endswith(END):
        raise MeasurementError("the report stops before its end")


def check_constraints(text):
    """check_setup must find nothing: no unclocked register, unconstrained endpoint or loop."""
    found = [line.strip() for line in text.splitlines()
             if re.match(r"^Warning: There (is|are) \d+ ", line)]
    if found:
        raise MeasurementError("constraints incomplete: %s" % "; ".join(found))
