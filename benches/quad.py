import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches import vco as vco_bench
from howl import measure, pllbench, quad, spice, vco
from howl.measure import MeasurementError
from howl.spice import SimulationError

TARGET = 5.0e9
LOW_CODE, MID_CODE, HIGH_CODE = vco_bench.LOW_CODE, vco_bench.MID_CODE, vco_bench.HIGH_CODE
GUESSES = (16, 24)
SEARCH_STOP = vco_bench.STOP
FREQUENCY_TOLERANCE = 0.01     # the 5.0 GHz point, relative, in the reference run
SEEDS = range(1, 31)
WORKERS = 2

# The reference run starts from the presets of every oscillator deck, and every seed run starts
# from the reference run's last instant, so a seed needs only as long as its own mismatch
# takes to show at the pins.
REFERENCE_STOP = 10e-9
REFERENCE_WINDOW = 1e-9
REFERENCE_DEGREES = 0.15
REFERENCE_PERCENT = 0.1

# With mismatch, the p and n halves of the ring settle to their own phase through a slow and
# lightly damped swing, about 2 ns a cycle and 0.15 degree at tt, which the start excites.
# Each seed is therefore measured over 1.6 ns, most of one swing, and the two halves of that
# span are only checked for a gross change.
SEED_STOP = 1.8e-9
SEED_WINDOW = 0.8e-9
SEED_DEGREES = 0.5
SEED_PERCENT = 0.2

# From the reference run's last instant, KLU met a singular matrix on seeds 7, 9, 10 and 11 at
# tt from every start of run_started, and only the sparse solver's retry found their operating
# point. After source stepping (start 0) a seed therefore tries ngspice's whole sequence
# (start 2) from nodesets at the reference run's operating point on every node that it does not
# hold, then the other starts without them. The flops, the sampler and the divider take no
# nodeset, because their states follow the ring.
FREE = tuple("xf%d." % k for k in range(8)) + ("xsamp.", "xdiv.")

# CALIBRATION OF THE SELF-BIASED INPUTS
# Each qbuf input settles where its first inverter's output has the same mean as the input,
# through 100 kohm and 40 fF, about 4 ns at tt and 6 ns at ss. A threshold offset moves that
# level, so each seed starts its inputs where the offsets will take them. The shift per volt of
# offset is measured in the reference run, on the odd qbufs, which drive no quadrature pin.
CALIBRATION_OFFSET = 20e-3
CALIBRATION = {1: "n1n", 3: "n1p", 5: "n2n", 7: "n2p"}
MEASURED = (0, 2, 4, 6)        # ck0, ck90, ck180, ck270

KLU = ".options klu\n"
PHASES = pllbench.PHASES
GATES = ["xring.g%s%s" % (kind, side) for kind in ("i", "p") for side in
         [node[0] + node[1] for node in PHASES]]
INPUTS = ["%s%d.%s" % (buffer, k, node) for buffer in ("xq", "xa") for k in range(8)
          for node in ("x", "y")]
STATE = list(PHASES) + GATES + INPUTS + ["xring.gb", "vi"]
PINS = ["v(%s)" % pin for pin in quad.PINS]


def oscillator(name, band, code, vdd, stop, vectors, alters=(), presets=()):
    """The vco bench's deck, with control lines ahead of the run and .ic lines after the start.

    ngspice keeps the last .ic of a node, so presets override the start of run_started.
    """
    text = vco_bench.deck(name, band, code, vdd / 2, stop, vectors)
    head, control = text.split("\n.control\n")
    return "\n".join([head] + list(presets) + [".control"] + list(alters)) + "\n" + control


class Bench:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder

    def run(self, name, band, code, stop, vectors, alters=(), presets=(), mean=None,
            tries=((None, ()),)):
        """The deck with KLU from each (starts, extra presets) of tries in turn, then with the
        sparse solver from every start and the presets alone."""
        for starts, extra in tries:
            body = oscillator(name, band, code, self.corner.vdd, stop, vectors, alters,
                              list(presets) + list(extra))
            try:
                log = pllbench.run_started(self.corner, self.folder / name, name, body,
                                           mean=mean, gates="running", only=starts)
                break
            except SimulationError as error:
                # KLU can miss an operating point that the sparse solver finds; any other
                # failure stands.
                if "operating point" not in str(error) or KLU not in body:
                    raise
        else:
            print("quad: %s found no operating point with KLU; run again with the sparse solver"
                  % name, file=sys.stderr, flush=True)
            body = oscillator(name, band, code, self.corner.vdd, stop, vectors, alters, presets)
            log = pllbench.run_started(self.corner, self.folder / name, name,
                                       body.replace(KLU, ""), mean=mean, gates="running")
        print(spice.describe(name, log, stop), file=sys.stderr, flush=True)
        return spice.read_table(self.folder / name / (name + ".dat"), ["time"] + list(vectors))

    def frequency(self, name, band, code):
        """Settled frequency and ring mean of a short run, as in the vco bench."""
        table = self.run(name, band, code, SEARCH_STOP, vco_bench.BASIC)
        t = table["time"]
        f = vco.settled_frequency(t, table["v(p0)"] - table["v(n0)"], vco_bench.SETTLE, least=3,
                                  tolerance=vco_bench.DRIFT)
        later = t >= vco_bench.SETTLE
        mean = float(np.mean(0.5 * (table["v(p0)"][later] + table["v(n0)"][later])))
        return f, mean


def search(bench):
    """Band and DAC code that give the target, and the ring mean there.

    Bands are run at the middle code, from two guesses along a straight line of frequency
    against band, until two adjacent bands bracket the target or an end band is reached.
    """
    seen = {}

    def at(band):
        band = int(np.clip(band, 0, 31))
        if band not in seen:
            seen[band] = bench.frequency("b%02d_c%d" % (band, MID_CODE), band, MID_CODE)
        return seen[band][0]

    for band in GUESSES:
        at(band)
    for _ in range(4):
        frequency = {b: seen[b][0] for b in seen}
        below = [b for b in frequency if frequency[b] <= TARGET]
        above = [b for b in frequency if frequency[b] > TARGET]
        if below and above and min(above) == max(below) + 1:
            break
        if not above and 31 in frequency or not below and 0 in frequency:
            break
        a, b = sorted(sorted(frequency, key=lambda k: abs(frequency[k] - TARGET))[:2])
        per_band = (frequency[b] - frequency[a]) / (b - a)
        if not per_band > 0:
            raise MeasurementError("frequency does not rise with the band code")
        estimate = int(round(a + (TARGET - frequency[a]) / per_band))
        f = at(estimate)
        if abs(f - TARGET) <= per_band / 2:
            break
        at(estimate + (1 if f < TARGET else -1))
    band = min(seen, key=lambda b: abs(seen[b][0] - TARGET))
    f_mid, mean = seen[band]

    # one clamp run on the target's side, then a straight line in code
    clamp = HIGH_CODE if f_mid < TARGET else LOW_CODE
    f_clamp, _ = bench.frequency("b%02d_c%d" % (band, clamp), band, clamp)
    code = vco.code_for([MID_CODE, clamp], [f_mid, f_clamp], TARGET)
    return band, code, mean


def mismatch_devices(netlist):
    """(path, fins) of every transistor of the ring, the tail sources and every buffer."""
    devices = [("n.xring." + name, fins) for name, fins, _, _ in
               quad.subcircuit_devices(netlist, "ring")]
    devices += [("n.xbank." + name, fins) for name, fins, _, _ in
                quad.subcircuit_devices(netlist, "bandbank", "tail")]
    for buffer, cell in (("xq", "qbuf"), ("xa", "auxbuf")):
        inside = quad.subcircuit_devices(netlist, cell)
        devices += [("n.%s%d.%s" % (buffer, k, name), fins) for k in range(8)
                    for name, fins, _, _ in inside]
    return devices


def cycle_means(t, table, nodes, reference):
    """Mean of each node over the whole ring periods of the run's last window."""
    edges = measure.crossings(t, reference, 0.0, "rise")
    edges = edges[edges >= t[-1] - REFERENCE_WINDOW]
    if edges.size < 3:
        raise MeasurementError("fewer than two ring periods in the last window")
    inside = (t >= edges[0]) & (t <= edges[-1])
    span = edges[-1] - edges[0]
    return {node: float(np.trapezoid(table["v(%s)" % node][inside], t[inside]) / span)
            for node in nodes}


def measure_corner(corner, folder):
    bench = Bench(corner, folder)
    vdd = corner.vdd

    # BAND AND CODE FOR 5.0 GHZ
    band, code, ring_mean = search(bench)
    spice.figure("band_5g0", band)
    spice.figure("code_5g0", code)

    # REFERENCE RUN, NO MISMATCH BUT THE CALIBRATION OFFSETS
    calibration = ["alter @n.xq%d.%s[delvtrand]=%g" % (k, role, CALIBRATION_OFFSET)
                   for k, role in CALIBRATION.items()]
    vectors = vco_bench.BASIC + PINS + ["v(%s)" % node for node in STATE]
    table = bench.run("reference", band, code, REFERENCE_STOP, vectors, calibration,
                      mean=ring_mean)
    t = table["time"]
    ring = table["v(p0)"] - table["v(n0)"]
    f5 = vco.settled_frequency(t, ring, REFERENCE_STOP - 2 * REFERENCE_WINDOW,
                               tolerance=vco_bench.DRIFT)
    if abs(f5 / TARGET - 1) > FREQUENCY_TOLERANCE:
        raise MeasurementError("band %d code %d runs at %.4g GHz" % (band, code, f5 / 1e9))
    spice.figure("f5_ghz", f5 / 1e9)
    spacing, duty = quad.settled(t, [table[pin] for pin in PINS], vdd / 2, REFERENCE_WINDOW,
                                 REFERENCE_DEGREES, REFERENCE_PERCENT, even=True)
    spice.figure("zero_phase_error_deg", float(np.max(np.abs(spacing - 90))))
    spice.figure("zero_duty_min_pct", float(np.min(duty)))
    spice.figure("zero_duty_max_pct", float(np.max(duty)))

    inputs = cycle_means(t, table, ["xq%d.x" % k for k in range(8)], ring)
    level = np.mean([inputs["xq%d.x" % k] for k in MEASURED])
    shift = {role: (inputs["xq%d.x" % k] - level) / CALIBRATION_OFFSET
             for k, role in CALIBRATION.items()}
    for role, value in shift.items():
        spice.figure("input_shift_%s" % role, value)

    # Last instant of the reference run, the calibration offsets taken back out
    state = {node: float(table["v(%s)" % node][-1]) for node in STATE}
    for k, role in CALIBRATION.items():
        state["xq%d.x" % k] -= shift[role] * CALIBRATION_OFFSET

    # Operating point of the reference run as nodesets
    solution = quad.initial_solution((folder / "reference" / "reference.log")
                                     .read_text(errors="replace"))
    driven = {line.split()[1] for line in
              vco_bench.deck("seed", band, code, vdd / 2, SEED_STOP, []).splitlines()
              if line[:1].lower() == "v"}
    guess = ".nodeset " + " ".join("v(%s)=%.6g" % (node, value)
                                   for node, value in solution.items()
                                   if node not in state and node not in driven
                                   and not node.startswith(FREE))

    # MISMATCH RUN
    devices = mismatch_devices(corner.netlist.read_text(errors="replace"))
    spice.figure("sigma_one_fin_mv", 1e3 * quad.SIGMA_ONE_FIN)
    spice.figure("mismatch_devices", len(devices))

    def seed_run(seed):
        offsets = quad.threshold_offsets(devices, seed)
        presets = dict(state)
        for k in range(8):
            presets["xq%d.x" % k] += sum(shift[role] * offsets["n.xq%d.%s" % (k, role)]
                                         for role in shift)
        lines = [".ic " + " ".join("v(%s)=%.6g" % item for item in presets.items())]
        tries = (({0}, ()), ({2}, [guess]), ({1, 2}, ()))
        table = bench.run("seed%02d" % seed, band, code, SEED_STOP, vco_bench.BASIC + PINS,
                          quad.alter_lines(offsets), lines, tries=tries)
        t = table["time"]
        frequency = vco.settled_frequency(t, table["v(p0)"] - table["v(n0)"],
                                          SEED_STOP - 2 * SEED_WINDOW, least=3,
                                          tolerance=vco_bench.DRIFT)
        spacing, duty = quad.settled(t, [table[pin] for pin in PINS], vdd / 2, SEED_WINDOW,
                                     SEED_DEGREES, SEED_PERCENT, least=2, even=True)
        return frequency, spacing, duty

    # Seeds run side by side, each in its own folder, and are written in seed order, so the
    # figures are those of a serial run. The first failure stops the seeds not yet started.
    spacings, duties, frequencies = [], [], []
    with open(folder / "seeds.csv", "w") as out, ThreadPoolExecutor(max_workers=WORKERS) as pool:
        out.write("seed,f_ghz,%s,%s\n" % (",".join("spacing_%s" % p for p in quad.PINS),
                                          ",".join("duty_%s" % p for p in quad.PINS)))
        futures = [pool.submit(seed_run, seed) for seed in SEEDS]
        try:
            for seed, future in zip(SEEDS, futures):
                frequency, spacing, duty = future.result()
                spacings.append(spacing)
                duties.append(duty)
                frequencies.append(frequency)
                out.write("%d,%.6f,%s,%s\n" % (seed, frequency / 1e9,
                                               ",".join("%.4f" % s for s in spacing),
                                               ",".join("%.4f" % d for d in duty)))
                out.flush()
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    for key, value in quad.worst(spacings, duties).items():
        spice.figure(key, value)
    spice.figure("seed_f_spread_pct", 100 * np.ptp(frequencies) / np.mean(frequencies))


def main():
    clock = spice.Stopwatch()
    corner = spice.Corner.from_env()
    try:
        measure_corner(corner, corner.folder / "quad")
    finally:
        clock.close()


if __name__ == "__main__":
    main()
