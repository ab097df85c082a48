"""The loop model's parameters measured from the blocks at the corner, and the model's runs.

Shared by the model bench, which measures and runs the model at every ratio, and the loop
bench, which starts the model from its settling run's state and compares the two.
"""

import dataclasses
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from howl import fitshare, measure, modelfit, pllbench, spice, transfer
from howl import pump as detector
from howl import pumpchain
from howl.measure import MeasurementError, NotLocked
from howl.pfd import effective_window
from howl.pfddecks import PASSES, RESOLUTION, measure_pump, search

MODEL = spice.ROOT / "build" / "model" / "verilator" / "loopmodel"
RATIOS = (16, 18, 20)
FREF = pllbench.FREF
TREF = 1 / FREF
CLAMP_LOW, CLAMP_HIGH, MID_CODE = pllbench.CLAMP_LOW, pllbench.CLAMP_HIGH, 256

# OSCILLATOR POINTS
BAND_POINTS = (0, 8, 16, 24, 31)
BAND_STOP = 2.6e-9           # six whole periods after the settling nanosecond at band 0
VP_STEP = 0.05
# The drift is fitted along both diagonals of temperature and supply, as (temp, vdd) pairs
# from the cold end to the hot end.
DIAGONALS = {"drift_rel": ((0.0, 0.735), (100.0, 0.665)),
             "drift_cross_rel": ((0.0, 0.665), (100.0, 0.735))}
TARGET = 5.0e9

# DETECTOR PATH
# Offsets of the chain decks, s, around the detector's zero. The inner four give the
# small-signal slope, the rest the pump's compression out to the 25 ps of a settling start.
# Each change stays below a quarter of the 200 ps tap period, as the tap's edges need.
PUMP_OFFSETS = np.array([-2, 2, -0.5, 0.5, -5, 5, -8, 8, 15, 25, -15, -25]) * 1e-12
INNER = 4
CEILING_OFFSETS = np.array([25, 10, -10, -25]) * 1e-12   # the whole tail steered at the ends
CEILING_CODE = 15
COMPARATOR_PAIRS = (("input", "Nina"), ("latch_n", "Nlna"), ("latch_p", "Nlpa"),
                    ("precharge", "Nrsa"))
# The search stops once every edge is bracketed within its resolution. With the junction
# geometry two passes left the narrow window at ss between 50 and 100 ps.
PFD_PASSES = PASSES
# Two keep the sign-off run's first wave (oscillator, quadrature and model benches at three
# corners) near the load under which the oscillator and quadrature benches fit their minutes.
FIT_WORKERS = 2              # ngspice processes at once in the block fits

# DAC BUFFER AND TAIL FILTER
DAC_STEP = (256, 272)        # one bit changes, so the ladder moves in one edge
DAC_STOP = 60e-9
DAC_AT = 10e-9
TAIL_LEVEL = 0.75            # tail node held at this share of vdd, about where the ring holds it
TAIL_STEP = 1e-6             # added to the 20 uA bias input
FILTER_AT = 1e9              # Hz, where R C2 of about 44 ps gives a quarter radian
TAIL_RUNS = {"tail_fast": (1, 20e-9, 1e-6, 100e-12), "tail_slow": (0, 1e-6, 14e-6, 20e-9)}

# VREF RECOVERY
# Eight pulses of about the pump's window and of a settling start's charge (0.08 pC each), then
# 40 reference cycles of recovery.
REFERENCE_PULSES = 8
REFERENCE_CURRENT = 80e-6
REFERENCE_FIRST = 5e-9
REFERENCE_DELAY = 0.13e-9
REFERENCE_WIDTH = 1e-9
REFERENCE_STOP = 200e-9
REFERENCE_STEP = 10e-12
REFERENCE_EDGE = 20e-12

# MODEL RUNS
SWEEP = np.geomspace(1e6, 50e6, 14)
PM_AMP = 1e-12
PM_AMP_SMALL = 0.4e-12       # the peak again, below the loop's own phase-error rms (DR9)
# With 2000 cycles a point the phase noise moved single points of the sweep by about 0.5 dB, and
# the largest of them read 1.68 dB at N = 20, tt; with 20000 two seeds gave 0.87 and 0.91 dB.
PM_PERIODS = 100             # whole modulation periods a run, at least PM_CYCLES_LEAST cycles
PM_CYCLES_LEAST = 20000
QUIET_CYCLES = 4000
SETTLE_CYCLES = 500          # after the lock flag, before the modulation
LOCK_CYCLES = 5000           # 20 us, twice the lock-time limit
HOLD_CYCLES = 12500          # 50 us after the first lock, well past the tail filter's drift
MODEL_SECONDS = 120          # a model run that takes longer has hung


def ratio_select(ratio):
    return {16: 0, 18: 1, 20: 2}[ratio]


# DECKS OF THIS BENCH

def dac_step_deck(corner, name, load):
    """DAC, buffer and bias, one code bit stepped, vi loaded by the ring's integral varactor.

    The step runs at 4 ps, since nothing in the deck switches faster than the code edge.
    """
    vdd = corner.vdd
    before, after = DAC_STEP
    lines = ["Vdd vdd 0 {vdd}", "Iib vdd ibias 20u",
             "xbias vdd 0 ibias iband icp idac ivr tapl taph vref bias",
             "Nbandload iband iband vdd vdd pmos_lvt l=80n nfin=32", "Rcp icp 0 1k", "Rvr ivr 0 1k",
             "xdref vdd 0 ibias tapl taph vrefl vrefh dacref",
             "xdac vdd 0 vrefl vrefh %s vdac dac" % " ".join("code%d" % i for i in range(9)),
             "xdbuf vdd 0 idac vdac vi dacbuf",
             "Cvar vi 0 %.6g" % load]
    for i, (a, b) in enumerate(zip(pllbench.bits(before, 9), pllbench.bits(after, 9))):
        if a == b:
            lines += ["Vcode%d code%d_src 0 %g" % (i, i, vdd * a)]
        else:
            lines += ["Vcode%d code%d_src 0 pwl(0 %g %g %g %g %g)"
                      % (i, i, vdd * a, DAC_AT, vdd * a, DAC_AT + 20e-12, vdd * b)]
        lines.append("Rcode%d code%d_src code%d 1k" % (i, i, i))
    return corner.preamble("model bench: dac buffer step") + "\n".join(lines) + """
.options klu
.tran 4p %g 0 4p
.control
run
%s.endc
.end
""" % (DAC_STOP, spice.wrdata(name + ".txt", ["v(vi)"]))


def tail_deck(corner, name, fast, at, stop, step):
    """Bias and band bank alone, the bias input raised by TAIL_STEP at `at`.

    The step moves the mirror's diode at once and the tail gate through the filter, so the
    tail current settles with the filter's time constant. Nothing switches in this deck, so
    the largest step is a fiftieth of the time constant rather than the 2 to 4 ps of the
    clocked decks; at 2 ps the slow filter would take seven million points.
    """
    vdd = corner.vdd
    lines = ["Vdd vdd 0 {vdd}",
             "Iib vdd ibias pwl(0 20u %g 20u %g %g)" % (at, at + 1e-9, 20e-6 + TAIL_STEP),
             "xbias vdd 0 ibias iband icp idac ivr vrefl vrefh vref bias",
             "Rcp icp 0 1k", "Rdac idac 0 1k", "Rvr ivr 0 1k",
             "xtref vdd 0 ibias iband itail tailref",
             "xbank vdd 0 itail band0 band1 band2 band3 band4 fast tail bandbank",
             "Vtail tail 0 %g" % (TAIL_LEVEL * vdd)]
    lines += pllbench.static_inputs("band", 16, 5, vdd)
    lines += pllbench.static_net("fast", fast, vdd)
    # The 1 Gohm shunt lets the operating point converge with fast low at ff, where gmin and
    # source stepping failed. Beside the 100 kohm filter it moves the gate by about 0.01%.
    # KLU found no operating point with the regulated tail mirrors; the sparse solver does.
    return corner.preamble("model bench: tail filter, fast %d" % fast) + "\n".join(lines) + """
.options rshunt=1e9
.tran %g %g 0 %g
.control
run
%s.endc
.end
""" % (step, stop, step, spice.wrdata(name + ".txt", ["i(vtail)"]))


def reference_current(t):
    """The current train of the vref deck at the instants t."""
    t = np.asarray(t, dtype=float)
    current = np.zeros_like(t)
    for pulse in range(REFERENCE_PULSES):
        start = REFERENCE_FIRST + pulse * TREF + REFERENCE_DELAY
        current += REFERENCE_CURRENT * np.interp(
            t, [start, start + REFERENCE_EDGE, start + REFERENCE_WIDTH,
                start + REFERENCE_WIDTH + REFERENCE_EDGE],
            [0, 1, 1, 0], left=0, right=0)
    return current


def reference_deck(corner, name):
    """Bias and filter, a train of pump-sized current pulses into vp, which return through
    the filter into vref."""
    vdd = corner.vdd
    times = sorted({0.0} | {REFERENCE_FIRST + pulse * TREF + REFERENCE_DELAY + offset
                            for pulse in range(REFERENCE_PULSES)
                            for offset in (0, REFERENCE_EDGE, REFERENCE_WIDTH,
                                           REFERENCE_WIDTH + REFERENCE_EDGE)})
    points = " ".join("%.6g %.6g" % (time, value)
                      for time, value in zip(times, reference_current(times)))
    lines = ["Vdd vdd 0 {vdd}", "Iib vdd ibias 20u",
             "xbias vdd 0 ibias iband icp idac ivr vrefl vrefh vref bias",
             "Nbandload iband iband vdd vdd pmos_lvt l=80n nfin=32",
             "Rcp icp 0 1k", "Rdac idac 0 1k", "Rvr ivr 0 1k",
             "xfilt vp vref pfilter",
             "Ipump 0 vp pwl(%s)" % points]
    return corner.preamble("model bench: vref recovery") + "\n".join(lines) + """
.options klu
.tran %g %g 0 %g
.control
run
%s.endc
.end
""" % (REFERENCE_STEP, REFERENCE_STOP, REFERENCE_STEP,
       spice.wrdata(name + ".txt", ["v(vref)", "v(vp)"]))


def reference_parameters(corner, folder, log=None):
    """vref_cap, vref_gm and vref_gi of vref's recovery after the pump's pulses.

    log, when given, takes prop_ratio: the first pulse's proportional correction as the ring
    sees it over that of the pump and filter alone.
    """
    name = "vref"
    spice.run(reference_deck(corner, name), name, folder / name)
    wave = spice.read_table(folder / name / (name + ".txt"), ["time", "v(vref)", "v(vp)"])
    if log is not None:
        log["prop_ratio"] = modelfit.proportional_ratio(wave["time"], wave["v(vp)"],
                                                        wave["v(vref)"], REFERENCE_FIRST, TREF)
    grid = np.linspace(REFERENCE_FIRST, REFERENCE_FIRST + TREF, 2001)
    pulse_area = np.trapezoid(np.interp(grid, wave["time"], wave["v(vp)"] - wave["v(vref)"]), grid)
    t = np.arange(0.0, REFERENCE_STOP, REFERENCE_STEP)
    level = np.interp(t, wave["time"], wave["v(vref)"])
    before = (t > REFERENCE_FIRST - 1e-9) & (t < REFERENCE_FIRST)
    level -= np.mean(level[before])
    current = reference_current(t)

    # first guess of the capacitance from the first pulse, before the buffer responds
    first = REFERENCE_FIRST + REFERENCE_DELAY + REFERENCE_WIDTH + 2 * REFERENCE_EDGE
    rise = np.interp(first, t, level)
    if not rise > 0:
        raise MeasurementError("vref does not rise with the first pulse")
    guess = REFERENCE_CURRENT * REFERENCE_WIDTH / rise
    found = modelfit.reference_fit(t, current, level, guess, pulse_area, TREF)
    return dict(zip(("vref_cap", "vref_gm", "vref_gi"), found))


def filter_deck(corner):
    """The filter alone, driven by an AC current at 1 GHz, where R and C2 both show."""
    return corner.preamble("model bench: filter") + """xfilt vp vref pfilter
Vref vref 0 0
Itest 0 vp dc 0 ac 1
.control
ac lin 1 %g %g
let admittance = 1 / v(vp)
let resistance = 1 / real(admittance)
let capacitance = imag(admittance) / (2 * pi * %g)
echo resistance = $&resistance
echo capacitance = $&capacitance
.endc
.end
""" % (FILTER_AT, FILTER_AT, FILTER_AT)


# MEASUREMENTS

def oscillator_parameters(corner, folder, log, pool, ring=None):
    """DAC transfer, band table, varactor gains, divider delay, drift, DAC buffer and tail.

    Every deck runs in pool. ring, when given, holds the band, f0, cvi, kvp_rel, kvi_rel,
    kvi2_rel and div_delay of a fit that the caller has made, and its points are not run again.
    """
    found = {}

    # DAC TRANSFER, ONE OPERATING POINT A CODE
    codes = (CLAMP_LOW, MID_CODE, CLAMP_HIGH)
    runs = [pool.submit(pllbench.dac_levels, corner, folder / "dac", (code,)) for code in codes]
    levels = {}
    for code, run in zip(codes, runs):
        vi, vref = run.result()
        levels[code] = float(vi[0])
    found.update(vref=vref, vi_low=levels[CLAMP_LOW], vi_mid=levels[MID_CODE],
                 vi_high=levels[CLAMP_HIGH])
    if not found["vi_low"] < found["vi_mid"] < found["vi_high"]:
        raise MeasurementError("vi does not rise over codes 32, 256 and 479")

    def start(name, **arguments):
        return pool.submit(pllbench.run_oscillator, corner, folder / name, name, **arguments)

    def frequency(run):
        return run.result()[0].frequency

    # BAND TABLE
    runs = [start("band%02d" % band, band=band, vp=vref, vi=found["vi_mid"], stop=BAND_STOP)
            for band in BAND_POINTS]
    frequencies = [frequency(run) for run in runs]
    table, residual = modelfit.band_table(BAND_POINTS, frequencies)
    found.update(("band_hz_%02d" % band, f) for band, f in enumerate(table))
    log["band_fit_residual_pct"] = 100 * residual

    # GAINS AT THE BAND THAT GIVES 5.0 GHZ, or the caller's own fit of the ring at its band
    if ring is None:
        band = int(np.argmin(np.abs(table - TARGET)))
        centre = start("centre", band=band, vp=vref, vi=found["vi_mid"], stop=5.0e-9,
                       divider=True, steps=(("vp", 2.2e-9), ("vi", 3.6e-9)))
        vp_low = start("vp_low", band=band, vp=vref - VP_STEP, vi=found["vi_mid"])
        vp_high = start("vp_high", band=band, vp=vref + VP_STEP, vi=found["vi_mid"])
        vi_low = start("vi_low", band=band, vp=vref, vi=found["vi_low"])
        vi_high = start("vi_high", band=band, vp=vref, vi=found["vi_high"])
        centre, (_, cvi), _ = centre.result()
        f0 = centre.frequency
        vp_low, vp_high, vi_low, vi_high = map(frequency, (vp_low, vp_high, vi_low, vi_high))
        kvi2, kvi, _ = np.polyfit(np.array([found["vi_low"], found["vi_mid"], found["vi_high"]])
                                  - found["vi_mid"], [vi_low, f0, vi_high], 2)
        found.update(kvp_rel=(vp_high - vp_low) / (2 * VP_STEP) / f0, kvi_rel=kvi / f0,
                     kvi2_rel=kvi2 / f0, div_delay=centre.divider_delay)
    else:
        band, f0, cvi = ring["band"], ring["f0"], ring["cvi"]
        found.update((key, ring[key]) for key in ("kvp_rel", "kvi_rel", "kvi2_rel", "div_delay"))
    if not (found["kvp_rel"] > 0 and found["kvi_rel"] > 0):
        raise MeasurementError("frequency does not rise with vp and vi")
    log.update(band_5g0=band, f_5g0_ghz=f0 / 1e9, band_table_error_pct=100 * (table[band] / f0 - 1),
               kvco_p_mhz_per_v=found["kvp_rel"] * f0 / 1e6,
               kvco_i_mhz_per_v=found["kvi_rel"] * f0 / 1e6, cvi_ff=cvi * 1e15)

    # TAIL BYPASS
    # The leakage into the tail gate drops across the filter resistor only while the bypass is
    # open, and the bank's replica gives the reference the same drop; the ring's shift between
    # fast high and low is what the two leave. The node shunts of the other decks draw about as
    # much as that leakage, so this pair runs without them.
    pair = {fast: start("fast%d" % fast, band=band, vp=vref, vi=found["vi_mid"], stop=BAND_STOP,
                        fast=bool(fast), shunt=False) for fast in (0, 1)}
    found["fast_rel"] = frequency(pair[1]) / frequency(pair[0]) - 1
    log["fast_shift_pct"] = 100 * found["fast_rel"]

    found.update(drift_parameters(start, band, f0))
    log["drift_code"] = preset_code()

    # DAC BUFFER INTO THE INTEGRAL VARACTOR
    name = "dacstep"
    pool.submit(spice.run, dac_step_deck(corner, name, cvi), name, folder / name).result()
    wave = spice.read_table(folder / name / (name + ".txt"), ["time", "v(vi)"])
    found["dac_tau"] = modelfit.time_constant(wave["time"], wave["v(vi)"], DAC_AT + 10e-12)

    # TAIL FILTER WITH FAST HIGH AND LOW
    for name, (fast, at, stop, step) in TAIL_RUNS.items():
        pool.submit(spice.run, tail_deck(corner, name, fast, at, stop, step), name,
                    folder / name).result()
        wave = spice.read_table(folder / name / (name + ".txt"), ["time", "i(vtail)"])
        # The regulated mirrors of the tail reference and the band bank put a fast pole ahead
        # of the gate's, which the dead time takes up with the bypass closed. With it open the
        # pole and the leakage replica's own lead are tens of ns against microseconds, a few
        # parts in a thousand of the fit, so that step is fitted without a dead time.
        found["tail_tau_fast" if fast else "tail_tau"] = modelfit.time_constant(
            wave["time"], wave["i(vtail)"], at + 1e-9, delay=bool(fast))

    # FILTER RESISTOR
    text = pool.submit(spice.run, filter_deck(corner), "filter", folder / "filter").result()
    values = spice.measures(text, ["resistance", "capacitance"])
    found["r_filter"], found["c_filter"] = values["resistance"], values["capacitance"]
    if not (found["r_filter"] > 0 and found["c_filter"] > 0):
        raise MeasurementError("the filter gives R %.3g and C %.3g" % (found["r_filter"],
                                                                       found["c_filter"]))
    return found


def drift_parameters(start, band, f0, stop=BAND_STOP):
    """Relative frequency change along each diagonal of temperature and supply at one band.

    The integrator holds a code through the drift, so the DAC stays in the deck at the logic's
    preset code and its own change with supply and temperature is counted. start(name,
    **arguments) submits one oscillator run.
    """
    code = preset_code()
    runs = {}
    for key, ends in DIAGONALS.items():
        runs[key] = [start("%s_%s" % (key, side), band=band, vp=vdd / 2, vi=None, code=code,
                           temp=temp, vdd=vdd, stop=stop)
                     for side, (temp, vdd) in zip(("cold", "hot"), ends)]
    found = {}
    for key, (cold, hot) in runs.items():
        found[key] = (hot.result()[0].frequency - cold.result()[0].frequency) / f0
    return found


def detector_parameters(corner, folder, log, pool):
    """Hold slope, pump areas, tanh scale, trim ratios, pump window, comparator offset, kT/C.

    Every deck runs in pool, in a folder of its own.
    """
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = corner.netlist.read_text(errors="replace")
    found = {}

    def start(job, name, *arguments, **options):
        own = dataclasses.replace(corner, folder=folder / name)
        return pool.submit(job, own, netlist_text, *arguments, **options)

    # COARSE SWEEP UNTIL IT STRADDLES THE DETECTOR'S ZERO
    centre = pumpchain.ZERO_GUESS.get(corner.name, pumpchain.ZERO_GUESS["tt"])
    level = pumpchain.SHARE_GUESS.get(corner.name, pumpchain.SHARE_GUESS["tt"])
    for attempt in range(3):
        name = "coarse%d" % attempt
        coarse = start(pumpchain.run_chain, name, pumpchain.COARSE + centre, name, level).result()
        level = float(coarse["level"][-1])
        held = coarse["held"]
        if held.min() < 0 < held.max():
            break
        centre += -pumpchain.RECENTRE if held.min() > 0 else pumpchain.RECENTRE
    else:
        raise MeasurementError("the coarse sweep never straddled the detector's zero")
    order = np.argsort(held)
    zero_source = float(np.interp(0.0, held[order], (pumpchain.COARSE + centre)[order]))

    # PUMP AT CODE 8, N = 20 WITH THE COMPRESSION, N = 16 SMALL SIGNAL
    runs = {20: start(pumpchain.run_chain, "pump20", PUMP_OFFSETS + zero_source, "pump20",
                      level, ratio=20).result()}
    level = float(runs[20]["level"][-1])
    runs[16] = start(pumpchain.run_chain, "pump16", PUMP_OFFSETS[:INNER] + zero_source,
                     "pump16", level, ratio=16)
    inner = slice(0, INNER)
    slope, _ = detector.detector_gain(runs[20]["errors"], runs[20]["held"], pumpchain.LINEAR)
    area, pump_zero = pumpchain.slope_and_zero(runs[20], inner)
    found["hold_slope"] = slope
    found["pump_area_n20"] = area
    scale, _ = modelfit.tanh_scale(runs[20]["errors"], runs[20]["area"], area)
    found["pump_scale"] = scale
    found["pump_start"] = float(np.mean(runs[20]["starts"] - runs[20]["references"]))
    found["pump_width"] = float(np.mean(runs[20]["stops"] - runs[20]["starts"]))

    # TRIM ENDS AND THE BOW BETWEEN THEM
    pump_source = zero_source + pump_zero - float(np.mean(runs[20]["errors"][inner]
                                                          - PUMP_OFFSETS[inner]))
    trims = {code: start(pumpchain.run_chain, "trim%d" % code, pumpchain.SPREAD + pump_source,
                         "trim%d" % code, level, code=code) for code in (0, 15, detector.BOW_CODE)}
    ratios = {code: pumpchain.slope_and_zero(trims[code].result())[0] / area for code in trims}
    found["trim_low"], found["trim_high"] = ratios[0], ratios[15]
    found["trim_bow"] = detector.trim_bow(ratios[detector.BOW_CODE], ratios[15])
    trims = {code: trims[code].result() for code in trims}
    # LEVELS THAT HOLD THE LARGEST PULSES, where the output mirrors run out of headroom
    ceiling = pumpchain.run_chain(corner, netlist_text, CEILING_OFFSETS + pump_source, "ceiling",
                                  level, code=CEILING_CODE)
    rest = float(np.interp(ceiling["references"][0], ceiling["t"], ceiling["wave"]["v(vref)"]))
    found["pump_high"], found["pump_low"] = modelfit.pump_levels(ceiling["area"], rest,
                                                                 found["pump_width"])
    found["share_low"] = modelfit.share_ratio(trims[0]["held"], trims[0]["shared"],
                                              runs[20]["held"][inner], runs[20]["shared"][inner])

    # COMPARATOR OFFSET SIGMA AT THE HELD DIFFERENTIAL
    # The comparator strobes on the hold nodes ahead of the share, so its offset reaches the
    # held voltage undivided, at the hold common mode.
    hold_common = float(np.mean(runs[20]["common"][inner]))
    subckt = pumpchain.subckt_text(netlist_text, "comparator")
    nominal = start(pumpchain.comparator_offset, "offset", hold_common, None, "offset")
    shifts = {pair: start(pumpchain.comparator_offset, "offset_" + pair, hold_common, device,
                          "offset_" + pair) for pair, device in COMPARATOR_PAIRS}
    nominal = nominal.result()
    sensitivity, fins = {}, {}
    for pair, device in COMPARATOR_PAIRS:
        shifted = shifts[pair].result()
        sensitivity[pair] = (shifted - nominal) / pumpchain.SHIFT
        fins[pair] = pumpchain.fins_of(subckt, device)
    sigma = detector.offset_sigma(sensitivity, fins)

    # PUMP'S OWN ZERO AT THE TRIM TABLE'S CODES
    # DC decks with one pair or mirror device shifted at a time; the share multiplies the zero
    # at the pair by its attenuation on the way to the hold node.
    codes = sorted({code for table in detector.table_codes(PACKAGE.read_text()).values()
                    for code in table})
    gate_common = float(np.mean(runs[20]["gate_common"][inner]))
    moves = pumpchain.zero_sensitivities(
        corner, netlist_text, gate_common, codes, folder / "pumpzero",
        submit=lambda job, *arguments: pool.submit(job, *arguments))
    pump_fins = pumpchain.device_fins(pumpchain.subckt_text(netlist_text, "gmpump"))
    attenuation = np.polyfit(runs[20]["shared"], runs[20]["held"], 1)[0]
    for code in codes:
        pair = pumpchain.zero_sigma(moves[code], {device: pump_fins.get(device, 0)
                                                  for device in moves[code]})
        held = pair * attenuation * (found["share_low"] if code < 8 else 1.0)
        log["pump_offset_pair_code%d_mv" % code] = pair * 1e3
        log["pump_offset_sigma_code%d_mv" % code] = held * 1e3

    # Both offsets are zero in every normal run; the spur runs set them at three sigma.
    found["cmp_offset"] = 0.0
    found["pump_offset"] = 0.0

    # kT/C OF THE TWO HOLD NODES, DIFFERENTIAL
    common = float(np.mean(runs[20]["common"][inner]))
    tap_load = start(pumpchain.capacitance, "tapload", "inp", False, common, "tapload").result()
    ktc = detector.ktc(corner.temp, tap_load)
    found["hold_noise"] = np.sqrt(2) * ktc
    runs[16] = runs[16].result()
    found["pump_area_n16"] = pumpchain.slope_and_zero(runs[16], inner)[0]

    # VREF RECOVERY AFTER THE PUMP'S PULSES
    found.update(reference_parameters(corner, folder, log))
    log.update(kpd_mv_per_ps=slope * 1e-12 * 1e3, attenuation=attenuation,
               cmp_offset_sigma_mv=sigma * 1e3, ktc_mv=ktc * 1e3,
               g_n20_per_mhz_per_v=pumpchain.gain_per_kvco(area, 20))
    return found


def pfd_parameters(corner, folder, pool):
    """Dead-zone windows and pump currents; the pump sweep runs in a folder of its own beside
    the search."""
    folder.mkdir(parents=True, exist_ok=True)
    currents = pool.submit(measure_pump, dataclasses.replace(corner, folder=folder / "pump"))
    data, _ = pool.submit(search, dataclasses.replace(corner, folder=folder),
                          passes=PFD_PASSES).result()
    currents = currents.result()
    windows = {}
    for wide in (0, 1):
        chosen = data["wide"] == wide
        windows[wide] = min(effective_window(data["skew"][chosen], data["up"][chosen],
                                             data["dn"][chosen], sign, RESOLUTION)
                            for sign in (1, -1))
    return {"da_eff": windows[0], "d_eff": windows[1], "cp_up": currents["cp_up_ua"] * 1e-6,
            "cp_dn": currents["cp_dn_ua"] * 1e-6}


def fit_workers(environment=os.environ):
    """ngspice processes at once in the block fits, FIT_WORKERS unless HOWL_FIT_WORKERS is set."""
    text = environment.get("HOWL_FIT_WORKERS", "").strip()
    if not text:
        return FIT_WORKERS
    if not text.isdigit() or int(text) < 1:
        raise MeasurementError("HOWL_FIT_WORKERS must be a whole number from 1, not %r" % text)
    return int(text)


def measure_blocks(corner, folder, parallel=True, ring=None, share=None):
    """Every fitted parameter of the model at the corner, and the side figures of the fits.

    With parallel the oscillator, detector and PFD fits run side by side and their independent
    decks run fit_workers() at a time; without, one deck at a time. ring is passed to
    oscillator_parameters. With share (a folder, fitshare.store), the detector and PFD groups
    are fitted once for every bench of the run that asks at this corner.
    """
    folder = Path(folder)
    parameters, log = {}, {}
    failures = []

    def shared(group, job):
        if share is None:
            return job(log)
        own = {}
        found, side, fitted = fitshare.once(share, group, lambda: (job(own), own))
        print("model: %s fits %s" % (group, "made and stored for the run" if fitted
                                      else "read from the run's store"), flush=True)
        log.update(side)
        return found

    def guarded(job):
        try:
            parameters.update(job())
        except Exception as error:    # raised again below, after the other groups end
            print("model: a group of block fits failed: %s" % error, flush=True)
            failures.append(error)

    with ThreadPoolExecutor(max_workers=fit_workers() if parallel else 1) as pool:
        # the detector's chain decks take longest, so they are queued first
        groups = (lambda: shared("detector", lambda side: detector_parameters(
                      corner, folder / "detector", side, pool)),
                  lambda: shared("pfd", lambda side: pfd_parameters(corner, folder / "pfd", pool)),
                  lambda: oscillator_parameters(corner, folder / "oscillator", log, pool, ring))
        if parallel:
            sides = [threading.Thread(target=guarded, args=(group,)) for group in groups]
            for side in sides:
                side.start()
            for side in sides:
                side.join()
        else:
            for group in groups:
                guarded(group)
    if failures:
        raise failures[0]
    return parameters, log


# LOGIC SETTINGS AND THE BUDGET

PACKAGE = spice.ROOT / "rtl" / "pllctl_pkg.sv"


def logic_settings(path=PACKAGE):
    """KI, KF, KP and the three trim registers at their reset values in the logic's package."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing %s" % path)
    text = path.read_text(errors="replace")
    found = {}
    for name in ("KI", "KF", "KP", "TRIM16", "TRIM18", "TRIM20"):
        match = re.search(r"localparam\s+logic\s*\[\d+:0\]\s*%s_RESET\s*=\s*\d+'([dh])([0-9A-Fa-f_]+)\s*;"
                          % name, text)
        if not match:
            raise MeasurementError("%s: no %s_RESET" % (path, name))
        found[name.lower()] = int(match.group(2).replace("_", ""),
                                  10 if match.group(1) == "d" else 16)
    return found


def preset_code(path=PACKAGE):
    """The DAC code that the logic presets the integrator to, from WORD_MID in its package."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing %s" % path)
    match = re.search(r"localparam\s+logic\s*\[15:0\]\s*WORD_MID\s*=\s*16'd(\d+)\s*;",
                      path.read_text(errors="replace"))
    if not match:
        raise MeasurementError("%s: no WORD_MID" % path)
    code = int(match.group(1)) >> 7
    if not CLAMP_LOW <= code <= CLAMP_HIGH:
        raise MeasurementError("%s: preset code %d lies outside the clamps" % (path, code))
    return code


def trim_code(settings, ratio, band):
    """ptrim code of the logic's trim table at a ratio and band, keyed on band[2:1]."""
    if "trim%s" % ratio not in settings:
        raise MeasurementError("no trim register for ratio %r" % ratio)
    if not 0 <= band <= 31:
        raise MeasurementError("band %r is out of range" % band)
    return (settings["trim%d" % ratio] >> (4 * ((band >> 1) & 3))) & 0xF


def logic_trim(ratio, band, path=PACKAGE):
    """ptrim code that the logic takes at a ratio and band, from its trim table at reset."""
    return trim_code(logic_settings(path), ratio, band)


# The comparator's decision of a sample enters the integrator at the next clock edge and the
# modulator's code one edge later, so the DAC moves two cycles after the pump's pulse, one more
# than a/(z - 1) has it.
INTEGRAL_LATENCY = 1
VREF_CYCLES = 2000           # cycles of vref's excursion after a pulse that the budget keeps
VREF_POINTS = 4001           # samples of the pulse's own cycle


def vref_shares(parameters, cycles=VREF_CYCLES):
    """vref's excursion over each cycle after a pump pulse, as a share of the pulse's area.

    The model's vref buffer is driven by a pulse of unit area on vp, area/r_filter over the
    pump's window, from rest; cycle 0 is the pulse's own, from its reference edge.
    """
    from scipy.linalg import expm
    from scipy.signal import lsim

    capacitance, conductance, integral = (parameters[key] for key in
                                          ("vref_cap", "vref_gm", "vref_gi"))
    resistance, start, width = (parameters[key] for key in
                                ("r_filter", "pump_start", "pump_width"))
    if not all(value > 0 for value in (capacitance, conductance, integral, resistance, width)):
        raise MeasurementError("vref's parameters and the pump's window must be positive")
    if not 0 <= start < start + width <= TREF:
        raise MeasurementError("the pump's window does not lie within a reference cycle")
    system = modelfit.reference_state(capacitance, conductance, integral)
    t = np.linspace(0.0, TREF, VREF_POINTS)
    current = np.where((t >= start) & (t <= start + width), 1 / (resistance * width), 0.0)
    _, level, state = lsim(system, current, t)
    shares = [np.trapezoid(level, t)]
    a = system[0]
    step = expm(a * TREF)
    area = np.linalg.solve(a, step - np.eye(2))[0]
    x = state[-1]
    for _ in range(cycles - 1):
        shares.append(float(area @ x))
        x = step @ x
    return np.array(shares)


def lock_band(parameters, folder, ratio=20):
    """Band and trim code that the logic locks at on the model, noise off."""
    figures = run_model(model_arguments(parameters, mode="lock", seed=1, noise=0, ratio=ratio,
                                        cycles=LOCK_CYCLES), folder, "setting%d" % ratio)
    for key in ("locked", "band", "ptrim"):
        if key not in figures:
            raise MeasurementError("setting%d: the model printed no %s" % (ratio, key))
    if figures["locked"] != 1:
        raise NotLocked("N = %d: no lock with the noise off" % ratio)
    return int(figures["band"]), int(figures["ptrim"])


def budget_loop(parameters, side, settings, ratio=20, rms=None, band=None):
    """The budget's Loop at 5.0 GHz from the model's fitted parameters and the logic's settings.

    band is the band that the model locks at; without it the band nearest 5.0 GHz at mid code.
    G is the model's small-signal pump area at the band's trim code, and vref's excursion after
    each pulse adds to it as in the model's ring. The integral path reaches the ring through the
    model's DAC, with its time constant and the logic's latency.
    """
    from howl import budget

    if band is None:
        f0 = side["f_5g0_ghz"] * 1e9
        band = int(side["band_5g0"])
    else:
        f0 = parameters["band_hz_%02d" % band]
    lsb = (parameters["vi_high"] - parameters["vi_low"]) / (CLAMP_HIGH - CLAMP_LOW)
    a, b = parameters["kvi2_rel"], parameters["kvi_rel"]
    need = TARGET / f0 - 1
    dv = need / b if a == 0 else (-b + np.sqrt(b * b + 4 * a * need)) / (2 * a)
    code = int(round(MID_CODE + dv / lsb))
    kvco_p = parameters["kvp_rel"] * f0
    kvco_i = (b + 2 * a * dv) * f0
    ptrim = trim_code(settings, ratio, band)
    gain = (parameters["pump_area_n20"] * detector.trim_ratio(ptrim, parameters["trim_low"],
                                                              parameters["trim_high"],
                                                              parameters["trim_bow"])
            * kvco_p / (ratio * FREF))
    return budget.Loop(gain=gain, integral_step=settings["ki"] / 256 * kvco_i * lsb,
                       dac_lsb=lsb, hold_slope=parameters["hold_slope"], band=band,
                       code=int(np.clip(code, CLAMP_LOW, CLAMP_HIGH)), ratio=ratio,
                       phase_error_rms=rms, kvco_p=kvco_p, kvco_i=kvco_i, ptrim=ptrim,
                       vref_shares=tuple(vref_shares(parameters)), dac_tau=parameters["dac_tau"],
                       integral_latency=INTEGRAL_LATENCY)


def relative_error_pct(estimate, measured):
    """|estimate - measured| over measured, in percent."""
    if not (np.isfinite(estimate) and np.isfinite(measured) and measured > 0 and estimate > 0):
        raise MeasurementError("bandwidths %r and %r must be positive and finite"
                               % (estimate, measured))
    return float(100 * abs(estimate - measured) / measured)


def noise_from_budget(corner, folder, parameters, side, settings, band=None):
    """ring_jitter, ref_jitter and hold_noise from the budget's own noise decks, with the
    integral path linearised at the budget's own phase-error rms, and the decks' results."""
    from howl import budget

    loop = budget_loop(parameters, side, settings, band=band)
    decks = budget.gather(corner, folder, loop)
    result = budget.estimate(corner, folder, loop, decks)
    return {key: result[key] for key in ("ring_jitter", "ref_jitter", "hold_noise")}, decks


def jitter_estimate(corner, folder, parameters, side, settings, rms, decks, band=None):
    """The budget's total jitter in s, its lines in ps and its whole result, linearised at the
    model's rms.

    No deck of the budget depends on the rms, so the decks of noise_from_budget are reused.
    """
    from howl import budget

    if decks is None:
        raise MeasurementError("no budget decks from the noise step to reuse")
    Path(folder).mkdir(parents=True, exist_ok=True)
    result = budget.estimate(corner, folder, budget_loop(parameters, side, settings, rms=rms,
                                                         band=band), decks)
    return result["total_ps"] * 1e-12, result["lines_ps"], result


# MODEL RUNS

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def run_model(arguments, folder, name, binary=MODEL):
    """Runs the model with its plusargs; returns the figures it printed."""
    binary = Path(binary)
    if not binary.is_file():
        raise MeasurementError("the model is not built (%s); run make model" % binary)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run([str(binary)] + list(arguments), cwd=folder, capture_output=True,
                                text=True, timeout=MODEL_SECONDS)
    except subprocess.TimeoutExpired:
        raise MeasurementError("%s: the model ran past %d s" % (name, MODEL_SECONDS))
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError("%s: the model exited %d: %s"
                               % (name, result.returncode, (result.stderr or result.stdout)[-400:]))
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if re.search(r"^\s*(%Error|%Fatal|ERROR|FATAL)", result.stdout + result.stderr, re.MULTILINE):
        raise MeasurementError("%s: the model reported an error" % name)
    return figures


def model_arguments(parameters, **controls):
    arguments = ["+%s=%.9g" % (name, float(value)) for name, value in parameters.items()]
    return arguments + ["+%s=%s" % (name, value) for name, value in controls.items()]


def modulation(trace, settle, amplitude, frequency):
    """The reference phase modulation of a track run, in s, for every row of its trace.

    The trace prints each reference edge to 10 ps at 30 us, too coarse for a 1 ps modulation,
    so the modulation is rebuilt from the harness's sequence. The loop locks at the rising
    edge before the first locked row; `settle` falling edges later the modulation starts at
    the next nominal edge, which is that of row first-locked + settle, with zero phase.
    """
    locked = np.nonzero(trace["locked"] == 1)[0]
    if locked.size == 0:
        raise MeasurementError("the loop never locks in the trace")
    start = locked[0] + settle
    if start >= trace["time_s"].size - 1:
        raise MeasurementError("the trace ends before the modulation starts")
    edges = np.round(trace["time_s"] / TREF).astype(int)
    if np.any(np.diff(edges) != 1):
        raise MeasurementError("the trace skips or repeats a reference cycle")
    since = (edges - edges[start]) * TREF
    return np.where(since >= 0, amplitude * np.sin(2 * np.pi * frequency * since), 0.0), start


def modulation_gain(trace, frequency, amplitude, settle):
    """Jitter transfer at frequency: ring edge phase over reference phase, both in s, over the
    modulated cycles of a track run."""
    source, start = modulation(trace, settle, amplitude, frequency)
    keep = slice(start, None)
    t = np.arange(source.size)[keep] * TREF
    response = source[keep] + trace["error_s"][keep]
    return transfer.transfer(t, source[keep], response, frequency)


def locked_trace(folder, name, cycles):
    """Trace of a track run, whose last `cycles` cycles must all be locked."""
    trace = transfer.read_trace(Path(folder) / (name + ".txt"))
    if trace["error_s"].size < cycles:
        raise MeasurementError("%s: %d cycles in the trace, %d wanted"
                               % (name, trace["error_s"].size, cycles))
    if not np.all(trace["locked"][-cycles:] == 1):
        raise NotLocked("%s: the loop is not locked through the last %d cycles"
                               % (name, cycles))
    return trace


def model_runs(parameters, folder, seed=1):
    """Lock at every ratio, held for HOLD_CYCLES, the jitter transfer sweep and the quiet rms.

    Returns the figures that could be taken, keyed (ratio, name), the failures as text and
    the runs that did not lock as text.
    """
    folder = Path(folder)
    results, failures, unlocked = {}, [], []
    for ratio in RATIOS:
        common = dict(ratio=ratio, noise=1, cycles=LOCK_CYCLES)
        try:
            locked = run_model(model_arguments(parameters, mode="lock", seed=seed + ratio,
                                               hold_cycles=HOLD_CYCLES, **common),
                               folder, "lock%d" % ratio)
            for key in ("lock_time_us", "locked", "error_code"):
                if key not in locked:
                    raise MeasurementError("lock%d: the model printed no %s" % (ratio, key))
            if not locked["lock_time_us"] > 0:
                raise NotLocked("N = %d: no lock within %d cycles (error code %d)"
                                % (ratio, LOCK_CYCLES, locked["error_code"]))
            for key in ("lock_losses", "first_loss_us"):
                if key not in locked:
                    raise MeasurementError("lock%d: the model printed no %s" % (ratio, key))
            results[(ratio, "lock_time_us")] = locked["lock_time_us"]
            results[(ratio, "lock_losses")] = int(locked["lock_losses"])
            results[(ratio, "first_loss_us")] = locked["first_loss_us"]
            for key in ("band", "ptrim", "code", "error_code"):
                if key in locked:
                    results[(ratio, key)] = int(locked[key])
        except NotLocked as error:
            unlocked.append(str(error))
        except MeasurementError as error:
            failures.append(str(error))

        try:
            # quiet run: the phase-error rms the loop runs with
            name = "quiet%d" % ratio
            run_model(model_arguments(parameters, mode="track", seed=seed + 100 + ratio,
                                      settle_cycles=SETTLE_CYCLES, pm_amp=0, pm_freq=1e6,
                                      pm_cycles=QUIET_CYCLES, trace=name + ".txt", **common),
                      folder, name)
            tail = locked_trace(folder, name, QUIET_CYCLES)["error_s"][-QUIET_CYCLES:]
            results[(ratio, "rms")] = float(np.sqrt(np.mean((tail - np.mean(tail)) ** 2)))

            gains = []
            for number, frequency in enumerate(SWEEP):
                cycles = max(PM_CYCLES_LEAST, int(np.ceil(PM_PERIODS * FREF / frequency)))
                name = "track%d_%02d" % (ratio, number)
                run_model(model_arguments(parameters, mode="track",
                                          seed=seed + 1000 * ratio + number,
                                          settle_cycles=SETTLE_CYCLES, pm_amp=PM_AMP,
                                          pm_freq="%.6g" % frequency, pm_cycles=cycles,
                                          trace=name + ".txt", **common), folder, name)
                trace = locked_trace(folder, name, cycles)
                gains.append(modulation_gain(trace, frequency, PM_AMP, SETTLE_CYCLES))
            results[(ratio, "bw")] = transfer.bandwidth(SWEEP, gains)
            results[(ratio, "peaking")] = transfer.peaking(SWEEP, gains)

            # the peak with a smaller stimulus, at the sweep's peak frequency
            peak = peak_frequency(SWEEP, gains)
            cycles = max(PM_CYCLES_LEAST, int(np.ceil(PM_PERIODS * FREF / peak)))
            name = "peak%d" % ratio
            run_model(model_arguments(parameters, mode="track", seed=seed + 1000 * ratio + 99,
                                      settle_cycles=SETTLE_CYCLES, pm_amp=PM_AMP_SMALL,
                                      pm_freq="%.6g" % peak, pm_cycles=cycles,
                                      trace=name + ".txt", **common), folder, name)
            trace = locked_trace(folder, name, cycles)
            small = modulation_gain(trace, peak, PM_AMP_SMALL, SETTLE_CYCLES)
            results[(ratio, "peak")] = peak
            results[(ratio, "peaking_small")] = float(20 * np.log10(abs(small)))
        except NotLocked as error:
            unlocked.append("N = %d: %s" % (ratio, error))
        except MeasurementError as error:
            failures.append("N = %d: %s" % (ratio, error))
    return results, failures, unlocked


def peak_frequency(frequencies, gains):
    """Frequency of the sweep's largest gain, refined by a parabola in log f and dB through the
    three points around it, as the peaking is."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.abs(np.asarray(gains, dtype=complex))
    if frequencies.ndim != 1 or frequencies.shape != magnitudes.shape or frequencies.size < 3:
        raise MeasurementError("a sweep needs three or more frequencies, one gain each")
    if not np.all(np.isfinite(magnitudes)) or np.any(magnitudes <= 0):
        raise MeasurementError("a gain of the sweep is not positive and finite")
    db = 20 * np.log10(magnitudes)
    k = int(np.argmax(db))
    if k == 0 or k == db.size - 1:
        return float(frequencies[k])
    x = np.log(frequencies[k - 1:k + 2])
    a, b, _ = np.polyfit(x - x[1], db[k - 1:k + 2], 2)
    if a >= 0:
        return float(frequencies[k])
    return float(np.exp(x[1] - b / (2 * a)))


def step_response(parameters, folder, state, cycles, name="step"):
    """The model's integral path started from a given loop state, noise off; its error in each
    cycle from the first sample, which must carry the starting error."""
    arguments = model_arguments(parameters, mode="step", seed=1, noise=0, ratio=state["ratio"],
                                cycles=cycles, start_band=state["band"],
                                start_ptrim=state["ptrim"], start_word="%.6f" % state["word"],
                                start_vp="%.6g" % state["vp"],
                                start_error="%.6g" % state["error"],
                                start_vref="%.6g" % state["vref"],
                                start_vref_current="%.6g" % state["vref_current"], ki=state["ki"],
                                kf=state["kf"], kp=state["kp"], trace=name + ".txt")
    run_model(arguments, folder, name)
    trace = transfer.read_trace(Path(folder) / (name + ".txt"))
    return step_errors(trace, state["error"])


def step_errors(trace, start):
    """Errors from the first stepped cycle (cycle 1) after the model's last restart."""
    firsts = np.nonzero(trace["cycle"] == 1)[0]
    if firsts.size == 0:
        raise MeasurementError("the step trace has no first stepped cycle")
    errors = trace["error_s"][firsts[-1]:]
    if abs(errors[0] - start) > 0.1e-12:
        raise MeasurementError("the step trace starts at %.3g s, not the starting error %.3g s"
                               % (errors[0], start))
    return errors


# REFERENCE SPUR WITH THE OFFSETS AT THREE SIGMA

SPUR_SIGMAS = 3.0
SPUR_SETTLE = 500            # cycles after the lock flag before the spur's record
SPUR_CYCLES = 2000           # whole reference cycles whose pump pulses give the spur
RIPPLE_COLUMNS = ("cycle", "edge_s", "from_s", "to_s", "area_vs", "locked")
STEP_EDGE = 1e-15            # rise and fall of the rebuilt pulse, s
SPUR_POINTS = 256            # even samples a cycle of the rebuilt vp


def opposed_offsets(pump_sigma, cmp_sigma, count=SPUR_SIGMAS):
    """The pump's and the comparator's offsets (V, added to holdn less holdp) at count sigma,
    with the signs that part their two zeros most."""
    try:
        sigmas = np.array([pump_sigma, cmp_sigma, count], dtype=float)
    except (TypeError, ValueError):
        sigmas = np.array([np.nan])
    if not (np.all(np.isfinite(sigmas)) and np.all(sigmas > 0)):
        raise MeasurementError("offset sigmas %r and %r must be positive and finite"
                               % (pump_sigma, cmp_sigma))
    pairs = [(pump * count * pump_sigma, comparator * count * cmp_sigma)
             for pump in (1, -1) for comparator in (1, -1)]
    return max(pairs, key=lambda pair: abs(pair[0] - pair[1]))


def read_ripple(path):
    """The pump pulses that the model writes with +ripple, as a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing pump pulse record %s" % path)
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()
             if line.strip()]
    if not lines or tuple(lines[0]) != RIPPLE_COLUMNS:
        raise MeasurementError("%s: the first line does not name %s" % (path, RIPPLE_COLUMNS))
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise MeasurementError("%s: a line is not numeric" % path)
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(RIPPLE_COLUMNS):
        raise MeasurementError("%s: fewer than two whole lines" % path)
    if not np.all(np.isfinite(data)):
        raise MeasurementError("%s: a value is not finite" % path)
    if np.any(np.diff(data[:, 0]) != 1):
        raise MeasurementError("%s: the cycles do not follow one another" % path)
    return {name: data[:, k] for k, name in enumerate(RIPPLE_COLUMNS)}


def ripple_wave(ripple, cycles):
    """vp less its rest level over the last `cycles` cycles, one pump pulse of the recorded area
    a cycle, and the end of the last cycle."""
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 1):
        raise MeasurementError("the spur needs one or more whole cycles, not %r" % (cycles,))
    edges, starts, stops, areas = (np.asarray(ripple[key], dtype=float)[-cycles:]
                                   for key in ("edge_s", "from_s", "to_s", "area_vs"))
    if edges.size < cycles:
        raise MeasurementError("%d cycles recorded, %d wanted" % (edges.size, cycles))
    if not np.all(np.asarray(ripple["locked"])[-cycles:] == 1):
        raise MeasurementError("the loop is not locked through the last %d cycles" % cycles)
    if cycles > 1 and np.max(np.abs(np.diff(edges) - TREF)) > 1e-12:
        raise MeasurementError("the reference edges are not one period apart")
    ends = edges + TREF
    if np.any(starts <= edges) or np.any(stops <= starts + 2 * STEP_EDGE) or np.any(stops >= ends):
        raise MeasurementError("a pump window does not lie within its reference cycle")
    levels = areas / (stops - starts)
    zero = np.zeros_like(edges)
    t = np.append(np.column_stack([edges, starts, starts + STEP_EDGE, stops - STEP_EDGE,
                                   stops]).ravel(), ends[-1])
    v = np.append(np.column_stack([zero, zero, levels, levels, zero]).ravel(), 0.0)
    # The spur's Fourier sum is a trapezoid rule, which wants many points a cycle.
    grid = np.union1d(t, np.linspace(edges[0], ends[-1], cycles * SPUR_POINTS + 1))
    return grid, np.interp(grid, t, v)


def offset_spur_dbc(ripple, kvco_p, cycles=SPUR_CYCLES):
    """Reference spur at the ring (dBc) from the recorded pump pulses, through kvco_p (Hz/V).

    The ten-cycle run's measure of the control ripple is applied to the model's vp, whose pulses
    carry the whole proportional correction. vref's excursion is left out, since the model
    lumps it at the end of each cycle and its mean over a cycle is zero in lock.
    """
    from howl import budget

    t, vp = ripple_wave(ripple, cycles)
    return budget.spur_dbc(t, vp, kvco_p, cycles=cycles, end=t[-1])


def offset_spurs(parameters, side, folder, ratios=RATIOS):
    """The model locked at each ratio with both offsets at three sigma of the trim code it
    locks at, noise off; the spur, the offsets and the lock point by ratio."""
    folder = Path(folder)
    if not side.get("cmp_offset_sigma_mv", 0) > 0:
        raise MeasurementError("no comparator offset sigma from the block fits")
    comparator_sigma = side["cmp_offset_sigma_mv"] * 1e-3
    found = {}
    for ratio in ratios:
        common = dict(ratio=ratio, noise=0, seed=1, cycles=LOCK_CYCLES)
        plain = run_model(model_arguments(parameters, mode="lock", **common), folder,
                          "plain%d" % ratio)
        if plain.get("locked") != 1:
            raise NotLocked("N = %d: no lock without the offsets" % ratio)
        if "ptrim" not in plain:
            raise MeasurementError("N = %d: the model printed no ptrim" % ratio)
        code = int(plain["ptrim"])
        key = "pump_offset_sigma_code%d_mv" % code
        if not side.get(key, 0) > 0:
            raise MeasurementError("N = %d: no pump offset sigma at code %d" % (ratio, code))
        pump, comparator = opposed_offsets(side[key] * 1e-3, comparator_sigma)
        shifted = dict(parameters, pump_offset=pump, cmp_offset=comparator)
        name = "spur%d" % ratio
        figures = run_model(model_arguments(shifted, mode="track", settle_cycles=SPUR_SETTLE,
                                            pm_amp=0, pm_freq=1e6, pm_cycles=SPUR_CYCLES,
                                            trace=name + ".txt", ripple=name + "_pulses.txt",
                                            **common), folder, name)
        if figures.get("ptrim") != code:
            raise MeasurementError("N = %d: the offsets moved the trim code from %d to %r"
                                   % (ratio, code, figures.get("ptrim")))
        trace = locked_trace(folder, name, SPUR_CYCLES)
        spur = offset_spur_dbc(read_ripple(folder / (name + "_pulses.txt")),
                               parameters["kvp_rel"] * ratio * FREF)
        found[ratio] = {"spur_dbc": spur, "ptrim": code, "pump_offset": pump,
                        "cmp_offset": comparator,
                        "error": float(np.mean(trace["error_s"][-SPUR_CYCLES:]))}
    return found
