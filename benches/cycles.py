"""Ten reference cycles with every block as transistors, started in lock at N = 20."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from howl import measure, pllbench, rtl, spice
from howl.measure import MeasurementError

RATIO = 20
PERIOD = 1 / pllbench.FREF
CYCLES = 10
START = 25e-12        # tap0 crossing after the first reference edge
PROBE = 6.5e-9        # free run that shows where the ring and the divider stand
PROBES = 3
TRIM = 8
KF, KP = 16, 8
INTEGRAL_STEP = 60e3
LINEAR = 0.15


def pll_deck(corner, title, band, preset, ki, vi, first, stop, vectors):
    vdd = corner.vdd
    lines = [
        ".include %s" % (spice.ROOT / "spice" / "pll.sp"),
        "Vdd vdd 0 {vdd}",
        "Iib vdd ibias 20u",
        "xpll vdd 0 refclk ibias band0 band1 band2 band3 band4 fast sel0 sel1 sel2",
        "+ ptrim0 ptrim1 ptrim2 ptrim3 pen wide clear hold",
        "+ code0 code1 code2 code3 code4 code5 code6 code7 code8 gate cclear",
        "+ ck0 ck90 ck180 ck270 fdiv cmp upflag dnflag q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 pll",
    ]
    lines += pllbench.static_inputs("band", band, 5, vdd)
    lines += pllbench.static_inputs("sel", {16: 0, 18: 1, 20: 2}[RATIO], 3, vdd)
    lines += pllbench.static_inputs("ptrim", TRIM, 4, vdd)
    for net, bit in (("fast", 0), ("pen", 1), ("wide", 1), ("gate", 0), ("cclear", 1)):
        lines += pllbench.static_net(net, bit, vdd)
    if first is None:
        lines += ["Vref refclk_src 0 0"]
    else:
        lines += ["Vref refclk_src 0 pulse(0 {vdd} %.6g 20p 20p %.6g %.6g)"
                  % (first - 10e-12, PERIOD / 2 - 20e-12, PERIOD)]
    lines += ["Rref refclk_src refclk 100",
              "Vrst rst_src 0 pwl(0 0 %.6g 0 %.6g {vdd})"
              % ((first or stop) + 1e-9, (first or stop) + 1.02e-9),
              "Rrst rst_src rst_n 1k"]
    lines += pllbench.logic(ki, KF, KP, preset, vdd)
    lines += [".ic v(xpll.vi)=%.6g" % vi,
              ".tran 1p %.6g" % stop, ".control", "run",
              spice.wrdata(title + ".txt", vectors), ".endc", ".end", ""]
    return "\n".join(lines)


def run_pll(corner, folder, name, *arguments):
    log = pllbench.run_started(corner, folder, name, pll_deck(corner, name, *arguments),
                               path="xpll.")
    rtl.check_cosim_log(log, name)


def main():
    clock = spice.Stopwatch()
    corner = spice.Corner.from_env()
    folder = corner.folder / "cycles"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    target = RATIO * pllbench.FREF

    # BAND AND CODE FOR 5.0 GHZ, FIRST FROM THE OSCILLATOR ALONE
    dac_slope, dac_offset, vref = pllbench.dac_transfer(corner, folder)
    vi_of = lambda code: dac_offset + dac_slope * code
    band, _ = pllbench.search_band(corner, folder, vref, vi_of(256), target, RATIO)
    low, high = [pllbench.run_oscillator(corner, folder, "code%d" % code, band, vref,
                                         vi_of(code), ratio=RATIO, stop=3e-9, settle=1.2e-9,
                                         divider=False).frequency for code in (156, 356)]
    per_code = (high - low) / 200
    if not per_code > 0:
        raise MeasurementError("frequency does not rise with the DAC code")
    code = 156 + (target - low) / per_code
    ki = int(np.clip(round(128 * INTEGRAL_STEP / per_code), 1, 255))

    # THEN ON THE WHOLE PLL, WHICH ALSO SHOWS WHERE THE RING AND THE DIVIDER STAND
    probe = ["v(xpll.tap0)", "v(fdiv)"]
    for attempt in range(PROBES):
        preset = int(round(code * 128))
        name = "probe%d" % attempt
        run_pll(corner, folder, name, band, preset, ki, vi_of(code), None, PROBE, probe)
        table = spice.read_table(folder / (name + ".txt"), ["time"] + probe)
        t = table["time"]
        tap = table["v(xpll.tap0)"]
        later = t > 2e-9
        mid = 0.5 * (np.min(tap[later]) + np.max(tap[later]))
        frequency = measure.frequency(t[later], tap[later], mid, least=5)
        if abs(frequency - target) < 0.5 * per_code:
            break
        code += (target - frequency) / per_code
    else:
        raise MeasurementError("the pll runs at %.5g GHz after %d probes" % (frequency / 1e9, PROBES))
    taps = measure.crossings(t, tap, mid, "rise")
    divided = measure.crossings(t, table["v(fdiv)"], vdd / 2, "rise")
    divided = divided[divided > 3e-9]
    if divided.size == 0:
        raise MeasurementError("the divider gave no edge in the free run")
    nearest = taps[np.argmin(np.abs(taps - divided[0]))]
    first = nearest - START
    if first < 3e-9:
        raise MeasurementError("the first reference edge would fall at %.3g s" % first)
    vi_target = vi_of(code)

    # TEN CYCLES FROM THAT STATE
    vectors = ["v(refclk)", "v(xpll.tap0)", "v(xpll.holdp)", "v(xpll.holdn)", "v(xpll.vp)",
               "v(xpll.vi)", "v(xpll.vref)", "v(xpll.pump)", "v(fdiv)", "i(vdd)"]
    stop = first + CYCLES * PERIOD + 0.2e-9
    run_pll(corner, folder, "cycles", band, preset, ki, vi_target, first, stop, vectors)
    table = spice.read_table(folder / "cycles.txt", ["time"] + vectors)
    t = table["time"]
    edges = measure.crossings(t, table["v(refclk)"], vdd / 2, "rise")
    edges = edges[edges > first - 0.1e-9][:CYCLES]
    if edges.size != CYCLES:
        raise MeasurementError("%d reference edges in the run, not %d" % (edges.size, CYCLES))
    window = (edges[0] - PERIOD / 2, edges[0] + (CYCLES - 0.5) * PERIOD)
    counted = measure.count_edges(t, table["v(fdiv)"], vdd / 2, *window)
    taps = measure.crossings(t, table["v(xpll.tap0)"], mid, "rise")
    offset = measure.offsets(edges, taps, 1 / target)
    held = measure.sample(t, table["v(xpll.holdp)"] - table["v(xpll.holdn)"], edges + 0.5e-9)
    errors = measure.phase_errors(offset, held, LINEAR)

    # first pump pulse: mean vp against vref while the window is open
    pumping = (t > edges[0]) & (t < edges[0] + 2e-9) & (table["v(xpll.pump)"] > vdd / 2)
    if np.count_nonzero(pumping) < 2:
        raise MeasurementError("no pump window after the first reference edge")
    kick = float(np.mean(table["v(xpll.vp)"][pumping] - table["v(xpll.vref)"][pumping]))
    right = (errors[0] != 0 and np.sign(kick) == np.sign(errors[0])
             and abs(errors[-1]) < abs(errors[0]))

    # POWER OVER THE TEN CYCLES
    span = (t >= edges[0]) & (t <= edges[0] + CYCLES * PERIOD)
    current = -np.trapezoid(table["i(vdd)"][span], t[span]) / (t[span][-1] - t[span][0])

    spice.figure("count_error", abs(counted - CYCLES))
    spice.figure("correction_sign", 1 if right else 0)
    spice.figure("power_mw", 1e3 * vdd * current)
    spice.figure("start_error_ps", 1e12 * float(errors[0]))
    spice.figure("end_error_ps", 1e12 * float(errors[-1]))
    spice.figure("first_kick_mv", 1e3 * kick)
    spice.figure("vp_ripple_mv", 1e3 * measure.ripple(t, table["v(xpll.vp)"], *window))
    spice.figure("vi_ripple_mv", 1e3 * measure.ripple(t, table["v(xpll.vi)"], *window))
    spice.figure("band", band)
    spice.figure("preset_code", preset / 128)
    spice.figure("run_minutes", clock.minutes())


if __name__ == "__main__":
    main()
