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
TAP_PERIOD = 200e-12                  # 5.0 GHz
EDGE = 20e-12
FIRST_EDGE = 1.5e-9                   # the ring-clocked stages clear before the first edge
SWITCH_AFTER = 2.5e-9                 # the tap phase moves here, while the sampler tracks
SETTLE_CYCLES = 0
VP_LOAD = 5e-15                       # proportional varactor of the ring, stand-in
KVCO_UNIT = 2 * np.pi * 1e6           # 1 MHz/V in rad/s/V
TARGET_G = 0.25
TARGET_KVCO = 50.0                    # MHz/V
NOMINAL_CODE = 8

# Source offsets (s) around the tap's zero, first coarse, then fine.
COARSE = np.array([-30, -15, -6, -2, 0, 2, 5, 10]) * 1e-12
FINE = np.array([-1, 1, -0.5, 0.5]) * 1e-12
SPREAD = np.array([-1, 1]) * 1e-12
LINEAR = 0.08                         # held differential (V) taken as the detector's slope
RECENTRE = 30e-12
ZERO_GUESS = {"auxbuf": -17.4e-12, "inverter": -13.3e-12}   # tap buffer and switch driver delay at tt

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


def head(corner, title):
    # The ring-clocked stages float while the taps stand still at the operating point. A 1 Gohm
    # shunt on every node lets it converge. Both hold nodes sit near the same level, so their
    # shunt currents match, and each droops by about 10 uV over the hold.
    return corner.preamble("* pump bench, " + title) + ".options rshunt=1e9\n"


def nodeset(vdd):
    # The taps reach the register at their trip point in the operating point, where every
    # C2MOS stage is half on. Starting Newton from the state the low reference leaves behind
    # keeps gmin stepping from failing.
    levels = " ".join("v(xsampler.q%d)=0 v(xsampler.m%d)=%g" % (k, k, vdd) for k in range(1, 8))
    return ".nodeset " + levels


def pwl(points):
    return "pwl(" + " ".join("%.6e %.6g" % p for p in points) + ")"


# CHAIN DECK

def chain_deck(corner, netlist_text, source_offsets, name, rscale=None, code=NOMINAL_CODE):
    """Sampler, pump, filter and comparator with the bias, at one tap offset per reference cycle."""
    vdd = corner.vdd
    cycles = len(source_offsets)
    stop = FIRST_EDGE + cycles * REFERENCE_PERIOD
    references = FIRST_EDGE + REFERENCE_PERIOD * np.arange(cycles)
    rising = detector.tap_edges(source_offsets, references, TAP_PERIOD, 0.0, stop, SWITCH_AFTER)

    lines = [head(corner, name)]
    if rscale is not None:
        lines.append(".param rscale=%g" % (rscale * corner.rscale))
    lines += [
        "Vdd vdd 0 %g" % vdd,
        "Vref rc 0 pulse(0 %g %g %g %g %g %g)" % (vdd, FIRST_EDGE - EDGE / 2, EDGE, EDGE,
                                                  REFERENCE_PERIOD / 2 - EDGE, REFERENCE_PERIOD),
        "Rref rc refclk 100",
    ]

    # Until spice/auxbuf.sp exists each tap comes through an inverter of our own, so the
    # sources are the inverse of the wanted tap.
    if has_cell(netlist_text, "auxbuf"):
        # The buffers are AC-coupled, so the taps start at mid-rail and their mean never moves.
        lines += [
            "Vtp tp 0 " + pwl(detector.square_pwl(rising, TAP_PERIOD, EDGE, 0, vdd, stop,
                                                  start=vdd / 2)),
            "Vtn tn 0 " + pwl(detector.square_pwl(rising, TAP_PERIOD, EDGE, 0, vdd, stop,
                                                  invert=True, start=vdd / 2)),
            "Rtp tp tpi 100",
            "Rtn tn tni 100",
            "Xbp vdd 0 tpi inp auxbuf",
            "Xbn vdd 0 tni inn auxbuf",
        ]
    else:
        lines += [
            "Vtp tp 0 " + pwl(detector.square_pwl(rising, TAP_PERIOD, EDGE, 0, vdd, stop,
                                                  invert=True)),
            "Vtn tn 0 " + pwl(detector.square_pwl(rising, TAP_PERIOD, EDGE, 0, vdd, stop)),
            "Rtp tp tpi 100",
            "Rtn tn tni 100",
            "Nbpn inp tpi 0 0 nmos_lvt nfin=24 l=20n",
            "Nbpp inp tpi vdd vdd pmos_lvt nfin=24 l=20n",
            "Nbnn inn tni 0 0 nmos_lvt nfin=24 l=20n",
            "Nbnp inn tni vdd vdd pmos_lvt nfin=24 l=20n",
        ]

    lines += [
        "Xsampler vdd 0 refclk inp inn holdp holdn pump strobe sampler",
        nodeset(vdd),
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
        "tran 1p %g" % stop,
        spice.wrdata(name + ".dat", ["v(refclk)", "v(inp)", "v(inn)", "v(holdp)", "v(holdn)",
                                     "v(pump)", "v(strobe)", "v(vp)", "v(vref)", "v(cmp)"]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cmp_load(netlist_text, clock):
    if has_cell(netlist_text, "DFFHQNx1_ASAP7_75t_L"):
        return "Xflop 0 vdd %s cmp cmpq DFFHQNx1_ASAP7_75t_L" % clock
    # the kit flop is not in this bench's cell list; an inverter of one fin stands in for its D pin
    return "Nldn cmpq cmp 0 0 nmos_lvt nfin=1 l=20n\nNldp cmpq cmp vdd vdd pmos_lvt nfin=1 l=20n"


def run_chain(corner, netlist_text, source_offsets, name, rscale=None, code=NOMINAL_CODE):
    """Runs one chain deck; returns per-cycle errors, held, areas, windows and the waveforms."""
    offsets = np.concatenate([np.full(SETTLE_CYCLES, source_offsets[0]), source_offsets])
    spice.run(chain_deck(corner, netlist_text, offsets, name, rscale, code), name, corner.folder)
    return read_chain(corner.folder / (name + ".dat"), corner.vdd, offsets.size, name)


def read_chain(path, vdd, cycles, name):
    wave = spice.read_table(path,
                            ["time", "v(refclk)", "v(inp)", "v(holdp)", "v(holdn)", "v(pump)",
                             "v(strobe)", "v(vp)", "v(vref)", "v(cmp)"])
    t = wave["time"]
    half = vdd / 2
    references = measure.crossings(t, wave["v(refclk)"], half, "rise")
    if references.size != cycles:
        raise SimulationError("%s: %d reference edges for %d cycles" % (name, references.size,
                                                                        cycles))
    references = references[SETTLE_CYCLES:]
    errors = detector.tap_errors(t, wave["v(inp)"], references, TAP_PERIOD, half)
    starts = np.array([first_after(t, wave["v(pump)"], half, "rise", r) for r in references])
    stops = np.array([first_after(t, wave["v(pump)"], half, "fall", s) for s in starts])
    strobes = np.array([first_after(t, wave["v(strobe)"], half, "rise", r) for r in references])
    if np.any(strobes < stops) or np.any(strobes - references > REFERENCE_PERIOD / 2):
        raise SimulationError("%s: strobe outside the hold phase after the pump window" % name)
    held = detector.window_means(t, wave["v(holdn)"] - wave["v(holdp)"], starts, stops)
    common = detector.window_means(t, (wave["v(holdn)"] + wave["v(holdp)"]) / 2, starts, stops)
    if t[-1] < references[-1] + REFERENCE_PERIOD - 2 * EDGE:
        raise SimulationError("%s: run ends before the last cycle" % name)
    # Pulse area over the hold phase only. While the sampler tracks, the taps couple into vp
    # through the pair, and that ripple does not depend on the error.
    ends = references + REFERENCE_PERIOD / 2
    area = detector.areas(t, wave["v(vp)"], wave["v(vref)"], references, ends)
    return {"t": t, "wave": wave, "references": references, "errors": errors, "held": held,
            "common": common, "area": area, "starts": starts, "stops": stops,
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
        "Chp holdp 0 {64f*cscale}",
        "Chn holdn 0 {64f*cscale}",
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
        "tran 1p %g" % stop,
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
        shifted, count = re.subn(r"^(\s*%s\s[^\n]*)$" % re.escape(device),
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
        "  tran 1p 1.2n",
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
    """Capacitance at a sampler node from a 10 MHz AC current, with the taps parked at the rails."""
    vdd = corner.vdd
    lines = [head(corner, name)]
    lines += [
        "Vdd vdd 0 %g" % vdd,
        "Vref rc 0 %g" % (vdd if refclk_level else 0.0),
        "Rref rc refclk 100",
        "Vcommon common 0 %g" % common,
        "Rcp common holdp 1e12",
        "Rcn common holdn 1e12",
        "Rtp %s inp %s" % (("0", "1g") if node == "inp" else ("vdd", "100")),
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

def main():
    clock = spice.Stopwatch()
    corner = spice.Corner.from_env()
    corner.folder.mkdir(parents=True, exist_ok=True)
    netlist_text = corner.netlist.read_text(errors="replace")
    for cell in ("sampler", "gmpump", "pfilter", "comparator", "bias"):
        if not has_cell(netlist_text, cell):
            raise SimulationError("netlist has no %s" % cell)

    # Detector gain from the coarse sweep, moved until it straddles the zero
    centre = ZERO_GUESS["auxbuf" if has_cell(netlist_text, "auxbuf") else "inverter"]
    for attempt in range(3):
        name = "coarse" if attempt == 0 else "coarse%d" % attempt
        coarse = run_chain(corner, netlist_text, COARSE + centre, name)
        held = coarse["held"]
        if np.count_nonzero(np.abs(held) < LINEAR) >= 2:
            break
        if held.min() < 0 < held.max():
            order = np.argsort(held)
            centre = float(np.interp(0.0, held[order], (COARSE + centre)[order]))
        else:
            centre += -RECENTRE if held.min() > 0 else RECENTRE
    else:
        raise SimulationError("coarse sweep never straddled the detector zero")
    slope, zero = detector.detector_gain(coarse["errors"], held, linear=LINEAR)
    span = detector.linear_range(coarse["errors"], held, slope, zero, floor=2e-3)
    zero_source = float(np.interp(zero, coarse["errors"], COARSE + centre))
    kpd_rad = slope * TAP_PERIOD / (2 * np.pi)

    # Pump area from the fine sweep around the detector zero
    fine = run_chain(corner, netlist_text, FINE + zero_source, "fine")
    area_slope = detector.area_gain(fine["errors"], fine["area"])
    area_rad = area_slope * TAP_PERIOD / (2 * np.pi)
    g_unit = area_rad * KVCO_UNIT
    t = fine["t"]
    cycle = np.linspace(0.0, REFERENCE_PERIOD * 0.999, 4000)
    vp_waves = np.array([np.interp(r + cycle, t, fine["wave"]["v(vp)"] - fine["wave"]["v(vref)"])
                         for r in fine["references"]])
    at_zero = detector.zero_error_wave(fine["errors"], vp_waves, zero)
    hold_phase = cycle < REFERENCE_PERIOD / 2
    common = float(np.interp(zero, np.sort(fine["errors"]),
                             fine["common"][np.argsort(fine["errors"])]))
    decided = detector.decisions(t, fine["wave"]["v(cmp)"], fine["strobes"], 0.9e-9 - 1e-12,
                                 corner.vdd / 2)
    clear = np.abs(fine["held"]) > 1e-3
    chain_sign_ok = bool(np.all(decided[clear] == (fine["held"][clear] > 0)))
    window = float(np.mean(fine["stops"] - fine["starts"]))
    pump_start = float(np.mean(fine["starts"] - fine["references"]))
    strobe_time = float(np.mean(fine["strobes"] - fine["references"]))

    # Resistor spread of the pump, filter and bias, relative to the corner's own scale
    base = fine["errors"][:2], fine["area"][:2]
    base_slope = detector.area_gain(*base)
    spread = {}
    for rscale in (0.8, 1.2):
        run = run_chain(corner, netlist_text, SPREAD + zero_source, "r%02d" % round(10 * rscale),
                        rscale=rscale)
        spread[rscale] = 100.0 * (detector.area_gain(run["errors"], run["area"]) / base_slope - 1)
    trim = {}
    for code in (0, 15):
        run = run_chain(corner, netlist_text, SPREAD + zero_source, "trim%d" % code, code=code)
        trim[code] = detector.area_gain(run["errors"], run["area"]) / base_slope

    # Comparator sign, delay and offset
    text, steps = sign_deck(corner, netlist_text, common)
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
    chain_delays = detector.decision_delays(t, fine["wave"]["v(strobe)"], fine["wave"]["v(cmp)"],
                                            corner.vdd / 2, least=1)

    subckt = subckt_text(netlist_text, "comparator")
    nominal = comparator_offset(corner, netlist_text, common, None, "offset")
    sensitivity, fins = {}, {}
    for pair, device in (("input", "Nina"), ("latch_n", "Nlna"), ("latch_p", "Nlpa"),
                         ("precharge", "Nrsa")):
        shifted = comparator_offset(corner, netlist_text, common, device, "offset_" + pair)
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
    figure("vp_area_per_rad", area_rad)
    figure("g_per_kvco", g_unit)
    figure("g_at_50mhz_per_v", g_unit * TARGET_KVCO)
    figure("kvco_for_target_mhz_per_v", TARGET_G / g_unit)
    figure("gm_r_tp_ps", area_rad / kpd_rad * 1e12)
    figure("g_r08_pct", spread[0.8])
    figure("g_r12_pct", spread[1.2])
    figure("g_trim0_ratio", trim[0])
    figure("g_trim15_ratio", trim[15])
    figure("pump_window_ns", window * 1e9)
    figure("pump_start_ns", pump_start * 1e9)
    figure("strobe_ns", strobe_time * 1e9)
    figure("pump_leak_mv", float(np.max(np.abs(at_zero[hold_phase]))) * 1e3)
    figure("vp_track_ripple_mv", float(np.ptp(at_zero[~hold_phase])) * 1e3)
    figure("cmp_delay_ns", float(max(delays.max(), chain_delays.max())) * 1e9)
    figure("cmp_offset_mv", nominal * 1e3)
    figure("cmp_offset_sigma_mv", sigma * 1e3)
    figure("cmp_sign_ok", sign_ok)
    figure("chain_sign_ok", int(chain_sign_ok))
    figure("ktc_mv", detector.ktc(corner.temp, tap_load) * 1e3)
    figure("tap_load_ff", tap_load * 1e15)
    figure("run_minutes", clock.minutes())


if __name__ == "__main__":
    main()
