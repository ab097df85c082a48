import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from howl.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "howlringclock.toml"
TOP = ROOT / "spice" / "pll.sp"
DOC = ROOT / "doc" / "wireload.md"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT_LEF = FLOW_HOME / "platforms/asap7/lef/asap7sc7p5t_28_L_1x_220121a.lef"
KIT_CDL = PDK_ROOT / "asap7/netlist/asap7sc7p5t_28_L.cdl"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADER = ["row", "where", "value", "unit", "netlist"]


# ROWS

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False
    corners: tuple = ()
    about: str = ""
    project: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1].lower()

    def margin(self, value):
        """Distance inside the limit, negative outside; None for a row with no limit."""
        sides = [value - self.min] if self.min is not None else []
        sides += [self.max - value] if self.max is not None else []
        return min(sides) if sides else None

    def span(self, baseline):
        """max - min for a two-sided row; for a one-sided row, the limit's distance from the
        figure at wireload 1 at the same corner (None without that figure)."""
        if self.min is not None and self.max is not None:
            return self.max - self.min
        limit = self.min if self.min is not None else self.max
        if limit is None or baseline is None:
            return None
        return abs(limit - baseline)

    def worst(self, values):
        """The value nearest or furthest outside the limit; the first value for a row with no limit."""
        if not values:
            return None
        if self.min is None and self.max is None:
            return values[0]
        return min(values, key=self.margin)

    def limit_text(self):
        parts = ["≥ %g" % self.min] if self.min is not None else []
        parts += ["≤ %g" % self.max] if self.max is not None else []
        text = " and ".join(parts) or "no limit"
        return "%s %s" % (text, self.unit) if self.unit and parts else text


@dataclass(frozen=True)
class Corner:
    name: str
    wireload: float


def _load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError("cannot read %s: %s" % (path, error))


def read_config(config=CONFIG):
    """Rows, corners and bench names of a configuration and the files it includes; rows of the
    configuration itself are the project's own."""
    config = Path(config)
    top = _load_toml(config)
    root = config.resolve().parent.parent
    included = top.get("include", [])
    included = [included] if isinstance(included, str) else included
    sources = [(_load_toml(root / name), False) for name in included] + [(top, True)]
    rows, corners, benches = [], [], set()
    for data, project in sources:
        benches.update(entry["name"] for entry in data.get("bench", []))
        for entry in data.get("corner", []):
            wireload = float(entry.get("params", {}).get("wireload", 1.0))
            corners.append(Corner(entry["name"], wireload))
        for entry in data.get("spec", []):
            if "figure" not in entry or "." not in entry["figure"]:
                raise MeasurementError("row %s has no BENCH.NAME figure" % entry.get("name"))
            rows.append(Row(name=entry["name"], figure=entry["figure"],
                            min=entry.get("min"), max=entry.get("max"),
                            unit=entry.get("unit", ""), stretch=bool(entry.get("stretch", False)),
                            corners=tuple(entry.get("corners", ())), about=entry.get("about", ""),
                            project=project))
    if not rows or not corners:
        raise MeasurementError("%s gives no rows or no corners" % config)
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise MeasurementError("%s repeats a row name" % config)
    return rows, corners, benches


def row_corners(row, corners):
    return list(row.corners) or [corner.name for corner in corners]


# FIGURES OF A RUN

@dataclass
class Run:
    folder: Path
    load: float
    source: str                                       # values.csv, or bench logs for a partial run
    values: dict = field(default_factory=dict)        # (row, corner) -> [figures]
    points: set = field(default_factory=set)
    reasons: dict = field(default_factory=dict)       # (row, corner) -> why it has no figure
    commit: str = ""


def _point(where, corners, path):
    """Corner and wire load of a point written as signoff names it (tt, or tt wireload=2.0)."""
    words = where.split()
    known = {corner.name: corner for corner in corners}
    if not words or words[0] not in known:
        raise MeasurementError("%s: unknown corner in %r" % (path, where))
    load = known[words[0]].wireload
    for word in words[1:]:
        name, _, value = word.partition("=")
        if not value:
            raise MeasurementError("%s: unreadable condition %r" % (path, word))
        if name.lower() == "wireload":
            try:
                load = float(value)
            except ValueError:
                raise MeasurementError("%s: unreadable wire load %r" % (path, word))
    return words[0], load


def read_values(path, rows, corners, load):
    """Figures of a values.csv by row and corner. Any unreadable line, unknown row or point at
    another wire load voids the file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing %s" % path)
    by_name = {row.name: row for row in rows}
    values, points = {}, set()
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise MeasurementError("%s: header is not %s" % (path, ",".join(HEADER)))
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise MeasurementError("%s:%d: %d fields, not %d" % (path, number, len(line), len(HEADER)))
        name, where, text, unit, _ = line
        if name not in by_name:
            raise MeasurementError("%s:%d: no row %r in the configuration" % (path, number, name))
        if unit != by_name[name].unit:
            raise MeasurementError("%s:%d: unit %r, the row has %r" % (path, number, unit,
                                                                       by_name[name].unit))
        if not re.fullmatch(NUMBER, text.strip()) or not math.isfinite(float(text)):
            raise MeasurementError("%s:%d: %r is not a finite number" % (path, number, text))
        corner, at = _point(where, corners, path)
        if not math.isclose(at, load):
            raise MeasurementError("%s:%d: %s is at wire load %g, not %g" % (path, number, where,
                                                                            at, load))
        values.setdefault((name, corner), []).append(float(text))
        points.add(where)
    return values, points


def _spec_reasons(report):
    """Why signoff had no figure for a row, from a sign-off run's report.json."""
    if not report.is_file():
        return {}
    try:
        items = json.loads(report.read_text())["checks"]["spec"]["items"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError("%s: unreadable (%s)" % (report, error))
    return {item["name"]: item.get("text", "") for item in items if item.get("status") != "pass"}


FINISHED = re.compile(r"^run_minutes\s*=\s*%s$" % NUMBER)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(%s)\s*$" % NUMBER)


def bench_runs(folder, corners, load):
    """State of each bench run of a run folder at this wire load, and the figures of those that
    finished, by (bench, corner).

    A bench run counts as finished when its log ends with run_minutes and holds no traceback,
    because every bench prints run_minutes last, also on its way out of a failure.
    """
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise MeasurementError("missing %s" % spec)
    states, printed = {}, {}
    for header in sorted(spec.glob("*/*/header.spice")):
        first = header.read_text(errors="replace").split("\n", 1)[0].lstrip("*").strip()
        corner, at = _point(first, corners, header)
        if not math.isclose(at, load):
            continue
        key = (header.parent.parent.name, corner)
        log = header.parent / "command.log"
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines()
                 if line.strip()] if log.is_file() else []
        if any(line.startswith("Traceback") for line in lines):
            states[key] = "failed with a traceback in its log"
        elif not lines or not FINISHED.match(lines[-1]):
            last = max(path.stat().st_mtime for path in header.parent.rglob("*") if path.is_file())
            states[key] = ("had not finished, as its log ends before run_minutes and nothing in its "
                           "folder changed after %s" % time.strftime("%H:%M UTC", time.gmtime(last)))
        else:
            states[key] = "finished"
            for line in lines:
                match = FIGURE.match(line)
                if match:
                    printed.setdefault(key + (match[1].lower(),), []).append(float(match[2]))
    return states, printed


def _why(row, corner, states, printed, benches):
    if row.bench not in benches:
        return "the configuration has no bench %s" % row.bench
    state = states.get((row.bench, corner))
    if state is None:
        return "bench %s had not started" % row.bench
    if state != "finished":
        return "bench %s %s" % (row.bench, state)
    if not printed.get((row.bench, corner, row.quantity)):
        return "bench %s printed no %s" % (row.bench, row.quantity)
    return ""


def read_logs(folder, rows, corners, load, benches):
    """Figures of a run that has not finished, from the logs of those bench runs that have.
    signoff has not judged these figures, so the report calls them provisional."""
    states, printed = bench_runs(folder, corners, load)
    values, reasons = {}, {}
    for row in rows:
        for corner in row_corners(row, corners):
            reason = _why(row, corner, states, printed, benches)
            if reason:
                reasons[(row.name, corner)] = reason
            else:
                values[(row.name, corner)] = printed[(row.bench, corner, row.quantity)]
    return values, reasons


def commit_of(folder):
    """Short commit of the git work tree that holds a run folder, marked when files were changed."""
    try:
        result = subprocess.run(["git", "-C", str(folder), "describe", "--always", "--dirty",
                                 "--abbrev=7"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return result.stdout.strip()


def _short(text):
    """signoff's reason for a missing figure, without its list of what was printed instead."""
    return re.sub(r"\s*\(only: [^)]*\)", "", text).strip()


def open_run(folder, rows, corners, load, benches, partial=False, commit=""):
    folder = Path(folder)
    table = folder / "spec" / "values.csv"
    if table.is_file():
        values, points = read_values(table, rows, corners, load)
        run = Run(folder, load, "values.csv", values, points)
        spec = _spec_reasons(folder / "report.json")
        states, printed = bench_runs(folder, corners, load)
        for row in rows:
            for corner in row_corners(row, corners):
                if (row.name, corner) not in values:
                    reason = _why(row, corner, states, printed, benches)
                    if row.name in spec:
                        reason = "signoff reported \"%s\"" % _short(spec[row.name])
                    run.reasons[(row.name, corner)] = reason
    elif partial:
        values, reasons = read_logs(folder, rows, corners, load, benches)
        run = Run(folder, load, "bench logs", values, reasons=reasons)
    else:
        raise MeasurementError("missing %s (a run that has not finished needs --partial)" % table)
    run.commit = commit or commit_of(folder)
    return run


def circuit_hashes(source):
    """sha256 of each spice/*.sp below a project root, as report.json lists them."""
    return {"spice/%s" % path.name: hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(Path(source).glob("spice/*.sp"))}


# MARGINS

@dataclass
class Line:
    row: Row
    corner: str
    figure: tuple      # (at wireload 1, at wireload 2), None where missing
    margin: tuple
    span: float


def compare(rows, corners, baseline, doubled):
    lines = []
    for row in rows:
        for corner in row_corners(row, corners):
            figure = tuple(row.worst(run.values.get((row.name, corner), []))
                           for run in (baseline, doubled))
            margin = tuple(None if value is None else row.margin(value) for value in figure)
            lines.append(Line(row, corner, figure, margin, row.span(figure[0])))
    return lines


def close_to_limit(line):
    """Margin at wireload 2 below a fifth of the span, a miss included."""
    margin = line.margin[1]
    return margin is not None and line.span is not None and margin < line.span / 5


def failing(line):
    return line.margin[1] is not None and line.margin[1] < 0


# AREA

@dataclass(frozen=True)
class Footprint:
    gate_pitch_nm: int = 54          # site width of the kit's LEF
    row_height_nm: int = 270         # site height of the kit's LEF
    gate_nm: int = 20                # drawn gate length of the kit's cells
    fins_per_finger: int = 3         # kit inverters INVx1 and INVx2
    edge_columns: int = 2            # kit inverters INVx1 and INVx2
    cap_ff_per_um2: float = 8.46     # metal finger capacitor on M2 to M5, see MOM_LAYERS
    res_um2_per_kohm: float = 0.04   # assumed resistor layer, see RESISTOR

    def columns(self, length_nm):
        """Gate pitches that one finger of this gate length takes, kept on the gate grid."""
        return -(-(length_nm + self.gate_pitch_nm - self.gate_nm) // self.gate_pitch_nm)

    def device_um2(self, fins, length_nm):
        """One device in half a cell row: whole 3-fin fingers plus the cell edge columns."""
        fingers = -(-fins // self.fins_per_finger)
        width = (fingers * self.columns(length_nm) + self.edge_columns) * self.gate_pitch_nm
        return width * self.row_height_nm / 2 * 1e-6


# Routed-wire capacitance of the kit's OpenROAD platform (setRC.tcl, fF/um) and the layer's
# pitch (technology LEF, um). M1 is left out since the platform gives it only a placeholder.
MOM_LAYERS = {"M2": (0.184542, 0.036), "M3": (0.153955, 0.036),
              "M4": (0.189434, 0.048), "M5": (0.171593, 0.048)}
RESISTOR = (500.0, 0.1, 0.2)        # ohm a square, drawn width um, pitch um: an assumption


def mom_density(layers=MOM_LAYERS):
    """fF/um2 of interdigitated minimum-pitch fingers, taking all of a wire's capacitance as
    coupling to its two neighbours, so each layer gives C / (2 pitch)."""
    return sum(cap / (2 * pitch) for cap, pitch in layers.values())


def resistor_area(ohm_per_square=RESISTOR[0], width=RESISTOR[1], pitch=RESISTOR[2]):
    """um2 a kohm of a meander: a square is width long and takes pitch of the next line."""
    return 1000.0 / ohm_per_square * width * pitch


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def si_value(text):
    match = re.fullmatch(r"(%s)(meg|[tgkmunpf])?[a-z]*" % NUMBER, text.strip().lower())
    if not match:
        raise MeasurementError("unreadable value %r" % text)
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def passive_value(text):
    """Value of an ideal R or C, written {value*rscale} or {value*cscale}; None for a wire load."""
    inner = text.strip()
    if inner.startswith("{") and inner.endswith("}"):
        inner = inner[1:-1]
    words = [word.strip() for word in inner.split("*")]
    if "wireload" in words:
        return None
    words = [word for word in words if word not in ("rscale", "cscale")]
    if len(words) != 1:
        raise MeasurementError("cannot size passive %r" % text)
    return si_value(words[0])


@dataclass
class Subckt:
    name: str
    fins: int = 0
    devices: int = 0
    device_um2: float = 0.0
    farads: float = 0.0
    capacitors: list = field(default_factory=list)    # (name, farads)
    ohms: float = 0.0
    resistors: list = field(default_factory=list)     # (name, ohms)
    wires: int = 0
    instances: list = field(default_factory=list)     # names of instantiated subcircuits


def _joined(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(path, footprint):
    """Every subcircuit of a hand-written netlist, its devices sized on the kit's grid."""
    found, current = {}, None
    for line in _joined(Path(path).read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = found.setdefault(words[1], Subckt(words[1]))
        elif head == ".ends":
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise MeasurementError("%s: %r lies outside a subcircuit" % (path, line))
        elif head[0] in "nm":
            parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if "nfin" not in parameters or "l" not in parameters:
                raise MeasurementError("%s: device %s needs nfin and l" % (path, words[0]))
            fins = int(si_value(parameters["nfin"]))
            copies = int(si_value(parameters.get("nf", "1"))) * int(si_value(parameters.get("m", "1")))
            length = round(si_value(parameters["l"]) * 1e9)
            current.fins += fins * copies
            current.devices += copies
            current.device_um2 += copies * footprint.device_um2(fins, length)
        elif head[0] in "cr":
            if len(words) != 4:
                raise MeasurementError("%s: cannot read %r" % (path, line))
            value = passive_value(words[3])
            if value is None:
                current.wires += 1
            elif head[0] == "c":
                current.farads += value
                current.capacitors.append((words[0], value))
            else:
                current.ohms += value
                current.resistors.append((words[0], value))
        elif head[0] == "x":
            names = [word for word in words[1:] if "=" not in word]
            current.instances.append(names[-1])
        else:
            raise MeasurementError("%s: no area rule for %r" % (path, line))
    return found


def kit_cell_sizes(lef=KIT_LEF):
    """Width and height in um of every macro of a LEF."""
    lef = Path(lef)
    if not lef.is_file():
        raise MeasurementError("missing %s" % lef)
    sizes, macro = {}, None
    for line in lef.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro and len(words) >= 4:
            sizes[macro] = (float(words[1]), float(words[3]))
            macro = None
    if not sizes:
        raise MeasurementError("%s holds no macro size" % lef)
    return sizes


def footprint_from_kit(lef=KIT_LEF, cdl=KIT_CDL):
    """Gate pitch, row height, fins a finger and edge columns from the kit's own inverters.

    INVx1 and INVx2 of the library differ by fins and width alone, so their difference gives the
    fins that one gate pitch holds, and INVx1 less its fingers gives the columns of the cell edge.
    """
    lef, cdl = Path(lef), Path(cdl)
    sizes = kit_cell_sizes(lef)
    if not cdl.is_file():
        raise MeasurementError("missing %s" % cdl)
    text = lef.read_text(errors="replace")
    site = re.search(r"^SITE\s+\S+.*?SIZE\s+(%s)\s+BY\s+(%s)" % (NUMBER, NUMBER), text,
                     re.MULTILINE | re.DOTALL)
    if not site:
        raise MeasurementError("%s has no SITE size" % lef)
    pitch, height = round(float(site[1]) * 1000), round(float(site[2]) * 1000)
    cdl_text = cdl.read_text(errors="replace")
    cells = []
    for name in ("INVx1_ASAP7_75t_L", "INVx2_ASAP7_75t_L"):
        match = re.search(r"^\.SUBCKT\s+%s\s.*?nfin=(\d+).*?^\.ENDS" % name, cdl_text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match or name not in sizes:
            raise MeasurementError("kit cell %s missing from %s or %s" % (name, lef, cdl))
        cells.append((round(sizes[name][0] * 1000) // pitch, int(match[1])))
    (columns1, fins1), (columns2, fins2) = cells
    if columns2 <= columns1 or (fins2 - fins1) % (columns2 - columns1):
        raise MeasurementError("kit inverters give no whole fins a gate pitch")
    per_finger = (fins2 - fins1) // (columns2 - columns1)
    return Footprint(gate_pitch_nm=pitch, row_height_nm=height, fins_per_finger=per_finger,
                     edge_columns=columns1 - -(-fins1 // per_finger),
                     cap_ff_per_um2=round(mom_density(), 2), res_um2_per_kohm=resistor_area())


@dataclass
class Block:
    name: str
    count: int
    subckt: Subckt
    kit_um2: float
    kit_cells: dict

    def passive_um2(self, footprint):
        capacitor = self.subckt.farads * 1e15 / footprint.cap_ff_per_um2
        resistor = self.subckt.ohms / 1e3 * footprint.res_um2_per_kohm
        return capacitor, resistor

    def area(self, footprint):
        return self.subckt.device_um2 + sum(self.passive_um2(footprint)) + self.kit_um2


def blocks(cells, top, footprint, kit_sizes):
    """Each block of the configuration with its count in the top level, and the top level's own
    passives. Kit cells at the top level are the next stage's load and are returned apart."""
    subckts = {}
    for path in cells.values():
        subckts.update(read_subckts(path, footprint))
    tops = read_subckts(top, footprint)
    if len(tops) != 1:
        raise MeasurementError("%s must hold the top level alone" % top)
    (top_name, top_sub), = tops.items()
    subckts[top_name] = top_sub

    def kit_of(sub):
        found = {}
        for name in sub.instances:
            if name in kit_sizes:
                found[name] = found.get(name, 0) + 1
            elif name not in subckts:
                raise MeasurementError("%s instantiates %s, which is neither a block nor a kit "
                                       "cell" % (sub.name, name))
        return found

    result = []
    for name in cells:
        if name not in subckts:
            raise MeasurementError("%s defines no subcircuit %s" % (cells[name], name))
        sub = subckts[name]
        kit = kit_of(sub)
        nested = [inner for inner in sub.instances if inner not in kit_sizes]
        if nested:
            raise MeasurementError("%s holds the blocks %s; list leaf blocks only" % (name, nested))
        area = sum(count * kit_sizes[cell][0] * kit_sizes[cell][1] for cell, count in kit.items())
        result.append(Block(name, subckts[top_name].instances.count(name), sub, area, kit))
    stray = [name for name in top_sub.instances if name not in cells and name not in kit_sizes]
    if stray:
        raise MeasurementError("%s instantiates %s, which is not a configured block" % (top, stray))
    return result, Block(top_name, 1, top_sub, 0.0, {}), kit_of(top_sub)


def configured_cells(config=CONFIG):
    data = _load_toml(config)
    root = Path(config).resolve().parent.parent
    return {entry["name"]: root / entry["schematic"] for entry in data.get("cell", [])}


# REPORT

def _number(value, digits=4):
    return "" if value is None else "%.*g" % (digits, value)


def _row_label(row):
    return row.name + " (stretch)" * row.stretch


def _missing_text(run, key):
    return run.reasons.get(key) or "%s holds no line for it" % run.source


def _area_section(footprint, block_list, own, loads, kit_sizes):
    lines = ["## Area", "",
             "Nothing analog is drawn on ASAP7, so each block's area is estimated from its "
             "netlist. The estimate counts devices, ideal capacitors and resistors and kit cells "
             "only. It holds no routing, wells, guard rings, dummies or spacing between blocks, "
             "and it does not gate.", "",
             "| Block | Count | Devices | Fins | Devices (µm²) | C (pF) | C (µm²) | R (kΩ) | "
             "R (µm²) | Kit cells (µm²) | Each (µm²) | All (µm²) |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    total = 0.0
    for block in block_list + [own]:
        capacitor, resistor = block.passive_um2(footprint)
        each = block.area(footprint)
        total += each * block.count
        name = block.name + (" (top level)" if block is own else "")
        lines.append("| %s | %d | %d | %d | %.1f | %.3f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f |"
                     % (name, block.count, block.subckt.devices, block.subckt.fins,
                        block.subckt.device_um2, block.subckt.farads * 1e12, capacitor,
                        block.subckt.ohms / 1e3, resistor, block.kit_um2, each,
                        each * block.count))
    lines += ["", "The total is **%.0f µm²** (estimate)." % total, ""]
    unused = [block.name for block in block_list if block.count == 0]
    if unused:
        lines += ["These blocks are not instantiated in the top level and add nothing to the "
                  "total: %s." % ", ".join(unused), ""]
    if loads:
        load_area = sum(count * kit_sizes[cell][0] * kit_sizes[cell][1]
                        for cell, count in loads.items())
        lines += ["The kit cells at the top level (%s) are the serializer's input flip-flops, "
                  "which load the quadrature buffers. Their %.1f µm² is left out of the total."
                  % (", ".join("%d %s" % (count, cell) for cell, count in loads.items()),
                     load_area), ""]
    for kind, scale, attribute in (("capacitors", 1e15 / footprint.cap_ff_per_um2, "capacitors"),
                                   ("resistors", footprint.res_um2_per_kohm / 1e3, "resistors")):
        every = [(name, value * scale * block.count, block.name)
                 for block in block_list + [own] for name, value in getattr(block.subckt, attribute)]
        largest = sorted(every, key=lambda item: -item[1])[:4]
        if largest:
            lines += ["The largest %s, with every instance of their block counted, are %s."
                      % (kind, ", ".join("%s of %s (%.0f µm²)" % (name, block, area)
                                         for name, area, block in largest)), ""]
    gate = footprint.gate_pitch_nm
    lines += ["### Basis", "",
              "- Gate pitch %d nm and cell row %d nm: the SITE of the kit's standard-cell LEF "
              "(asap7sc7p5t_28_L, in the OpenROAD platform)." % (gate, footprint.row_height_nm),
              "- %d fins a finger and %d edge columns a device: INVx1 and INVx2 of the same "
              "library, whose LEF widths and CDL fin counts under $PDK_ROOT/asap7/netlist give "
              "one gate pitch for each %d fins and two more for the cell edge."
              % (footprint.fins_per_finger, footprint.edge_columns, footprint.fins_per_finger),
              "- A device takes half a cell row by (fingers × columns + %d) gate pitches, with its "
              "fins rounded up to whole fingers. A gate longer than %d nm takes whole gate "
              "pitches, as many as its length plus %d nm of contact needs, so an l = 40n gate "
              "takes two." % (footprint.edge_columns, footprint.gate_nm, gate - footprint.gate_nm),
              "- Capacitors: %.2f fF/µm², a metal finger (MOM) capacitor on M2 to M5 at minimum "
              "pitch. The kit has no capacitor device, so each layer is given half its routed-wire "
              "capacitance of the OpenROAD platform (setRC.tcl) over its pitch in the technology "
              "LEF, an estimate." % footprint.cap_ff_per_um2,
              "- Resistors: %.3f µm²/kΩ, from an assumed film of %g Ω/sq drawn %g µm wide at "
              "%g µm pitch. The kit has no resistor device and no sheet figure, so this is an "
              "assumption." % ((footprint.res_um2_per_kohm,) + RESISTOR),
              "- Kit flip-flops: the SIZE of their macro in the kit's LEF.",
              "- Wire loads (0.15 fF on each local net) are wiring and take no area.",
              "- Counts are the instances in the top level (spice/pll.sp).", ""]
    return lines


def report(rows, corners, baseline, doubled, area_lines=(), same_circuits=None):
    lines_by_row = compare(rows, corners, baseline, doubled)
    text = ["<!-- Generated by howl/wireload.py (make wireload-doc) from the run folders named "
            "below. Do not edit. -->", "",
            "# Doubled wire load", "",
            "Every local net carries an estimated wire load of 0.15 fF × wireload × cscale. "
            "On ASAP7 no analog block is drawn, so in place of a layout step every bench of the "
            "sign-off configuration is run again with wireload = 2 and each row's margin is set "
            "beside its margin at wireload = 1. Every figure is from the schematic.", ""]
    text += ["| Column | Run folder | Commit | Read from |", "|---|---|---|---|"]
    for label, run in (("wireload 1", baseline), ("wireload 2", doubled)):
        text.append("| %s | %s | %s | %s |" % (label, run.folder, run.commit, run.source))
    text.append("")
    if same_circuits is not None:
        text += [("The blocks' netlists in spice/ are the same in both runs, by the sha256 that "
                  "the sign-off report lists and those of the doubled run's source tree."
                  if not same_circuits else
                  "The blocks' netlists of the two runs differ: %s." % ", ".join(same_circuits)), ""]
    if doubled.source != "values.csv":
        text += ["The doubled run had not finished when this was written. Its figures were read "
                 "from the logs of the bench runs that had finished and are provisional, because "
                 "signoff has not judged them yet. The rest are listed as missing.", ""]
    text += ["The margin is the figure less the limit for a minimum and the limit less the figure "
             "for a maximum, the smaller of the two for a two-sided row, so a negative margin "
             "misses. Where a bench prints a figure more than once, the value with the least "
             "margin is shown. The span of a two-sided row is max − min. For a one-sided row "
             "it is the distance from the limit to the figure at wireload 1 at the same corner, "
             "so a row is flagged when doubling the wire load takes more than four fifths of "
             "the margin it had. A row held at fewer corners is shown at its own corners only. "
             "Stretch rows gate nothing.", ""]

    # FLAGGED ROWS
    failed = [line for line in lines_by_row if failing(line)]
    close = [line for line in lines_by_row if close_to_limit(line)]
    missing = [line for line in lines_by_row if None in line.figure]
    both = len(lines_by_row) - len(missing)
    text += ["Of the %d pairs of row and corner, %d have a figure at both loads, %d fail at "
                 "wireload 2 and %d lie within a fifth of their span or beyond it." % (len(lines_by_row), both,
                                                                          len(failed), len(close)),
                 ""]
    text += ["## Rows that fail at wireload 2", ""]
    text += (["- %s at %s: %s %s against %s (%s at wireload 1)."
              % (_row_label(line.row), line.corner, _number(line.figure[1]), line.row.unit,
                 line.row.limit_text(), _number(line.figure[0]) or "no figure")
              for line in failed] or ["None of the rows with a figure fails."]) + [""]
    text += ["## Rows within a fifth of their span", ""]
    text += (["- %s at %s: margin %s %s at wireload 2 against a span of %s (figure %s, "
              "%s at wireload 1)%s."
              % (_row_label(line.row), line.corner, _number(line.margin[1]), line.row.unit,
                 _number(line.span), _number(line.figure[1]), _number(line.figure[0]),
                 ", a miss" * failing(line))
              for line in close] or ["None."]) + [""]
    text += ["## Rows with no figure", ""]
    grouped = {}
    for line in missing:
        key = (line.row.name, line.corner)
        gaps = "; ".join("no figure at %s, because %s" % (label, _missing_text(run, key))
                         for label, run, value in (("wireload 1", baseline, line.figure[0]),
                                                   ("wireload 2", doubled, line.figure[1]))
                         if value is None)
        grouped.setdefault((_row_label(line.row), gaps), []).append(line.corner)
    merged = {}
    for (label, gaps), where in grouped.items():
        merged.setdefault((tuple(where), gaps), []).append(label)
    for (where, gaps), labels in merged.items():
        text.append("- %s at %s: %s." % (", ".join(labels), ", ".join(where), gaps))
    if not missing:
        text.append("Every row has a figure at both loads.")
    text.append("")

    # EVERY ROW
    text += ["## Every row", "",
             "| Row | Kind | Limit | Corner | Figure at 1 | Margin at 1 | Figure at 2 | "
             "Margin at 2 | Change of margin |",
             "|---|---|---|---|---:|---:|---:|---:|---:|"]
    for line in lines_by_row:
        change = (line.margin[1] - line.margin[0]
                  if None not in line.margin else None)
        kind = "project" if line.row.project else "specification"
        text.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |"
                    % (line.row.name, kind + ", stretch" * line.row.stretch,
                       line.row.limit_text(), line.corner,
                       _number(line.figure[0]) or "none", _number(line.margin[0]),
                       _number(line.figure[1]) or "none", _number(line.margin[1]),
                       _number(change, 3)))
    text += ["", "Project rows are the project's own rows from the design review, beside the "
             "specification's.", ""]
    text += list(area_lines)
    return "\n".join(text).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Doubled-wire-load margins and area estimate")
    parser.add_argument("--baseline", required=True, help="run folder at wireload 1")
    parser.add_argument("--doubled", required=True, help="run folder at wireload 2")
    parser.add_argument("--baseline-commit", default="")
    parser.add_argument("--doubled-commit", default="")
    parser.add_argument("--partial", action="store_true",
                        help="read the doubled run's finished bench logs when it has no values.csv")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--out", default=str(DOC))
    options = parser.parse_args(argv)

    rows, corners, benches = read_config(options.config)
    baseline = open_run(options.baseline, rows, corners, 1.0, benches,
                        commit=options.baseline_commit)
    doubled = open_run(options.doubled, rows, corners, 2.0, benches, options.partial,
                       commit=options.doubled_commit)

    same = None
    report_json = Path(options.baseline) / "report.json"
    source = _source_root(Path(options.doubled))
    if report_json.is_file() and source is not None:
        inputs = json.loads(report_json.read_text()).get("inputs", {})
        ours = circuit_hashes(source)
        same = sorted(name for name in inputs
                      if name.startswith("spice/") and inputs[name] != ours.get(name))

    footprint = footprint_from_kit()
    kit_sizes = kit_cell_sizes()
    block_list, own, loads = blocks(configured_cells(options.config), TOP, footprint, kit_sizes)
    area = _area_section(footprint, block_list, own, loads, kit_sizes)

    text = report(rows, corners, baseline, doubled, area, same)
    Path(options.out).write_text(text)
    print("wrote %s" % options.out)


def _source_root(folder):
    """The project root above a run folder, where its circuits are."""
    for parent in [folder.resolve()] + list(folder.resolve().parents):
        if (parent / "spice").is_dir() and (parent / "signoff").is_dir():
            return parent
    return None


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit("wireload: %s" % error)
