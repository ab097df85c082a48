"""Writing, running and reading ngspice decks for the benches."""

import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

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
        return "\n".join([
            title,
            ".include %s" % self.header,
            ".include %s" % self.netlist,
            ".options method=trap",
            ""])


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
    deck.write_text(text)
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


def run_many(jobs, folder, workers=1):
    """Runs (name, text) pairs, at most `workers` ngspice processes at once."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run, text, name, folder) for name, text in jobs]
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


def figure(name, value, fmt="%.6g"):
    """Prints a figure the way signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError("figure %s has no finite value" % name)
    print(("%s = " + fmt) % (name, value), flush=True)
