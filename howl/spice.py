"""Writing, running and reading ngspice decks for the benches."""

import os
import re
import resource
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import junction

ROOT = Path(__file__).resolve().parent.parent

# Lines of an ngspice log that void a run. An aborted transient can still exit 0.
FATAL = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
    r"aborted|could not find|unknown (subckt|model|parameter)|"
    r"no such (vector|file)|op failed|operating point could not|"
    r"cannot recover|is not a valid|undefined parameter|cannot compute|formula\(\) error",
    re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    wireload: float
    header: Path
    netlist: Path
    folder: Path
    seed: str
    cells: Path = None    # kit cells that must win over the netlist's own

    @classmethod
    def from_env(cls):
        """The corner that signoff hands to a command bench."""
        env = os.environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not env.get(k)]
        if missing:
            raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
        corner = cls(
            name=env["SIGNOFF_CORNER"],
            process=env.get("SIGNOFF_PROCESS", env["SIGNOFF_CORNER"]),
            vdd=float(env["SIGNOFF_VDD"]),
            temp=float(env["SIGNOFF_TEMP"]),
            rscale=float(env.get("SIGNOFF_RSCALE") or 1.0),
            cscale=float(env.get("SIGNOFF_CSCALE") or 1.0),
            wireload=float(env.get("SIGNOFF_WIRELOAD") or 1.0),
            header=Path(env["SIGNOFF_HEADER"]),
            netlist=Path(env["SIGNOFF_NETLIST"]),
            folder=Path(env["SIGNOFF_DIR"]),
            seed=env.get("SIGNOFF_SEED", ""))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError("missing %s" % path)
        return corner

    def preamble(self, title):
        """Title line, models, corner parameters and the cells under test."""
        lines = [title, ".include %s" % self.header]
        if self.cells is not None:
            lines.append(".include %s" % self.cells)
        return "\n".join(lines + [".include %s" % self.junction_netlist(), ".options method=trap",
                                  ""])

    def junction_netlist(self):
        """A copy of signoff's netlist whose kit cells carry the junction geometry of their fins.

        The hand-written cells carry it already; the kit's extracted cells come without.
        """
        path = Path(self.folder) / "netlist_junctions.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        text = junction.stamp(Path(self.netlist).read_text(errors="replace"))
        if not path.is_file() or path.read_text(errors="replace") != text:
            scratch = path.with_name("%s.%d.tmp" % (path.name, os.getpid() ^ id(text)))
            scratch.write_text(text)
            scratch.replace(path)
        return path


def spiceinit(folder):
    """ngspice start-up file: the kit's BSIM-CMG and a single thread."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError("missing %s" % osdi)
    text = "set num_threads=1\nset ngbehavior=hsa\nosdi %s\n" % osdi
    (Path(folder) / ".spiceinit").write_text(text)


def check_log(log_text, name="run"):
    bad = [line.strip() for line in log_text.splitlines() if FATAL.search(line)]
    # ngspice reports benign "warning" lines too; only fatal forms void the run
    if bad:
        raise SimulationError("%s: %s" % (name, "; ".join(bad[:5])))


def run(text, name, folder):
    """Runs one deck in folder; returns the log text. Raises on any ngspice failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / (name + ".sp")
    log = folder / (name + ".log")
    deck.write_text(junction.stamp(text))
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                            stderr=subprocess.PIPE, text=True)
    log_text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        # the cause is usually in the log, not on stderr
        check_log(log_text + "\n" + result.stderr, name)
        raise SimulationError("%s: ngspice exit %d: %s" % (name, result.returncode,
                                                          result.stderr.strip()[-400:]))
    check_log(log_text + "\n" + result.stderr, name)
    return log_text


KLU = ".options klu\n"


def run_sparse_retry(text, name, folder, who):
    """run, again with ngspice's own sparse solver when KLU finds no operating point.

    KLU misses some operating points that the sparse solver finds (the DAC's faulted ladder at
    ff, the comparator's offset decks at ff), so only that failure is retried.
    """
    try:
        return run(text, name, folder)
    except SimulationError as error:
        if "operating point" not in str(error) or KLU not in text:
            raise
        print("%s: %s found no operating point with KLU; run again with the sparse solver"
              % (who, name), flush=True)
        return run(text.replace(KLU, ""), name, folder)

def run_many(jobs, folder, workers=1):
    """Runs (name, text) pairs, at most `workers` ngspice processes at once, each in its own
    folder under folder."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run, text, name, Path(folder) / name) for name, text in jobs]
        return [f.result() for f in futures]


def read_table(path, columns=None):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError("missing %s" % path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError("%s: no data" % path)
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]
                         if line.strip()])
    except ValueError as exc:
        raise SimulationError("%s: unreadable line (%s)" % (path, exc))
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError("%s: %d names against %s columns" % (path, len(names),
                                                                  data.shape))
    table = {n: data[:, i] for i, n in enumerate(names)}
    for column in columns or []:
        if column not in table:
            raise SimulationError("%s: no column %s" % (path, column))
    return table


def wrdata(filename, vectors):
    """The control lines that write vectors to filename with one time column."""
    return ("set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            "wrdata %s %s\n" % (filename, " ".join(vectors)))


def measures(log_text, names):
    """Values of .meas results in a log; a failed or absent one raises."""
    found = {}
    for name in names:
        match = re.search(r"^\s*%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), log_text,
                          re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SimulationError("measure %s failed or absent" % name)
        found[name] = float(match.group(1))
    return found


class Stopwatch:
    """Run time of a bench, printed as a figure."""

    def __init__(self):
        self.start = time.monotonic()

    def minutes(self):
        return (time.monotonic() - self.start) / 60.0

    def cpu_minutes(self):
        """User and system time of this process and its children since the process began.

        Children count only once they have been waited for, as every ngspice run is.
        """
        total = 0.0
        for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
            usage = resource.getrusage(who)
            total += usage.ru_utime + usage.ru_stime
        return total / 60.0

    def close(self, fmt="%.6g"):
        """Prints the CPU minutes, then the run minutes, which every bench prints last."""
        figure("cpu_minutes", self.cpu_minutes(), fmt)
        figure("run_minutes", self.minutes(), fmt)


def figure(name, value, fmt="%.6g"):
    """Prints a figure the way signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError("figure %s has no finite value" % name)
    print(("%s = " + fmt) % (name, value), flush=True)


# KIT CELLS FROM THE CDL

KIT_NETLISTS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist"
KIT_CDL = KIT_NETLISTS / "asap7sc7p5t_28_L.cdl"
KIT_EXTRACTED = KIT_NETLISTS / "asap7sc7p5t_28_L.sp"


def _subckt_lines(text, cell):
    """Lines of one subcircuit, continuation lines joined, or None when it is absent."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    start = None
    for i, line in enumerate(joined):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = i
        elif start is not None and words and words[0].lower() == ".ends":
            return joined[start:i + 1]
    return None


def cdl_cell(cell, cdl_text, extracted_text):
    """ngspice subcircuit of a kit cell from its CDL, with the extracted netlist's port order.

    Devices are renamed to start with N for the OSDI models and lose their drawn width, which
    BSIM-CMG takes from nfin. Every internal net gets 0.15 fF x wireload x cscale.
    """
    schematic = _subckt_lines(cdl_text, cell)
    extracted = _subckt_lines(extracted_text, cell)
    if schematic is None or extracted is None:
        raise SimulationError("kit cell %s is missing from the CDL or the extracted netlist" % cell)
    cdl_ports = schematic[0].split()[2:]
    ports = extracted[0].split()[2:]
    by_name = {port.upper(): port for port in cdl_ports}
    if sorted(by_name) != sorted(port.upper() for port in ports):
        raise SimulationError("%s: CDL ports %s against extracted %s" % (cell, cdl_ports, ports))
    rename = {by_name[port.upper()]: port for port in ports}
    lines = [".subckt %s %s" % (cell, " ".join(ports))]
    internal = []
    for line in schematic[1:-1]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if not words[0].upper().startswith("M") or len(words) < 6:
            raise SimulationError("%s: unexpected CDL line %r" % (cell, line))
        nets = [rename.get(net, net) for net in words[1:5]]
        model = words[5]
        if model not in ("nmos_lvt", "pmos_lvt"):
            raise SimulationError("%s: unexpected device model %s" % (cell, model))
        parameters = [word for word in words[6:] if not word.lower().startswith("w=")]
        if not any(word.lower().startswith("nfin=") for word in parameters):
            raise SimulationError("%s: device %s has no fin count" % (cell, words[0]))
        lines.append(junction.stamp("N%s %s %s %s" % (words[0], " ".join(nets), model,
                                                       " ".join(parameters))))
        internal += [net for net in nets if net not in ports and net not in internal]
    lines += ["Cw%s %s %s {0.15f*wireload*cscale}" % (net, net, rename[by_name["VSS"]])
              for net in internal]
    lines.append(".ends %s" % cell)
    return "\n".join(lines) + "\n"


def cdl_cells(cells, folder, cdl=KIT_CDL, extracted=KIT_EXTRACTED):
    """Writes the kit cells from the CDL into folder/kitcells.sp and returns its path.

    Included ahead of the netlist that signoff supplies, these definitions win, because
    ngspice keeps the first definition of a subcircuit.
    """
    for path in (Path(cdl), Path(extracted)):
        if not path.is_file():
            raise SimulationError("missing %s" % path)
    cdl_text = Path(cdl).read_text(errors="replace")
    extracted_text = Path(extracted).read_text(errors="replace")
    path = Path(folder) / "kitcells.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(cdl_cell(cell, cdl_text, extracted_text) for cell in cells))
    return path


# RUN STATISTICS

STATISTICS = {
    "points": r"Transient timepoints",
    "iterations": r"Transient iterations",
    "rejected": r"Rejected timepoints",
    "seconds": r"Transient analysis time",
    "total_seconds": r"Total analysis time \(seconds\)",
}


def statistics(log_text, name="run"):
    """Points, Newton iterations, rejected points and times from a log with `rusage all`.

    The last value of each is taken, since a run that stops and resumes prints them twice.
    """
    found = {}
    for key, label in STATISTICS.items():
        values = re.findall(r"^\s*%s\s*=\s*(\S+)\s*$" % label, log_text, re.MULTILINE)
        if not values:
            raise SimulationError("%s: no %s in the log" % (name, label))
        try:
            found[key] = float(values[-1])
        except ValueError:
            raise SimulationError("%s: unreadable %s (%s)" % (name, label, values[-1]))
    if not found["points"] > 0:
        raise SimulationError("%s: no transient point" % name)
    found["per_point"] = found["iterations"] / found["points"]
    found["op_seconds"] = found["total_seconds"] - found["seconds"]
    return found


def describe(name, log_text, simulated):
    """One line on a transient's cost, for the bench's log."""
    stats = statistics(log_text, name)
    return ("%s: %d points, %.2f iterations a point, %d rejected, operating point %.0f s, "
            "transient %.0f s, %.2f s a simulated ns"
            % (name, stats["points"], stats["per_point"], stats["rejected"], stats["op_seconds"],
               stats["seconds"], stats["seconds"] / (simulated * 1e9)))
