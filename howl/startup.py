"""Power-up of the tail current with its bias, tail reference, band bank and DAC chain."""

import argparse
import os
from pathlib import Path

import numpy as np

from . import spice

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
CELLS = ("bias", "tailref", "bandbank", "dacref", "dac", "dacbuf")

# name: process, vdd, temperature, rscale and cscale, band near 5.0 GHz
POINTS = {
    "tt": ("TT", 0.70, 25, 1.0, 23),
    "ss": ("SS", 0.665, 0, 1.2, 27),
    "ff": ("FF", 0.735, 100, 0.8, 22),
}

RAMP = 10e-9
STOP = 20e-6
STEP = 20e-9
TAIL_SHARE = 0.6
BAND = 0.02
VECTORS = ["i(vtail)", "v(vdd)", "v(xtref.pg)", "v(xbank.pg)", "v(vi)"]


def deck(point):
    process, vdd, temp, scale, band = POINTS[point]
    bits = ["vdd" if band >> bit & 1 else "vss" for bit in range(5)]
    lines = ["* Power-up of the tail current, %s" % point,
             ".include %s" % (MODELS / ("7nm_%s.pm" % process))]
    lines += [".include %s" % (ROOT / "spice" / (cell + ".sp")) for cell in CELLS]
    lines += [
        ".param vdd=%g rscale=%g cscale=%g wireload=1" % (vdd, scale, scale),
        ".temp %g" % temp,
        ".options method=trap",
        spice.KLU.strip(),
        "",
        "* SUPPLY AND REFERENCE CURRENT",
        "Vss vss 0 0",
        "Vdd vdd 0 pwl(0 0 %g {vdd})" % RAMP,
        "Iref vdd ibias pwl(0 0 %g 20u)" % RAMP,
        "",
        "* BLOCKS",
        "xbias vdd vss ibias iband icp idac ivr tapl taph vref bias",
        "xtref vdd vss ibias iband itail tailref",
        "xbank vdd vss itail %s vdd tail bandbank" % " ".join(bits),
        "xdref vdd vss ibias tapl taph vrefl vrefh dacref",
        "xdac vdd vss vrefl vrefh vss vss vss vss vss vss vss vss vdd vdac dac",
        "xdbuf vdd vss idac vdac vi dacbuf",
        "",
        "* LOADS",
        "* Diodes take the currents of the charge pump and the gm pump's tail in place of those blocks.",
        "Ncp icp icp vss vss nmos_lvt l=40n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} "
        "psej={4*6.7e-08} pdej={4*6.7e-08}",
        "Nvr ivr ivr vss vss nmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} "
        "psej={8*6.7e-08} pdej={8*6.7e-08}",
        "* The tail is held near its running level, so no ring is needed.",
        "Etail hold vss vdd vss %g" % TAIL_SHARE,
        "Vtail tail hold 0",
        "",
        ".control",
        "tran %g %g 0 %g uic" % (STEP, STOP, STEP),
        "linearize %s" % " ".join(VECTORS),
        spice.wrdata("tail.txt", VECTORS).strip(),
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


def settled_at(time, current, band=BAND, last=2e-6):
    """First time after which the current stays within band of its final value, the final
    value, and the current's spread over the last `last` seconds relative to it."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.size < 3 or time.size != current.size or not np.all(np.diff(time) > 0):
        raise spice.SimulationError("the tail current's trace is short or out of order")
    final = current[-1]
    if not final != 0:
        raise spice.SimulationError("the tail current ends at zero")
    outside = np.nonzero(np.abs(current - final) > band * abs(final))[0]
    settled = time[outside[-1] + 1] if outside.size else time[0]
    tail_end = time >= time[-1] - last
    drift = (current[tail_end].max() - current[tail_end].min()) / abs(final)
    return settled, final, drift


def settling(folder):
    table = spice.read_table(Path(folder) / "tail.txt", ["time", "i(vtail)"])
    return settled_at(table["time"], table["i(vtail)"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "startup"))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("points", nargs="*", default=list(POINTS))
    args = parser.parse_args()

    jobs = [("startup_%s" % point, deck(point)) for point in args.points]
    spice.run_many(jobs, args.out, workers=args.workers)

    for point in args.points:
        settled, final, drift = settling(Path(args.out) / ("startup_%s" % point))
        print("%s: tail %.3f mA, within %.0f%% from %.2f us, %.2f%% over the last 2 us"
              % (point, abs(final) * 1e3, BAND * 100, settled * 1e6, drift * 100))


if __name__ == "__main__":
    main()
