#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from howl import measure, spice
from howl import pump as detector
from howl.spice import SimulationError, figure

REFERENCE_PERIOD = 4e-9
TAP_PERIOD = {20: 200e-12, 16: 250e-12}   # 5.0 and 4.0 GHz
EDGE = 20e-12
FIRST_EDGE = 3.5e-9                   # the ring-clocked stages clear and the tap buffers' coupling settles
SWITCH_AFTER = 2.5e-9                 # the tap phase moves near here, while the sampler tracks
VP_LOAD = 5e-15                       # proportional varactor of the ring, stand-in
KVCO_UNIT = 2 * np.pi * 1e6           # 1 MHz/V in rad/s/V
TARGET_G = 0.25
TARGET_KVCO = 50.0                    # MHz/V
MEASURED_KVCO = 58.0                  # MHz/V, the ring at the band and code for 5.0 GHz at tt
NOMINAL_CODE = 8
HOLD_CAP = "54f"                      # the sampler's hold capacitor, for the comparator decks

# Source offsets (s) around the tap's zero: first coarse, then around the pump's zero. The
# sweep alternates sides so that no drift of the bias reads as a slope.
COARSE = np.array([-8, -3, 3, 8]) * 1e-12
FINE = np.array([-2, 2, -0.5, 0.5]) * 1e-12
SWEEP = np.array([-2, 2, -0.5, 0.5, -3.5, 3.5, -5, 5, -7, 7]) * 1e-12
SMALL = 4                             # the four nearest zero give the small-signal slope
SPREAD = np.array([-1, 1]) * 1e-12
LINEAR = 0.2                          # held differential (V) taken as the detector's slope
RECENTRE = 12e-12
ZERO_GUESS = {"tt": -12.8e-12, "ss": -18.4e-12, "ff": -6.2e-12}   # source offset of the detector zero
SETTLE = 2e-12                        # offset of the settling cycles from the first
SETTLE_CYCLES = 2
SHARE_GUESS = {"tt": 0.31, "ss": 0.29, "ff": 0.32}   # share capacitor level, V, until measured
SHARE_NODES = ("xgmpump.xp", "xgmpump.xn", "xgmpump.xpe", "xgmpump.xne")
CHORD_FLOOR = 0.05e-12                # timing error (s) within which an area always counts as on the line
SHARE_SETTLE = 0.5                    # fraction of the window skipped before the shared level is read

# Mismatch shift and bisection of the comparator
SHIFT = 5e-3
BISECT_STEPS = 11
BISECT_SPAN = 20e-3


def has_cell(netlist_text, name):
    return re.search(r"^\s*\.subckt\s+%s\s" % re.escape(name), netlist_text,
                     re.IGNORECASE | re.MULTILINE) is not None


def subckt_text(netlist_text, name):
    match = re.search(r"^\s*\.subckt\s+%s\s.*?^\s*\.ends\b[^\n]*" % re.escape(name), netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError("netlist has no subcircuit %s" % name)
    return match.group(0)


def fins_of(subckt, device):
    match = re.search(r"^\s*%s\s.*\bnfin=(\d+)" % re.escape(device), subckt,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SimulationError("comparator has no device %s with a fin count" % device)
    return int(match.group(1))


def head(corner, title, transient=True):
    # The ring-clocked stages float while the taps stand still at the operating point. A 1 Gohm
    # shunt on every node lets it converge. Both hold nodes sit near the same level, so their
    # shunt currents match, and each droops by about 10 uV over the hold.
    text = corner.preamble("* pump bench, " + title) + ".options rshunt=1e9\n"
    return text + (".options klu\n" if transient else "")


def nodeset(vdd):
    # The taps reach the register at their trip point in the operating point, where every
    # C2MOS stage is half on. Starting Newton from the state the low reference leaves behind
    # keeps gmin stepping from failing.
    levels = " ".join("v(xsampler.q%d)=0 v(xsampler.m%d)=%g" % (k, k, vdd) for k in range(1, 8))
    return ".nodeset " + levels


def pwl(points):
    return "pwl(" + " ".join("%.6e %.6g" % p for p in points) + ")"


# CHAIN DECK

PROBES = ["v(refclk)", "v(inp)", "v(holdp)", "v(holdn)", "v(pump)", "v(strobe)", "v(vp)",
          "v(vref)", "v(cmp)", "v(xgmpump.xp)", "v(xgmpump.xn)", "v(xgmpump.sf)",
          "v(xgmpump.cf)", "@n.xgmpump.ntf[vdssat]"]


def chain_deck(corner, netlist_text, source_offsets, name, share_level, rscale=None,
               code=NOMINAL_CODE, ratio=20):
    """Sampler, pump, filter and comparator with the bias, at one tap offset per reference cycle.

    The share capacitors have no DC path but their bleed to the hold nodes, which track the taps
    in the operating point, so they start from share_level. From the tap level they need about
    seven cycles to reach the sampled common mode.
    """
    vdd = corner.vdd
    tap_period = TAP_PERIOD[ratio]
    cycles = len(source_offsets)
    stop = FIRST_EDGE + cycles * REFERENCE_PERIOD
    references = FIRST_EDGE + REFERENCE_PERIOD * np.arange(cycles)
    # The phase moves half a tap period away from any edge, at either ratio.
    switch = (np.floor(SWITCH_AFTER / tap_period) + 0.5) * tap_period
    rising = detector.tap_edges(source_offsets, references, tap_period, 0.0, stop, switch)

    lines = [head(corner, name)]
    if rscale is not None:
        lines.append(".param rscale=%g" % (rscale * corner.rscale))
    lines += [
        "Vdd vdd 0 %g" % vdd,
        "Vref rc 0 pulse(0 %g %g %g %g %g %g)" % (vdd, FIRST_EDGE - EDGE / 2, EDGE, EDGE,
                                                  REFERENCE_PERIOD / 2 - EDGE, REFERENCE_PERIOD),
        "Rref rc refclk 100",
    ]

    # The buffers are AC-coupled, so the taps start at mid-rail and their mean never moves.
    lines += [
        "Vtp tp 0 " + pwl(detector.square_pwl(rising, tap_period, EDGE, 0, vdd, stop,
                                              start=vdd / 2)),
        "Vtn tn 0 " + pwl(detector.square_pwl(rising, tap_period, EDGE, 0, vdd, stop,
                                              invert=True, start=vdd / 2)),
        "Rtp tp tpi 100",
        "Rtn tn tni 100",
        "Xbp vdd 0 tpi inp auxbuf",
        "Xbn vdd 0 tni inn auxbuf",
        "Xsampler vdd 0 refclk inp inn holdp holdn pump strobe sampler",
        nodeset(vdd),
        ".ic " + " ".join("v(%s)=%.4g" % (node, share_level) for node in SHARE_NODES),
        "Ibias 0 ibref 20u",
        "Xbias vdd 0 ibref iband icp idac ivr vrefl vrefh vref bias",
        # the band bank, charge pump and DAC buffer end these mirrors in their own diodes
        "Nband iband iband 0 0 nmos_lvt nfin=8 l=40n",
        "Ncp icp icp 0 0 nmos_lvt nfin=8 l=40n",
        "Ndac idac idac 0 0 nmos_lvt nfin=8 l=40n",
        "Vhigh high 0 %g" % vdd,
        "Rpen high pen 1k",
    ] + ["Rtrim%d %s ptrim%d 1k" % (bit, "high" if code >> bit & 1 else "0", bit)
         for bit in range(4)] + [
        "Xgmpump vdd 0 holdp holdn pump pen ptrim0 ptrim1 ptrim2 ptrim3 ivr vp gmpump",
        "Xpfilter vp vref pfilter",
        "Cvar vp 0 %g" % VP_LOAD,
        "Xcomparator vdd 0 holdp holdn strobe cmp comparator",
        cmp_load(netlist_text, "refclk"),
        ".control",
        "save " + " ".join(PROBES),
        "tran 2p %g 0 2p" % stop,
        "rusage all",
        spice.wrdata(name + ".dat", PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cmp_load(netlist_text, clock):
    if has_cell(netlist_text, "DFFHQNx1_ASAP7_75t_L"):
        return "Xflop 0 vdd %s cmp cmpq DFFHQNx1_ASAP7_75t_L" % clock
    # the kit flop is not in this bench's cell list; an inverter of one fin stands in for its D pin
    return "Nldn cmpq cmp 0 0 nmos_lvt nfin=1 l=20n\nNldp cmpq cmp vdd vdd pmos_lvt nfin=1 l=20n"


def run_chain(corner, netlist_text, source_offsets, name, share_level, rscale=None,
              code=NOMINAL_CODE, ratio=20, settle=True):
    """Runs one chain deck; returns per-cycle errors, held, areas, windows and the waveforms.

    With settle, two cycles 2 ps from the first offset let the tap buffers' coupling, the
    share capacitors and the tail reference reach their periodic state, and are dropped.
    """
    offsets = np.asarray(source_offsets, dtype=float)
    if settle:
        offsets = np.concatenate([np.full(SETTLE_CYCLES, offsets[0] + SETTLE), offsets])
    spice.run(chain_deck(corner, netlist_text, offsets, name, share_level, rscale, code, ratio),
              name, corner.folder)
    return read_chain(corner.folder / (name + ".dat"), corner.vdd, offsets.size, name,
                      TAP_PERIOD[ratio], SETTLE_CYCLES if settle else 0)


def read_chain(path, vdd, cycles, name, tap_period, skip):
    wave = spice.read_table(path, ["time"] + PROBES)
    t = wave["time"]
    half = vdd / 2
    references = measure.crossings(t, wave["v(refclk)"], half, "rise")
    if references.size != cycles:
        raise SimulationError("%s: %d reference edges for %d cycles" % (name, references.size,
                                                                        cycles))
    references = references[skip:]
    errors = detector.tap_errors(t, wave["v(inp)"], references, tap_period, half)
    starts = np.array([first_after(t, wave["v(pump)"], half, "rise", r) for r in references])
    stops = np.array([first_after(t, wave["v(pump)"], half, "fall", s) for s in starts])
    strobes = np.array([first_after(t, wave["v(strobe)"], half, "rise", r) for r in references])
    if np.any(strobes < stops) or np.any(strobes - references > REFERENCE_PERIOD / 2):
        raise SimulationError("%s: strobe outside the hold phase after the pump window" % name)
    if t[-1] < references[-1] + REFERENCE_PERIOD - 2 * EDGE:
        raise SimulationError("%s: run ends before the last cycle" % name)

    # Held differential at the rising window, before the share switches close, and the
    # shared level over the second half of the window, which the pair and the comparator see
    differential = wave["v(holdn)"] - wave["v(holdp)"]
    held = measure.sample(t, differential, starts)
    common = measure.sample(t, (wave["v(holdn)"] + wave["v(holdp)"]) / 2, starts)
    late = starts + SHARE_SETTLE * (stops - starts)
    shared = detector.window_means(t, wave["v(xgmpump.xn)"] - wave["v(xgmpump.xp)"], late, stops)
    gate_common = detector.window_means(t, (wave["v(xgmpump.xn)"] + wave["v(xgmpump.xp)"]) / 2,
                                        late, stops)
    level = measure.sample(t, (wave["v(xgmpump.xn)"] + wave["v(xgmpump.xp)"]) / 2, starts)
    headroom = detector.window_means(t, wave["v(xgmpump.sf)"] - wave["v(xgmpump.cf)"]
                                     - wave["@n.xgmpump.ntf[vdssat]"], late, stops)

    # Pulse area over the hold phase only. While the sampler tracks, the output mirrors' residual
    # current reaches vp, and that does not depend on the error.
    ends = references + REFERENCE_PERIOD / 2
    area = detector.areas(t, wave["v(vp)"], wave["v(vref)"], references, ends)
    return {"t": t, "wave": wave, "references": references, "errors": errors, "held": held,
            "common": common, "shared": shared, "gate_common": gate_common,
            "headroom": headroom, "level": level, "area": area, "starts": starts, "stops": stops,
            "strobes": strobes, "ends": ends}


def first_after(t, v, level, edge, after):
    found = measure.crossings(t, v, level, edge)
    found = found[found > after]
    if found.size == 0:
        raise SimulationError("no %s edge after %.4g s" % (edge, after))
    return found[0]


# COMPARATOR DECKS

def comparator_lines(corner, netlist_text, cell="comparator"):
    return [
        "Vdd vdd 0 %g" % corner.vdd,
        "Rhp hpsrc holdp 1k",
        "Rhn hnsrc holdn 1k",
        # the sampler's hold capacitors, which take the kick-back
        "Chp holdp 0 {%s*cscale}" % HOLD_CAP,
        "Chn holdn 0 {%s*cscale}" % HOLD_CAP,
        "Rst st strobe 100",
        "Xcomparator vdd 0 holdp holdn strobe cmp %s" % cell,
        cmp_load(netlist_text, "strobe"),
    ]


def sign_deck(corner, netlist_text, common):
    """Four strobes at +2, -2, +2, -2 mV of holdn above holdp."""
    vdd = corner.vdd
    steps = [2e-3, -2e-3, 2e-3, -2e-3]
    pos, neg = [(0.0, common + steps[0] / 2)], [(0.0, common - steps[0] / 2)]
    for k, step in enumerate(steps[1:], start=1):
        change = FIRST_EDGE + (k - 0.5) * REFERENCE_PERIOD + REFERENCE_PERIOD / 4
        pos += [(change, pos[-1][1]), (change + EDGE, common + step / 2)]
        neg += [(change, neg[-1][1]), (change + EDGE, common - step / 2)]
    stop = FIRST_EDGE + len(steps) * REFERENCE_PERIOD
    lines = [head(corner, "comparator sign")]
    lines += comparator_lines(corner, netlist_text)
    lines += [
        "Vhn hnsrc 0 " + pwl(pos),
        "Vhp hpsrc 0 " + pwl(neg),
        "Vst st 0 pulse(0 %g %g %g %g %g %g)" % (vdd, FIRST_EDGE - EDGE / 2, EDGE, EDGE,
                                                  REFERENCE_PERIOD / 4, REFERENCE_PERIOD),
        ".control",
        "tran 2p %g 0 2p" % stop,
        spice.wrdata("sign.dat", ["v(strobe)", "v(cmp)"]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", steps


def offset_deck(corner, netlist_text, common, device=None):
    """Bisects the differential input at which the latch turns, with one device shifted."""
    vdd = corner.vdd
    cell = "comparator"
    extra = []
    if device is not None:
        text = subckt_text(netlist_text, "comparator")
        shifted, count = re.subn(r"^([ \t]*%s[ \t][^$\n]*?)[ \t]*(\$[^\n]*)?$" % re.escape(device),
                                 r"\1 delvtrand=%g" % SHIFT, text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError("comparator device %s found %d times" % (device, count))
        cell = "comparator_shifted"
        extra = [re.sub(r"(\.subckt\s+)comparator\b", r"\1" + cell, shifted, count=1,
                        flags=re.IGNORECASE).replace(".ends comparator", ".ends " + cell)]
    lines = [head(corner, "comparator offset")] + extra
    lines += comparator_lines(corner, netlist_text, cell)
    lines += [
        "Vhn hnsrc 0 %g" % common,
        "Vhp hpsrc 0 %g" % common,
        "Vst st 0 pulse(0 %g 0.3n %g %g 1n 4n)" % (vdd, EDGE, EDGE),
        ".control",
        "let low = %g" % -BISECT_SPAN,
        "let high = %g" % BISECT_SPAN,
        "let step = 0",
        "while step < %d" % BISECT_STEPS,
        "  let middle = (low + high) / 2",
        "  alter vhn dc = %g + middle / 2" % common,
        "  alter vhp dc = %g - middle / 2" % common,
        "  tran 2p 1.2n 0 2p",
        "  let last = length(time) - 1",
        "  let turned = v(xcomparator.oa)[last] - v(xcomparator.ob)[last]",
        "  if turned > 0",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  destroy",
        "  let step = step + 1",
        "end",
        "echo offset_low = $&low",
        "echo offset_high = $&high",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator_offset(corner, netlist_text, common, device, name):
    log = spice.run(offset_deck(corner, netlist_text, common, device), name, corner.folder)
    found = spice.measures(log, ["offset_low", "offset_high"])
    low, high = found["offset_low"], found["offset_high"]
    if not -BISECT_SPAN < low <= high < BISECT_SPAN:
        raise SimulationError("%s: offset outside the bisection span" % name)
    return (low + high) / 2


# HOLD CAPACITANCE

def ac_deck(corner, netlist_text, node, refclk_level, common, name):
    """Capacitance at a sampler node from a 10 MHz AC current.

    The other tap is parked at a rail. The measured node sits at the hold common mode through
    100 kohm, which leaves the imaginary part of its admittance alone; left floating, it stopped
    the operating point from converging at ss.
    """
    vdd = corner.vdd
    lines = [head(corner, name, transient=False)]
    lines += [
        "Vdd vdd 0 %g" % vdd,
        "Vref rc 0 %g" % (vdd if refclk_level else 0.0),
        "Rref rc refclk 100",
        "Vcommon common 0 %g" % common,
        "Rcp common holdp 1e12",
        "Rcn common holdn 1e12",
        "Rtp %s inp %s" % (("common", "100k") if node == "inp" else ("vdd", "100")),
        "Rtn %s inn 100" % ("vdd" if node == "inp" else "0"),
        "Iac 0 %s dc 0 ac 1" % node,
        "Xsampler vdd 0 refclk inp inn holdp holdn pump strobe sampler",
        nodeset(vdd),
        "Ibias 0 ibref 20u",
        "Xbias vdd 0 ibref iband icp idac ivr vrefl vrefh vref bias",
        "Nband iband iband 0 0 nmos_lvt nfin=8 l=40n",
        "Ncp icp icp 0 0 nmos_lvt nfin=8 l=40n",
        "Ndac idac idac 0 0 nmos_lvt nfin=8 l=40n",
        "Vhigh high 0 %g" % vdd,
        "Rpen high pen 1k",
        "Rtrim0 0 ptrim0 1k",
        "Rtrim1 0 ptrim1 1k",
        "Rtrim2 0 ptrim2 1k",
        "Rtrim3 high ptrim3 1k",
        "Xgmpump vdd 0 holdp holdn pump pen ptrim0 ptrim1 ptrim2 ptrim3 ivr vp gmpump",
        "Xpfilter vp vref pfilter",
        "Cvar vp 0 %g" % VP_LOAD,
        "Xcomparator vdd 0 holdp holdn strobe cmp comparator",
        cmp_load(netlist_text, "refclk"),
        ".control",
        "ac lin 1 10meg 10meg",
        "let farads = imag(1 / v(%s)) / (2 * pi * 1e7)" % node,
        "echo capacitance = $&farads",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitance(corner, netlist_text, node, refclk_level, common, name):
    log = spice.run(ac_deck(corner, netlist_text, node, refclk_level, common, name), name,
                    corner.folder)
    return spice.measures(log, ["capacitance"])["capacitance"]


# MAIN

def slope_and_zero(run, inner=None):
    """Slope (V*s per s) and zero (s) of pulse area against error over the given cycles."""
    chosen = slice(None) if inner is None else inner
    return detector.area_line(run["errors"][chosen], run["area"][chosen])


def gain_per_kvco(slope, ratio):
    """G for 1 MHz/V of proportional Kvco, from the slope of pulse area against timing error."""
    return slope * TAP_PERIOD[ratio] / (2 * np.pi) * KVCO_UNIT


def nearest(errors, count, centre=0.0):
    return np.argsort(np.abs(np.asarray(errors) - centre))[:count]


def main():
    clock = spice.Stopwatch()
    corner = spice.Corner.from_env()
    corner.folder.mkdir(parents=True, exist_ok=True)
    netlist_text = corner.netlist.read_text(errors="replace")
    for cell in ("sampler", "gmpump", "pfilter", "comparator", "bias", "auxbuf"):
        if not has_cell(netlist_text, cell):
            raise SimulationError("netlist has no %s" % cell)

    # Coarse sweep, moved until it straddles the detector's zero
    centre = ZERO_GUESS.get(corner.name, ZERO_GUESS["tt"])
    level = SHARE_GUESS.get(corner.name, SHARE_GUESS["tt"])
    for attempt in range(3):
        name = "coarse" if attempt == 0 else "coarse%d" % attempt
        coarse = run_chain(corner, netlist_text, COARSE + centre, name, level)
        level = float(coarse["level"][-1])
        held = coarse["held"]
        if held.min() < 0 < held.max():
            break
        centre += -RECENTRE if held.min() > 0 else RECENTRE
    else:
        raise SimulationError("coarse sweep never straddled the detector zero")
    order = np.argsort(held)
    zero_source = float(np.interp(0.0, held[order], (COARSE + centre)[order]))

    # Detector and pump gain at code 8 at both ratios, around that zero
    fine = {}
    for ratio in (20, 16):
        fine[ratio] = run_chain(corner, netlist_text, FINE + zero_source, "fine%d" % ratio, level,
                                ratio=ratio)
        level = float(fine[ratio]["level"][-1])
    slope, zero = detector.detector_gain(fine[20]["errors"], fine[20]["held"], linear=LINEAR)
    kpd_rad = slope * TAP_PERIOD[20] / (2 * np.pi)
    inner = nearest(FINE, SMALL)
    base_slope, pump_zero = slope_and_zero(fine[20], inner)
    pump_source = zero_source + pump_zero - float(np.mean(fine[20]["errors"][inner] - FINE[inner]))
    g8 = {ratio: gain_per_kvco(slope_and_zero(fine[ratio], inner)[0], ratio) * TARGET_KVCO
          for ratio in (20, 16)}
    area_rad = base_slope * TAP_PERIOD[20] / (2 * np.pi)

    # Trim ends, and the code that brings G nearest its target at each ratio
    trim = {}
    for code in (0, 15):
        run = run_chain(corner, netlist_text, SPREAD + pump_source, "trim%d" % code, level,
                        code=code)
        trim[code] = slope_and_zero(run)[0] / base_slope
    codes = {ratio: detector.trim_code(g8[ratio], TARGET_G, trim[0], trim[15])
             for ratio in (20, 16)}

    # Linear range at the trimmed code at both ratios
    linear, trimmed, headroom, swept = {}, {}, [], {}
    for ratio in (20, 16):
        run = run_chain(corner, netlist_text, SWEEP + pump_source, "sweep%d" % ratio, level,
                        code=codes[ratio], ratio=ratio)
        small, centre_zero = slope_and_zero(run, nearest(SWEEP, SMALL))
        linear[ratio] = detector.chord_range(run["errors"], run["area"], small, centre_zero,
                                             floor=small * CHORD_FLOOR)
        trimmed[ratio] = gain_per_kvco(small, ratio) * TARGET_KVCO
        headroom.append(run["headroom"].min())
        swept[ratio] = run
        if ratio == 20:
            span = detector.linear_range(run["errors"], run["held"], slope, zero, floor=2e-3)
    headroom += [fine[20]["headroom"].min(), fine[16]["headroom"].min()]

    # Attenuation of the share at code 8 and at the trimmed code, from held and shared
    attenuation = np.polyfit(fine[20]["shared"], fine[20]["held"], 1)[0]
    attenuation_trimmed = np.polyfit(swept[20]["shared"], swept[20]["held"], 1)[0]
    if not min(attenuation, attenuation_trimmed) > 1:
        raise SimulationError("share attenuation %.3g or %.3g is not above 1"
                              % (attenuation, attenuation_trimmed))

    # Waveforms at the pump's zero, from the two cycles nearest it
    t = fine[20]["t"]
    cycle = np.linspace(0.0, REFERENCE_PERIOD * 0.999, 4000)
    vp_waves = np.array([np.interp(r + cycle, t, fine[20]["wave"]["v(vp)"]
                                   - fine[20]["wave"]["v(vref)"])
                         for r in fine[20]["references"][inner]])
    at_zero = detector.zero_error_wave(fine[20]["errors"][inner], vp_waves, pump_zero)
    hold_phase = cycle < REFERENCE_PERIOD / 2
    common = float(np.mean(fine[20]["common"][inner]))
    gate_common = float(np.mean(fine[20]["gate_common"][inner]))
    chain_sign_ok = True
    for ratio in (20, 16):
        run = fine[ratio]
        decided = detector.decisions(run["t"], run["wave"]["v(cmp)"], run["strobes"],
                                     0.9e-9 - 1e-12, corner.vdd / 2)
        clear = np.abs(run["shared"]) > 1e-3
        chain_sign_ok &= bool(np.all(decided[clear] == (run["shared"][clear] > 0)))
    window = float(np.mean(fine[20]["stops"] - fine[20]["starts"]))
    pump_start = float(np.mean(fine[20]["starts"] - fine[20]["references"]))
    strobe_time = float(np.mean(fine[20]["strobes"] - fine[20]["references"]))

    # Resistor spread of the pump, filter and bias at the typical corner (DR8)
    spread = {}
    if corner.name == "tt":
        for rscale in (0.8, 1.2):
            run = run_chain(corner, netlist_text, SPREAD + pump_source,
                            "r%02d" % round(10 * rscale), level, rscale=rscale)
            spread[rscale] = 100.0 * (slope_and_zero(run)[0] / base_slope - 1)

    # Comparator sign, delay and offset, at the shared common mode it strobes
    text, steps = sign_deck(corner, netlist_text, gate_common)
    spice.run(text, "sign", corner.folder)
    sign_wave = spice.read_table(corner.folder / "sign.dat", ["time", "v(strobe)", "v(cmp)"])
    rises = measure.crossings(sign_wave["time"], sign_wave["v(strobe)"], corner.vdd / 2, "rise")
    if rises.size != len(steps):
        raise SimulationError("sign run: %d strobes for %d steps" % (rises.size, len(steps)))
    got = detector.decisions(sign_wave["time"], sign_wave["v(cmp)"], rises, 0.9e-9,
                             corner.vdd / 2)
    want = [1 if s > 0 else 0 for s in steps]
    sign_ok = int(list(got) == want)
    delays = detector.decision_delays(sign_wave["time"], sign_wave["v(strobe)"],
                                      sign_wave["v(cmp)"], corner.vdd / 2, least=2)
    chain_delays = np.concatenate([
        detector.decision_delays(run["t"], run["wave"]["v(strobe)"], run["wave"]["v(cmp)"],
                                 corner.vdd / 2, least=1) for run in fine.values()])

    subckt = subckt_text(netlist_text, "comparator")
    nominal = comparator_offset(corner, netlist_text, gate_common, None, "offset")
    sensitivity, fins = {}, {}
    for pair, device in (("input", "Nina"), ("latch_n", "Nlna"), ("latch_p", "Nlpa"),
                         ("precharge", "Nrsa")):
        shifted = comparator_offset(corner, netlist_text, gate_common, device, "offset_" + pair)
        sensitivity[pair] = (shifted - nominal) / SHIFT
        fins[pair] = fins_of(subckt, device)
    if abs(sensitivity["input"]) < 0.5:
        raise SimulationError("input pair moves the offset by only %.2f of its shift"
                              % sensitivity["input"])
    sigma = detector.offset_sigma(sensitivity, fins)

    # Tap load, tracking, which holds the hold capacitor. It also serves for kT/C, because the
    # operating point in hold failed to converge at ss; the switch's tap side makes it a few
    # percent high.
    tap_load = capacitance(corner, netlist_text, "inp", False, common, "tapload")

    figure("kpd_v_per_rad", kpd_rad)
    figure("kpd_v_per_ps", slope * 1e-12)
    figure("kpd_linear_ps", span * 1e12)
    figure("detector_zero_ps", zero * 1e12)
    figure("attenuation", attenuation)
    figure("attenuation_trimmed_n20", attenuation_trimmed)
    figure("hold_common_v", common)
    figure("pair_common_v", gate_common)
    figure("vp_area_per_rad", area_rad)
    figure("g_per_kvco", g8[20] / TARGET_KVCO)
    figure("g_n20_at_50mhz_per_v", g8[20])
    figure("g_n20_at_58mhz_per_v", g8[20] * MEASURED_KVCO / TARGET_KVCO)
    figure("g_n16_at_50mhz_per_v", g8[16])
    figure("kvco_for_target_mhz_per_v", TARGET_G / g8[20] * TARGET_KVCO)
    figure("gm_r_tp_ps", area_rad / kpd_rad * 1e12)
    figure("g_trim0_ratio", trim[0])
    figure("g_trim15_ratio", trim[15])
    figure("trim_reach", trim[15] / trim[0])
    figure("ptrim_n20", codes[20])
    figure("ptrim_n16", codes[16])
    figure("g_trimmed_n20", trimmed[20])
    figure("g_trimmed_n16", trimmed[16])
    figure("linear_n20_ps", linear[20] * 1e12)
    figure("linear_n16_ps", linear[16] * 1e12)
    figure("linear_ps", min(linear.values()) * 1e12)
    figure("tail_headroom_mv", min(headroom) * 1e3)
    for rscale, value in spread.items():
        figure("g_r%02d_pct" % round(10 * rscale), value)
    figure("pump_window_ns", window * 1e9)
    figure("pump_start_ns", pump_start * 1e9)
    figure("strobe_ns", strobe_time * 1e9)
    figure("pump_leak_mv", float(np.max(np.abs(at_zero[hold_phase]))) * 1e3)
    figure("vp_track_ripple_mv", float(np.ptp(at_zero[~hold_phase])) * 1e3)
    figure("cmp_delay_ns", float(max(delays.max(), chain_delays.max())) * 1e9)
    figure("cmp_offset_mv", nominal * 1e3)
    figure("cmp_offset_sigma_mv", sigma * 1e3)
    figure("cmp_offset_sigma_ps", sigma * attenuation_trimmed / slope * 1e12)
    figure("cmp_sign_ok", sign_ok)
    figure("chain_sign_ok", int(chain_sign_ok))
    figure("ktc_mv", detector.ktc(corner.temp, tap_load) * 1e3)
    figure("tap_load_ff", tap_load * 1e15)
    figure("run_minutes", clock.minutes())


if __name__ == "__main__":
    main()
