"""Ten reference cycles with every block as transistors, started in lock at N = 20."""

import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from howl import budget, measure, modelbench, pllbench, pumpchain, rtl, spice
from howl.measure import MeasurementError

RATIO = 20
PERIOD = 1 / pllbench.FREF
CYCLES = 10
RESET_EDGES = 2       # rising reference edges with rst_n low
START = 14e-12        # tap0 crossing after the first reference edge; the detector's zero lies 0 to 7 ps
                      # late by corner, so the run starts 7 ps or more from it
KF, KP = 16, 8
LINEAR = 0.3          # V of held difference over which the detector's zero is fitted
PROBES = 3           # probe runs at most, each with the code the last one asked for
WINDOW = 0.1e-9       # divided edge allowed ahead of the first reference edge, well inside Da
VP_STEP = 0.05        # V on vp either side of vref for the proportional gain
HOLD_LATEST = 0.2e-9  # hold falls within this of the falling reference edge that releases it
KIT_FLOPS = ["DFFHQNx1_ASAP7_75t_L", "DFFASRHQNx1_ASAP7_75t_L"]
SPUR_CYCLES = 2       # last whole reference cycles whose vp ripple gives the spur

# Every latch of the divider starts in one fixed state, high or low of vdd. At the operating
# point the first 2/3 cell's latches sit at mid-rail and resolve one way or the other with
# any change to the deck; at ss, turning the pump off moved the first divided edge by 0.8 ns.
DIVIDER_STATE = {"xdiv2.d": 0, "xdiv2.out": 1}
DIVIDER_STATE.update({"xd%d.%s" % (k, node): level for k in (1, 2, 3) for node, level in
                      (("ma", 1), ("mab", 0), ("sa", 0), ("a", 1),
                       ("me", 1), ("meb", 0), ("se", 0), ("eb", 1))})


@dataclasses.dataclass
class Code:
    value: int
    per_code: float     # Hz a DAC code at this band


def pll_lines(corner, band, code, vi, trim, first=None, release=None, pump=True):
    """The whole pll at a fixed band and DAC code, its reference and reset.

    With first None the reference is held low; with release None rst_n stays low, so the
    logic holds the code.
    """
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
    lines += pllbench.static_inputs("ptrim", trim, 4, vdd)
    for net, bit in (("fast", 0), ("pen", int(pump)), ("wide", 1), ("gate", 0), ("cclear", 1)):
        lines += pllbench.static_net(net, bit, vdd)
    if first is None:
        lines.append("Vref refclk_src 0 0")
    else:
        lines.append("Vref refclk_src 0 pulse(0 {vdd} %.6g 20p 20p %.6g %.6g)"
                     % (first - 10e-12, PERIOD / 2 - 20e-12, PERIOD))
    if release is None:
        lines.append("Vrst rst_src 0 0")
    else:
        lines.append("Vrst rst_src 0 pwl(0 0 %.6g 0 %.6g {vdd})" % (release - 10e-12, release + 10e-12))
    lines += ["Rref refclk_src refclk 100", "Rrst rst_src rst_n 1k"]
    lines += pllbench.logic(pllbench.integral_gain(code.per_code), KF, KP, code.value * 128, vdd)
    lines.append(".ic v(xpll.vi)=%.6g" % vi)
    lines.append(pllbench.share_start(corner.name, "xpll.xgm."))
    lines.append(pumpchain.comparator_nodeset(vdd, "xpll.xcmp"))
    lines.append(".ic %s" % " ".join("v(xpll.%s)=%g" % (node, level * vdd)
                                     for node, level in DIVIDER_STATE.items()))
    return lines


def run_pll(corner, folder, name, lines, stop, vectors, breaks=(), start=None, used=None):
    log, table = pllbench.transient(corner, folder, name, lines, stop, vectors, path="xpll.",
                                    breaks=breaks, start=start, used=used)
    rtl.check_cosim_log(log, name)
    print(spice.describe(name, log, float(table["time"][-1])), flush=True)
    return table


def tap_level(t, tap, after):
    later = t > after
    if np.count_nonzero(later) < 3:
        raise MeasurementError("no tap0 samples after %.3g s" % after)
    return 0.5 * (np.min(tap[later]) + np.max(tap[later]))


def ten_cycle_figures(table, first, vdd, target, kvco_p):
    """Count, correction sign, errors, ripple, spur and power of the ten-cycle run's waveforms.

    kvco_p (Hz/V) turns the ripple of vp into the ring's phase wobble for the spur.
    """
    t = table["time"]
    edges, _, hold_delay = measure.reset_release(t, table["v(refclk)"], table["v(rst_n)"],
                                                 table["v(hold)"], vdd, PERIOD, RESET_EDGES,
                                                 HOLD_LATEST)
    divided = measure.crossings(t, table["v(fdiv)"], vdd / 2, "rise")
    measure.reference_lead(edges, divided, WINDOW)
    edges = edges[:CYCLES]
    if edges.size != CYCLES:
        raise MeasurementError("%d reference edges in the run, not %d" % (edges.size, CYCLES))

    # each divided edge is counted within a quarter period of its reference edge
    window = (max(t[0], edges[0] - PERIOD / 4), edges[-1] + PERIOD / 4)
    counted = measure.count_edges(t, table["v(fdiv)"], vdd / 2, *window)

    # PHASE ERROR
    # The sign test reads the detector's own output, the held differential, which is negative
    # for a late ring. The errors in ps need the detector's zero, fitted from the samples after
    # the first, which comes before the ring's swing has settled.
    level = tap_level(t, table["v(xpll.tap0)"], first)
    offset = measure.offsets(edges, measure.crossings(t, table["v(xpll.tap0)"], level, "rise"),
                             1 / target)
    held = measure.sample(t, table["v(xpll.holdp)"] - table["v(xpll.holdn)"], edges + 0.5e-9)
    errors = measure.phase_errors(offset, held, LINEAR, skip=1)

    # first pump pulse: mean vp against vref while the window is open
    pumping = (t > edges[0]) & (t < edges[0] + 2e-9) & (table["v(xpll.pump)"] > vdd / 2)
    if np.count_nonzero(pumping) < 2:
        raise MeasurementError("no pump window after the first reference edge")
    kick = float(np.mean(table["v(xpll.vp)"][pumping] - table["v(xpll.vref)"][pumping]))

    # POWER OVER THE TEN CYCLES
    span = (t >= edges[0]) & (t <= edges[-1])
    current = -np.trapezoid(table["i(vdd)"][span], t[span]) / (t[span][-1] - t[span][0])

    # REFERENCE SPUR
    # From the last whole reference cycles, scaled to N = 16 and 18 by their output frequency.
    spurs, worst = budget.spur_over_ratios(t, table["v(xpll.vp)"], kvco_p, ratio=RATIO,
                                           cycles=SPUR_CYCLES, end=edges[-1])

    return {
        "spur_dbc": spurs[worst],
        "spur_worst_ratio": worst,
        "spur_n16_dbc": spurs[16],
        "spur_n18_dbc": spurs[18],
        "spur_n20_dbc": spurs[20],
        "count_error": abs(counted - CYCLES),
        "correction_sign": measure.correction_sign(-held[0], kick, -held[-1]),
        "power_mw": 1e3 * vdd * current,
        "start_held_mv": 1e3 * float(held[0]),
        "end_held_mv": 1e3 * float(held[-1]),
        "zero_ps": 1e12 * float(offset[-1] - errors[-1]),
        "start_error_ps": 1e12 * float(errors[0]),
        "end_error_ps": 1e12 * float(errors[-1]),
        "first_kick_mv": 1e3 * kick,
        "vp_ripple_mv": 1e3 * measure.ripple(t, table["v(xpll.vp)"], *window),
        "vi_ripple_mv": 1e3 * measure.ripple(t, table["v(xpll.vi)"], *window),
        "hold_release_ps": 1e12 * hold_delay,
    }


def main():
    clock = spice.Stopwatch()
    corner = spice.Corner.from_env()
    folder = corner.folder / "cycles"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    target = RATIO * pllbench.FREF

    # KIT FLOPS FROM THE CDL
    # The whole pll with the extracted flops finds no operating point, and with them it
    # could not fit its minutes, so every deck here takes the CDL cells.
    corner = dataclasses.replace(corner, cells=spice.cdl_cells(KIT_FLOPS, folder))
    print("cycles: kit flip-flops from the CDL netlist (%s)" % spice.KIT_CDL.name, flush=True)
    spice.figure("kit_flops_cdl", 1)

    # BAND AND CODE FROM THE OSCILLATOR ALONE
    dac_slope, dac_offset, vref = pllbench.dac_transfer(corner, folder)
    vi_of = lambda code: dac_offset + dac_slope * code
    band, seen = pllbench.search_band(corner, folder, vref, vi_of(256), target, RATIO)
    jobs = [("code%d" % code, dict(band=band, vp=vref, vi=vi_of(code), ratio=RATIO))
            for code in (156, 356)]
    jobs += [("vp%d" % k, dict(band=band, vp=vref + k * VP_STEP, vi=vi_of(256), ratio=RATIO))
             for k in (-1, 1)]
    (low, _, _), (high, _, _), (slow, _, _), (fast, _, _) = pllbench.run_points(corner, folder, jobs)
    codes = np.array([156, 256, 356], dtype=float)
    frequencies = np.array([low.frequency, seen[band].frequency, high.frequency])
    if not np.all(np.diff(frequencies) > 0):
        raise MeasurementError("frequency does not rise with the DAC code")
    guess = float(np.interp(target, frequencies, codes, left=np.nan, right=np.nan))
    if not np.isfinite(guess):
        guess = codes[0] + (target - frequencies[0]) * 200 / (frequencies[2] - frequencies[0])
    per_code = float(np.interp(guess, codes[1:] - 50, np.diff(frequencies) / 100))
    value, levels = pllbench.code_for(corner, folder, vi_of(guess), guess)
    code = Code(int(round(value)), per_code)
    if code.value not in levels:
        raise MeasurementError("code %d lies outside the DAC codes simulated" % code.value)
    vi = levels[code.value]

    # PROPORTIONAL TRIM AND INTEGRAL STEP, AS IN THE SETTLING RUN
    kvco_p = (fast.frequency - slow.frequency) / (2 * VP_STEP)
    trim = modelbench.logic_trim(RATIO, band)
    print("cycles: ptrim %d from the logic's trim table at N = %d, band %d" % (trim, RATIO, band),
          flush=True)

    # WHERE THE FIRST DIVIDED EDGE FALLS
    # The divider runs from the operating point, so the reference must begin before its
    # first edge or the PFD pairs the two a cycle apart.
    # The probe and the ten cycles must hold the ring at the same instant as this run, or the
    # first reference edge lands half a ring period off, so they take its start.
    used = []
    table = run_pll(corner, folder, "edge", pll_lines(corner, band, code, vi, trim), 4.6e-9,
                    ["v(xpll.tap0)", "v(fdiv)"],
                    breaks=["stop when v(fdiv) > %.4g when time > 0.1n" % (0.8 * vdd)], used=used)
    start = used[0]
    t = table["time"]
    divided = measure.crossings(t, table["v(fdiv)"], vdd / 2, "rise")
    if divided.size == 0:
        raise MeasurementError("no divided edge within %.3g s of the start" % t[-1])
    level = tap_level(t, table["v(xpll.tap0)"], 0.3e-9)
    taps = measure.crossings(t, table["v(xpll.tap0)"], level, "rise")
    taps = taps[taps < divided[0]]
    if taps.size == 0:
        raise MeasurementError("no ring edge before the first divided edge")
    first = taps[-1] - START
    if first < 0.2e-9:
        raise MeasurementError("the first divided edge comes %.3g s after the start, too early "
                               "for the reference to lead it" % divided[0])

    # FREQUENCY WITH THE REFERENCE AND THE DETECTOR RUNNING
    # The pump is off and the logic in reset, so the ring runs at the preset alone. A probe
    # with the reference held low runs the PFD's dn on from the first divided edge and the
    # charge pump holds vp about 60 mV low, several MHz off the running loop. The ring still
    # slows by about 0.1% over the first reference period as the buffers' self-bias settles,
    # so the frequency is taken over the second.
    # Near the preset the DAC's step in frequency is not the mean of the three codes, and one
    # correction left the ring 7 MHz off at ss, beyond what the proportional path holds over
    # ten cycles. The probe is repeated until it asks for no other code, with the mean step per
    # code; the step that one correction gave overshot at ss (14.8, 7.6 and -10.2 MHz).
    vectors = ["v(refclk)", "v(xpll.tap0)", "v(fdiv)", "v(xpll.vp)", "v(xpll.vi)"]
    for probe in range(PROBES):
        stop = first + 2 * PERIOD
        name = "probe" if probe == 0 else "probe%d" % (probe + 1)
        table = run_pll(corner, folder, name, pll_lines(corner, band, code, vi, trim, first=first,
                                                       pump=False),
                        stop, vectors, start=start)
        t = table["time"]
        references = measure.crossings(t, table["v(refclk)"], vdd / 2, "rise")
        measure.reference_lead(references, measure.crossings(t, table["v(fdiv)"], vdd / 2, "rise"),
                               WINDOW)
        span = t >= stop - PERIOD
        frequency = measure.frequency(t[span], table["v(xpll.tap0)"][span],
                                      tap_level(t, table["v(xpll.tap0)"], first), least=15)
        spice.figure("probe_error_mhz" if probe == 0 else "probe%d_error_mhz" % (probe + 1),
                     (frequency - target) / 1e6)

        corrected = code.value + (target - frequency) / per_code
        if int(round(corrected)) == code.value:
            break
        value, levels = pllbench.code_for(corner, folder, vi + (corrected - code.value) * dac_slope,
                                          corrected)
        # the ring's phase at the first reference edge moves with its new frequency
        first *= 1 - (round(value) - code.value) * per_code / target
        code = Code(int(round(value)), per_code)
        if code.value not in levels:
            raise MeasurementError("code %d lies outside the DAC codes simulated" % code.value)
        vi = levels[code.value]
    spice.figure("probes", probe + 1)

    # TEN CYCLES FROM THAT STATE
    # rst_n rises a quarter period after the last rising edge in reset, a quarter period clear
    # of the falling edge on which the logic releases the PFD hold, and the figures check from
    # the waveform that hold falls on that edge.
    release = first + (RESET_EDGES - 0.75) * PERIOD
    vectors = ["v(refclk)", "v(xpll.tap0)", "v(xpll.holdp)", "v(xpll.holdn)", "v(xpll.vp)",
               "v(xpll.vi)", "v(xpll.vref)", "v(xpll.pump)", "v(fdiv)", "i(vdd)", "v(rst_n)",
               "v(hold)"]
    stop = first + (CYCLES - 0.75) * PERIOD + 0.05e-9
    table = run_pll(corner, folder, "cycles",
                    pll_lines(corner, band, code, vi, trim, first=first, release=release), stop,
                    vectors, start=start)
    for name, value in ten_cycle_figures(table, first, vdd, target, kvco_p).items():
        spice.figure(name, value)
    spice.figure("band", band)
    spice.figure("preset_code", code.value)
    spice.figure("ki", pllbench.integral_gain(code.per_code))
    spice.figure("ptrim", trim)
    spice.figure("fit_kvco_p_mhz_per_v", kvco_p / 1e6)
    clock.close()


if __name__ == "__main__":
    main()
