"""Tables of the datasheet from a sign-off run: its values.csv and report.json, and the rows of
the locked limits and of the project's configuration."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from howl.measure import MeasurementError

BEGIN = "<!-- BEGIN GENERATED TABLES -->"
END = "<!-- END GENERATED TABLES -->"
HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_RUN = "not run"
NOT_HELD = "n/a"

# Which kind of result each bench gives, unless the row is an estimate or the run was extracted
BASIS = {"model": "model", "logic": "RTL", "flow": "layout"}
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed|measured|not measured)\b[^:]*(?::\s*(.*))?$")
GOAL_STATUS = {"pass": "met", "fail": "missed", "error": "not measured"}


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing %s" % path)
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError("%s: %s" % (path, error))


def rows_of(config, path):
    rows = config.get("spec", [])
    for row in rows:
        for key in ("name", "figure", "about"):
            if key not in row:
                raise MeasurementError("%s: a [[spec]] row has no %s" % (path, key))
    return rows


def read_values(path, names, corners):
    """{(row, corner): (value, unit, netlist)} from a run's values.csv; every line must parse."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing %s" % path)
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [field.strip() for field in lines[0]] != HEADER:
        raise MeasurementError("%s: the header is not %s" % (path, ",".join(HEADER)))
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise MeasurementError("%s: line %d has %d fields, %d wanted"
                                   % (path, number, len(fields), len(HEADER)))
        row, where, value, unit, netlist = (field.strip() for field in fields)
        if row not in names:
            raise MeasurementError("%s: line %d names no known row (%r)" % (path, number, row))
        if where not in corners:
            raise MeasurementError("%s: line %d names no known corner (%r)" % (path, number, where))
        try:
            number_value = float(value)
        except ValueError:
            raise MeasurementError("%s: line %d holds no number (%r)" % (path, number, value))
        if number_value != number_value or abs(number_value) == float("inf"):
            raise MeasurementError("%s: line %d holds %r" % (path, number, value))
        if (row, where) in values:
            raise MeasurementError("%s: line %d repeats %s at %s" % (path, number, row, where))
        values[(row, where)] = (number_value, unit, netlist)
    if not values:
        raise MeasurementError("%s holds no figure" % path)
    return values


def read_verdicts(path):
    """{row: met, missed, measured or not measured} as signoff reported it, the reasons it gives
    for rows that are open, and the figures of the goals."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing %s" % path)
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec.get("notes", [])
        goals = report["checks"].get("goals", {}).get("items", [])
        figures = report.get("figures", {})
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise MeasurementError("%s: no spec check in the report (%s)" % (path, error))
    verdicts, reasons = {}, {}
    for item in items:
        status = item.get("status")
        if status not in ("pass", "fail"):
            raise MeasurementError("%s: row %s has status %r" % (path, item.get("name"), status))
        verdicts[item["name"]] = "met" if status == "pass" else "missed"
        if item.get("pending"):
            reasons[item["name"]] = item["pending"]
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            verdicts[match.group(1)] = match.group(2)
            if match.group(2) == "not measured" and match.group(3):
                reasons[match.group(1)] = match.group(3)
    for item in goals:
        if item.get("status") not in GOAL_STATUS:
            raise MeasurementError("%s: goal %s has status %r" % (path, item.get("name"), item.get("status")))
        verdicts[item["name"]] = GOAL_STATUS[item["status"]]
        if item.get("pending"):
            reasons[item["name"]] = item["pending"]
    return verdicts, reasons, figures


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return "%d" % value
    text = "%.4g" % value
    return text if "e" not in text else "%.3e" % value


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = "%s to %s" % (number(low), number(high)) if low != high else "exactly %s" % number(low)
    elif low is not None:
        text = "at least %s" % number(low)
    elif high is not None:
        text = "at most %s" % number(high)
    else:
        text = "no limit"
    if row.get("corners"):
        text += " at %s" % ", ".join(row["corners"])
    return text


def basis(row, netlists, estimates):
    """model, schematic, extracted, RTL, layout or estimate, as the row's figure was made.

    A row is an estimate when it, or another row on the same figure, says so.
    """
    if "basis" in row:
        return row["basis"]
    if row["figure"] in estimates:
        return "estimate"
    bench = row["figure"].split(".")[0]
    if bench in BASIS:
        return BASIS[bench]
    kinds = sorted(set(netlists))
    return " and ".join(kinds) if kinds else "schematic"


def status(row, verdicts, measured):
    name, stretch = row["name"], row.get("stretch", False)
    if not measured:
        return NOT_RUN
    if name not in verdicts:
        raise MeasurementError("the report gives no verdict on %s, which has figures" % name)
    verdict = verdicts[name]
    if verdict == "not measured":
        raise MeasurementError("the report has %s not measured, but the run holds its figures" % name)
    if verdict == "measured":
        return "no limit"
    return verdict + (" (stretch)" if stretch else "")


def quantity(row):
    return row["about"].split("; ")[0]


def table(rows, values, verdicts, corners, estimates):
    lines = ["| Row | Quantity | Limit | Unit | %s | Basis | Run | Status |" % " | ".join(corners),
             "|---|---|---|---|%s---|---|---|" % ("---|" * len(corners))]
    for row in rows:
        held = row.get("corners") or corners
        found = {corner: values[(row["name"], corner)] for corner in corners
                 if (row["name"], corner) in values}
        cells = []
        for corner in corners:
            if corner in found:
                cells.append(number(found[corner][0]))
            elif corner in held:
                cells.append(NOT_RUN)
            else:
                cells.append(NOT_HELD)
        units = {entry[1] for entry in found.values() if entry[1]}
        unit = row.get("unit", "") or (units.pop() if len(units) == 1 else "")
        run = row.get("run", "%s bench" % row["figure"].split(".")[0])
        lines.append("| `%s` | %s | %s | %s | %s | %s | %s | %s |" % (
            row["name"], quantity(row).replace("|", "\\|"), limit_text(row), unit,
            " | ".join(cells), basis(row, [entry[2] for entry in found.values()], estimates), run,
            status(row, verdicts, bool(found))))
    return lines


def goal_rows(limits, rows, corners, values, figures, estimates):
    """Each [[goal]] as a row on the rows that it sums, with its figure from the report at the
    corners those rows share. Its values are added to values."""
    by_name = {row["name"]: row for row in rows}
    result = []
    for goal in limits.get("goal", []):
        if "figure" not in goal or "value" not in goal:
            raise MeasurementError("a [[goal]] has no figure or no value")
        parts = re.findall(r"spec\.(\w+)", goal["value"])
        if not parts or any(part not in by_name for part in parts):
            raise MeasurementError("goal %s names no known row" % goal["figure"])
        held = [corner for corner in corners
                if all(corner in (by_name[part].get("corners") or corners) for part in parts)]
        kinds = []
        for part in parts:
            found = [values[(part, corner)][2] for corner in held if (part, corner) in values]
            kind = basis(by_name[part], found, estimates)
            if kind not in kinds:
                kinds.append(kind)
        name = goal["figure"]
        figure = figures.get(name)
        if figure is not None:
            if not isinstance(figure, (int, float)):
                raise MeasurementError("goal %s has figure %r in the report" % (name, figure))
            for corner in held:
                values[(name, corner)] = (float(figure), "", " and ".join(kinds))
        result.append(dict(goal, name=name, figure="goal." + name, corners=held,
                           about="sum of %s" % " and ".join("`%s`" % part for part in parts),
                           unit=by_name[parts[0]].get("unit", ""), run="sum of its rows",
                           basis=" and ".join(kinds)))
    return result


def generate(values_path, report_path, limits_path, project_path, run):
    limits, project = read_toml(limits_path), read_toml(project_path)
    specification = rows_of(limits, limits_path)
    own = rows_of(project, project_path)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise MeasurementError("%s: no [[corner]]" % limits_path)
    names = {row["name"] for row in specification + own}
    values = read_values(values_path, names, set(corners))
    verdicts, reasons, figures = read_verdicts(report_path)
    estimates = {row["figure"] for row in specification + own if "estimate" in row["about"]}
    goals = goal_rows(limits, specification, corners, values, figures, estimates)
    specification = specification + goals

    lines = [BEGIN,
             "<!-- Generated by howl/datasheet.py (make datasheet); rerun it rather than editing. -->",
             "",
             "The tables below are generated by `make datasheet` from the %s, its values.csv and "
             "report.json, with the rows of the locked limits and of the project's configuration. "
             "Status is signoff's verdict on the row over every corner it is held at. A cell reads "
             "%s where the run gave no figure, and %s at a corner where the row is not held."
             % (run, NOT_RUN, NOT_HELD),
             "",
             "### Rows of the specification", ""]
    lines += table(specification, values, verdicts, corners, estimates)
    lines += ["", "### Project rows", ""]
    lines += table(own, values, verdicts, corners, estimates)

    missing = [row for row in specification + own
               if not any((row["name"], corner) in values for corner in corners)]
    if missing:
        lines += ["", "### Rows not run", ""]
        for row in missing:
            reason = reasons.get(row["name"], "no reason is recorded in the report")
            lines.append("- `%s`: %s." % (row["name"], reason.rstrip(".")))
    lines += ["", END]
    return "\n".join(lines) + "\n"


def figure_of_merit(jitter_ps, power_mw):
    """10 log10 of the rms jitter squared (s^2) times the power (mW), in dB."""
    if not (jitter_ps > 0 and power_mw > 0) or jitter_ps == float("inf") or power_mw == float("inf"):
        raise MeasurementError("figure of merit from jitter %r ps and power %r mW" % (jitter_ps, power_mw))
    return 10 * math.log10((jitter_ps * 1e-12) ** 2 * power_mw)


def merit_lines(values, corners):
    """Jitter, power and the figure of merit at each corner.

    The power is the analog power of the ten-cycle run at the corner and the logic's power from
    the routed flow at its typical Liberty, the only one it reports.
    """
    missing = [(row, corner) for corner in corners
               for row in ("jitter", "power_analog_corner") if (row, corner) not in values]
    if ("power_logic", "tt") not in values:
        missing.append(("power_logic", "tt"))
    if missing:
        raise MeasurementError("figure of merit without %s" % ", ".join("%s at %s" % m for m in missing))
    logic = values[("power_logic", "tt")][0]
    lines = ["| Corner | Jitter (ps, estimate) | Analog power (mW) | Logic power (mW) | Figure of merit (dB) |",
             "|---|---|---|---|---|"]
    for corner in corners:
        jitter, analog = values[("jitter", corner)][0], values[("power_analog_corner", corner)][0]
        lines.append("| %s | %s | %s | %s | %.1f |" % (corner, number(jitter), number(analog),
                                                      number(logic),
                                                      figure_of_merit(jitter, analog + logic)))
    lines += ["", "The figure of merit is 10 log10 of the jitter squared (in s^2) times the power "
              "(in mW). The logic's power is that of the routed flow at its typical Liberty at "
              "every corner."]
    return lines


def summary(values_path, report_path, limits_path, project_path, run, cost=None, merit=False):
    """One table of the specification's rows for the README, the figure of merit at each corner
    when merit is set, and the run's total cost when given."""
    limits, project = read_toml(limits_path), read_toml(project_path)
    specification = rows_of(limits, limits_path)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise MeasurementError("%s: no [[corner]]" % limits_path)
    names = {row["name"] for row in specification + rows_of(project, project_path)}
    values = read_values(values_path, names, set(corners))
    verdicts, _, figures = read_verdicts(report_path)
    estimates = {row["figure"] for row in specification if "estimate" in row["about"]}
    specification = specification + goal_rows(limits, specification, corners, values, figures,
                                              estimates)
    lines = [BEGIN,
             "<!-- Generated by howl/datasheet.py (make datasheet); rerun it rather than editing. -->",
             "", "Figures of the %s (doc/datasheet.md has every row)." % run, "",
             "| Row | Limit | %s | Basis | Status |" % " | ".join(corners),
             "|---|---|%s---|---|" % ("---|" * len(corners))]
    for row in specification:
        held = row.get("corners") or corners
        found = {corner: values[(row["name"], corner)] for corner in corners
                 if (row["name"], corner) in values}
        cells = [number(found[corner][0]) if corner in found
                 else (NOT_RUN if corner in held else NOT_HELD) for corner in corners]
        unit = row.get("unit", "")
        limit = limit_text(dict(row, corners=None)) + (" " + unit if unit else "")
        if row.get("corners"):
            limit += " at %s" % ", ".join(row["corners"])
        lines.append("| `%s` | %s | %s | %s | %s |" % (
            row["name"], limit, " | ".join(cells),
            basis(row, [entry[2] for entry in found.values()], estimates),
            status(row, verdicts, bool(found))))
    if merit:
        lines += [""] + merit_lines(values, corners)
    if cost is not None:
        lines += ["", cost_total(cost)]
    lines += ["", END]
    return "\n".join(lines) + "\n"


COST_FIGURE = re.compile(r"^(run_minutes|cpu_minutes) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def run_cost(spec_folder):
    """{(bench, corner): (run minutes, CPU minutes)} from the command logs of a sign-off run.

    Every bench's log must print both figures: a bench that stopped before them has no cost to
    give, and the total would read low.
    """
    folder = Path(spec_folder)
    logs = sorted(folder.glob("*/*/command.log"))
    if not logs:
        raise MeasurementError("%s: no bench logs" % folder)
    cost = {}
    for log in logs:
        found = dict(COST_FIGURE.findall(log.read_text(errors="replace")))
        if set(found) != {"run_minutes", "cpu_minutes"}:
            raise MeasurementError("%s: no %s" % (log, " or ".join(
                sorted({"run_minutes", "cpu_minutes"} - set(found)))))
        try:
            cost[(log.parent.parent.name, log.parent.name)] = (float(found["run_minutes"]),
                                                               float(found["cpu_minutes"]))
        except ValueError as error:
            raise MeasurementError("%s: %s" % (log, error))
    return cost


def cost_lines(cost):
    benches = sorted({bench for bench, _ in cost})
    corners = sorted({corner for _, corner in cost}, key=lambda c: (c not in ("tt", "ss", "ff"),
                                                                  ["tt", "ss", "ff"].index(c)
                                                                  if c in ("tt", "ss", "ff") else 0, c))
    lines = ["| Bench | %s |" % " | ".join("%s run, CPU (min)" % corner for corner in corners),
             "|---|%s" % ("---|" * len(corners))]
    for bench in benches:
        cells = ["%.1f, %.1f" % cost[(bench, corner)] if (bench, corner) in cost else ""
                 for corner in corners]
        lines.append("| %s | %s |" % (bench, " | ".join(cells)))
    total = sum(entry[1] for entry in cost.values())
    lines += ["", "The benches took %.0f CPU-minutes in all." % total]
    return lines


def cost_total(cost):
    """One line of the run's cost for the README; the datasheet holds each bench's."""
    return ("The benches took %.0f CPU-minutes in all (doc/datasheet.md, section Run cost, gives "
            "each bench at each corner)." % sum(entry[1] for entry in cost.values()))


def splice(document, tables):
    """The document with the text between its markers replaced by the tables."""
    start, stop = document.find(BEGIN), document.find(END)
    if start < 0 or stop < start or document.count(BEGIN) != 1 or document.count(END) != 1:
        raise MeasurementError("the document needs exactly one pair of table markers")
    rest = document[stop + len(END):]
    return document[:start] + tables + (rest[1:] if rest.startswith("\n") else rest)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="values.csv of the run")
    parser.add_argument("--report", required=True, help="report.json of the run")
    parser.add_argument("--limits", default="signoff/howlringclock.limits.toml")
    parser.add_argument("--project", default="signoff/howlringclock.toml")
    parser.add_argument("--run", required=True, help="what made the run, as the text names it")
    parser.add_argument("--document", help="write the tables between the markers of this file")
    parser.add_argument("--summary", action="store_true",
                        help="one table of the specification's rows, for the README")
    parser.add_argument("--cost", help="spec folder of the run, whose bench logs give its cost")
    parser.add_argument("--merit", action="store_true",
                        help="with --summary, the figure of merit at each corner")
    options = parser.parse_args(argv)
    try:
        cost = run_cost(options.cost) if options.cost else None
        if options.summary:
            tables = summary(options.values, options.report, options.limits, options.project,
                             options.run, cost, options.merit)
        else:
            tables = generate(options.values, options.report, options.limits, options.project,
                              options.run)
            if cost is not None:
                tables = tables.replace("\n" + END, "\n### Run cost\n\n" + "\n".join(cost_lines(cost))
                                        + "\n\n" + END)
        if options.document:
            path = Path(options.document)
            if not path.is_file():
                raise MeasurementError("missing %s" % path)
            path.write_text(splice(path.read_text(), tables))
        else:
            sys.stdout.write(tables)
    except MeasurementError as error:
        sys.exit("datasheet: %s" % error)


if __name__ == "__main__":
    main()
