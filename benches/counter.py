#!/usr/bin/env python3
import dataclasses
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from howl import counter, spice
from howl.measure import MeasurementError, crossings

# Highest ring frequency over every band and control voltage, until the oscillator
# bench reports its own; the dividers are rated at 1.2 times it.
RING_TOP_GHZ = {"tt": 6.5, "ss": 6.0, "ff": 7.5}
RATING = 1.2
SWEEP_UP = 1.2
SWEEP_POINTS = 2
STEPS_PER_CYCLE = 50
COUNT_STEP_PS = 4                  # decks that read only counts and ratios
FULL_COUNT_STEP_PS = 6             # the full count at 5.0 GHz, 33 steps an input cycle

RATIOS = (20, 18, 16)
WINDOW = 64 * 4e-9                 # the band search's gate, W = 64 reference cycles
KIT_FLOPS = ["DFFHQNx1_ASAP7_75t_L", "DFFASRHQNx1_ASAP7_75t_L"]
BITS = ["q%d" % k for k in range(10)]
LOGIC_LOAD = "0.5f"                # logic input and wire on each counter output


def sel_bits(ratio):
    code = ratio // 2 - 8
    return [(code >> k) & 1 for k in range(3)]


def pwl(points, vdd, edge=20e-12):
    """Full-swing PWL through (time, level) steps with 20 ps edges."""
    text = ["0 %g" % (points[0][1] * vdd)]
    level = points[0][1]
    for time, new in points[1:]:
        text.append("%.6e %g" % (time - edge / 2, level * vdd))
        text.append("%.6e %g" % (time + edge / 2, new * vdd))
        level = new
    return "PWL(" + " ".join(text) + ")"


def deck(corner, title, frequency, chains, gate, stop, data, step):
    """One /2 drives the band counter and one 2/3 chain for each ratio in chains.

    The first chain is the measured one: its supply goes into the power figure. The other
    chains add their input load to the /2 output, which makes the run pessimistic for it.
    """
    period = 1.0 / frequency
    vdd = corner.vdd
    lines = [corner.preamble(title), ".options klu rshunt=1e10"]

    # SUPPLIES, split for the power figure
    # They ramp up over 100 ps, because a step from zero state stalled the fast corner.
    ramp = "PWL(0 0 100p %g)" % vdd
    lines += ["V%s %s 0 %s" % (net[1:], net, ramp) for net in ("vdd", "vdiv", "vcnt", "vext")]

    # CLOCK SOURCE AND TAP BUFFER
    lines += ["Vclk src 0 PULSE(0 {vdd} 0 20p 20p %.6e %.6e)" % (period / 2 - 20e-12, period),
              "Rclk src srcr 100",
              "Xtap vdd 0 srcr tap auxbuf",
              "Xhalf vdiv 0 tap half tspcdiv2"]

    # 2/3 CHAINS, each into a flip-flop clock pin
    for index, ratio in enumerate(chains):
        supply = "vdiv" if index == 0 else "vext"
        fdiv = "fdiv%d" % ratio
        lines += ["Xa%d %s 0 half m%da p%da o%da %s div23" % (ratio, supply, ratio, ratio, ratio, fdiv),
                  "Xb%d %s 0 o%da m%db p%db o%db m%da div23" % (ratio, supply, ratio, ratio, ratio, ratio, ratio),
                  "Xc%d %s 0 o%db %s p%dc o%dc m%db div23" % (ratio, supply, ratio, supply, ratio, ratio, ratio),
                  "Xl%d 0 vdd %s 0 ql%d DFFHQNx1_ASAP7_75t_L" % (ratio, fdiv, ratio)]
        for bit, cell in zip(sel_bits(ratio), "abc"):
            lines += ["Vs%d%s s%d%s 0 %g" % (ratio, cell, ratio, cell, bit * vdd),
                      "Rs%d%s s%d%s p%d%s 1k" % (ratio, cell, ratio, cell, ratio, cell)]

    # BAND COUNTER
    lines += ["Xcount vcnt 0 half gatep clearp %s bandcounter" % " ".join(BITS),
              "Vgate gates 0 %s" % pwl([(0, 0), (gate[0], 1), (gate[1], 0)], vdd),
              "Rgate gates gatep 1k",
              "Vclear clears 0 %s" % pwl([(0, 1), (0.6e-9, 0)], vdd),
              "Rclear clears clearp 1k"]
    lines += ["C%s %s 0 {%s*cscale}" % (bit, bit, LOGIC_LOAD) for bit in BITS]

    # Start from zero state, because the operating point of the kit flip-flops does not
    # converge with KLU.
    vectors = ["v(tap)", "v(half)", "v(gatep)", "i(vdiv)", "i(vcnt)"]
    vectors += ["v(fdiv%d)" % ratio for ratio in chains]
    vectors += ["v(%s)" % bit for bit in BITS]
    lines += [".tran %.4g %.6e uic" % (step, stop), ".control", "run", "rusage all",
              spice.wrdata(data, vectors).rstrip(), ".endc", ".end", ""]
    return "\n".join(lines)


def gate_time(period, after):
    """A gate edge a quarter period before a source edge, clear of every divided edge."""
    return (math.ceil(after / period) + 0.75) * period


def time_step(period, counts_only, count_step=COUNT_STEP_PS):
    """Largest step of a deck, unless HOWL_COUNTER_STEP_PS fixes it for a comparison.

    Decks that read only counts and ratios take count_step picoseconds; 4 ps gave the same
    figures as 2 ps at tt, and the full count gave the same counts at 6 ps as at 4 ps at every
    corner. The main run reads timing and keeps a fiftieth of the period (4 ps at 5.0 GHz). Its
    delay and rise time read 0.6 and 0.8 ps longer there than at 2 ps.
    """
    fixed = os.environ.get("HOWL_COUNTER_STEP_PS") or (count_step if counts_only else None)
    return counter.max_step(period, STEPS_PER_CYCLE, fixed)


def simulate(corner, name, frequency, chains, gate, stop, bits=False, counts_only=True,
             count_step=COUNT_STEP_PS):
    data = name + ".txt"
    step = time_step(1.0 / frequency, counts_only, count_step)
    text = deck(corner, "* counter bench, %s" % name, frequency, chains, gate, stop, data, step)
    log = spice.run(text, name, corner.folder)
    print("counter: " + spice.describe(name, log, stop), flush=True)
    columns = ["time", "v(tap)", "v(half)", "v(gatep)"] + ["v(fdiv%d)" % r for r in chains]
    columns += ["v(%s)" % bit for bit in BITS] if bits else []
    return spice.read_table(corner.folder / data, columns)


def edges(table, node, vdd):
    return crossings(table["time"], table["v(%s)" % node], 0.5 * vdd, "rise")


def read_count(table, instant, vdd):
    time = table["time"]
    if instant > time[-1]:
        raise MeasurementError("count read at %.4g s after the run ends" % instant)
    levels = [np.interp(instant, time, table["v(%s)" % bit]) for bit in BITS]
    return counter.count_value(levels, vdd)


def counted(table, read, end, period, vdd):
    """Count error and hold error of one gated count, and the count expected."""
    opens = crossings(table["time"], table["v(gatep)"], 0.5 * vdd, "rise")
    closes = crossings(table["time"], table["v(gatep)"], 0.5 * vdd, "fall")
    if opens.size != 1 or closes.size != 1:
        raise MeasurementError("gate must open and close once")
    expected = counter.edges_in_window(edges(table, "half", vdd), opens[0], closes[0],
                                       0.15 * period)
    first = read_count(table, read, vdd)
    last = read_count(table, end, vdd)
    return first - expected, last - first, expected


def ratios(table, chains, vdd):
    inputs = edges(table, "tap", vdd)
    stop = table["time"][-1]
    return {ratio: counter.interval_ratio(inputs, edges(table, "fdiv%d" % ratio, vdd),
                                          0.0, stop, least=3)
            for ratio in chains}


def run_length(period):
    """Time for three divided edges at ratio 20. From zero state the first comes at once."""
    return 3.0 * 20 * period


# MAIN RUN AT 5.0 GHZ
def main_run(corner):
    frequency = 5.0e9
    period = 1.0 / frequency
    vdd = corner.vdd
    stop = run_length(period)
    gate = (gate_time(period, 1.2e-9), gate_time(period, 9.2e-9))
    read = gate[1] + 1.5e-9
    table = simulate(corner, "main", frequency, RATIOS, gate, stop, counts_only=False)

    count_error, hold_error, expected = counted(table, read, stop - 0.1e-9, period, vdd)
    error, _ = counter.ratio_error(ratios(table, RATIOS, vdd), {r: r for r in RATIOS})

    # delay and edge at ratio 20, first divided edge after start-up left out
    time = table["time"]
    settled = edges(table, "fdiv20", vdd)[0]
    delays = counter.chain_delay(time, [table["v(tap)"], table["v(half)"],
                                        table["v(fdiv20)"]], vdd, after=settled)
    if delays.size < 1:
        raise MeasurementError("too few divided edges for a delay")
    delay = float(np.mean(delays))
    edge = counter.rise_time(time, table["v(fdiv20)"], vdd)

    supply = -(table["i(vdiv)"] + table["i(vcnt)"])
    power = vdd * counter.mean_over(time, supply, gate[0] + 1e-9, gate[1])
    return {"count_error": count_error, "hold_error": hold_error, "count_expected": expected,
            "ratio_error": error, "fdiv_delay_ps": delay * 1e12, "fdiv_edge_ps": edge * 1e12,
            "power_mw": power * 1e3}


# FULL COUNT AT 5.0 GHZ
def full_count(corner, window=WINDOW):
    """The whole gate of the band search, so that every counter bit toggles.

    The count's timing at the input rate is judged in the main run and the sweep, with the
    extracted kit cells and every chain on the /2. Here the kit flip-flops come from the CDL
    and the /2 drives the counter alone, because 640 counts on the extracted cells would take
    about an hour.
    """
    folder = corner.folder / "full"
    corner = dataclasses.replace(corner, folder=folder,
                                 cells=spice.cdl_cells(KIT_FLOPS, folder))
    print_basis(corner, "full count")
    frequency = 5.0e9
    period = 1.0 / frequency
    vdd = corner.vdd
    opened = gate_time(period, 1.2e-9)
    gate = (opened, opened + window)
    read = gate[1] + 1.5e-9
    stop = read + 1.5e-9
    table = simulate(corner, "full", frequency, (), gate, stop, bits=True,
                     count_step=FULL_COUNT_STEP_PS)

    count_error, hold_error, expected = counted(table, read, stop - 0.1e-9, period, vdd)
    toggled = counter.bits_toggled(table["time"], [table["v(%s)" % bit] for bit in BITS], vdd,
                                   gate[0], read)
    return {"full_count_error": count_error, "full_hold_error": hold_error,
            "full_count_expected": expected, "bits_toggled": toggled}


# SWEEP OF THE INPUT FREQUENCY
def sweep_point(corner, frequency):
    """Whether the dividers (ratios 20 and 16) and the counter work at one input frequency."""
    period = 1.0 / frequency
    vdd = corner.vdd
    opened = gate_time(period, 1.0e-9)
    gate = (opened, opened + 24 * period)
    read = gate[1] + 1.0e-9
    stop = max(run_length(period), read + 1.0e-9)
    name = "sweep_%.0fmhz" % (frequency / 1e6)
    table = simulate(corner, name, frequency, (20, 16), gate, stop)
    try:
        dividers = ratios(table, (20, 16), vdd) == {20: 20, 16: 16}
    except MeasurementError as exc:
        print("%s: dividers fail (%s)" % (name, exc), file=sys.stderr)
        dividers = False
    try:
        count_error, hold_error, _ = counted(table, read, stop - 0.1e-9, period, vdd)
        counts = count_error == 0 and hold_error == 0
    except MeasurementError as exc:
        print("%s: counter fails (%s)" % (name, exc), file=sys.stderr)
        counts = False
    print("%s: dividers %s, counter %s" % (name, "work" if dividers else "fail",
                                           "works" if counts else "fails"), file=sys.stderr)
    return dividers, counts


def sweep(corner):
    rated = RATING * RING_TOP_GHZ[corner.process] * 1e9
    results = {}
    frequency = rated
    for _ in range(SWEEP_POINTS):
        results[frequency] = sweep_point(corner, frequency)
        if not all(results[frequency]):
            break
        frequency *= SWEEP_UP
    if not all(results[rated]):
        frequency = rated
        for _ in range(SWEEP_POINTS - 1):
            frequency /= SWEEP_UP
            results[frequency] = sweep_point(corner, frequency)
            if all(results[frequency]):
                break

    def highest(which):
        passed = [f for f in sorted(results) if results[f][which]]
        good = [f for f in passed if all(results[g][which] for g in results if g <= f)]
        return max(good) / 1e9 if good else 0.0

    return highest(0), highest(1)


def print_basis(corner, runs):
    """Prints which netlist each kit flip-flop of the runs comes from, and its junctions."""
    sources = []
    if corner.cells is not None:
        sources.append(("the CDL netlist (%s)" % spice.KIT_CDL.name, Path(corner.cells)))
    sources.append(("the extracted netlist that signoff supplies", corner.junction_netlist()))
    basis = counter.kit_basis([(label, path.read_text(errors="replace"))
                               for label, path in sources], KIT_FLOPS)
    for cell, (label, devices, stamped) in basis.items():
        print("counter: %s with %s from %s, junction geometry on %d of %d transistors"
              % (runs, cell, label, stamped, devices), flush=True)


def main():
    watch = spice.Stopwatch()
    corner = spice.Corner.from_env()
    if corner.process not in RING_TOP_GHZ:
        raise spice.SimulationError("no ring frequency for process %s" % corner.process)

    print_basis(corner, "main run and sweep")
    if os.environ.get("HOWL_COUNTER_STEP_PS"):
        print("counter: maximum step fixed at %s ps" % os.environ["HOWL_COUNTER_STEP_PS"],
              flush=True)

    # The full count runs beside the main run and the sweep, as a second ngspice process.
    with ThreadPoolExecutor(max_workers=1) as pool:
        full = pool.submit(full_count, corner)
        results = main_run(corner)
        divider_top, counter_top = sweep(corner)
        results.update(full.result())

    spice.figure("count_error", results["count_error"], "%d")
    spice.figure("hold_error", results["hold_error"], "%d")
    spice.figure("ratio_error", results["ratio_error"], "%d")
    spice.figure("fdiv_delay_ps", results["fdiv_delay_ps"], "%.1f")
    spice.figure("fdiv_edge_ps", results["fdiv_edge_ps"], "%.1f")
    spice.figure("power_mw", results["power_mw"], "%.3f")
    spice.figure("full_count_error", results["full_count_error"], "%d")
    spice.figure("full_hold_error", results["full_hold_error"], "%d")
    spice.figure("full_count", results["full_count_expected"], "%d")
    spice.figure("bits_toggled", results["bits_toggled"], "%d")
    spice.figure("div_fmax_ghz", divider_top, "%.2f")
    spice.figure("counter_fmax_ghz", counter_top, "%.2f")
    watch.close("%.1f")


if __name__ == "__main__":
    main()
