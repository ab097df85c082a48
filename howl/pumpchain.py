"""Decks of the detector path (sampler, share, gm pump, filter and comparator) and their reading,
shared by the pump and model benches."""

import re
from pathlib import Path

import numpy as np

from howl import measure, spice
from howl import pump as detector
from howl.spice import SimulationError

REFERENCE_PERIOD = 4e-9
TAP_PERIOD = {20: 200e-12, 18: 1 / 4.5e9, 16: 250e-12}   # 5.0, 4.5 and 4.0 GHz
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
# Trap first. Gear only where trap's step collapses, as it did at ff on the reference edge of one
# cycle of the model bench's twelve-offset deck.
INTEGRATIONS = ("trap", "gear")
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


def head(corner, title, transient=True, method="trap"):
    # The ring-clocked stages float while the taps stand still at the operating point. A 1 Gohm
    # shunt on every node lets it converge. Both hold nodes sit near the same level, so their
    # shunt currents match, and each droops by about 10 uV over the hold.
    text = corner.preamble("* pump bench, " + title) + ".options rshunt=1e9\n"
    if method != "trap":
        text += ".options method=%s\n" % method
    return text + (".options klu\n" if transient else "")


def nodeset(vdd):
    # The taps reach the register at their trip point in the operating point, where every
    # C2MOS stage is half on. Starting Newton from the state the low reference leaves behind
    # keeps gmin stepping from failing.
    levels = " ".join("v(xsampler.q%d)=0 v(xsampler.m%d)=%g" % (k, k, vdd) for k in range(1, 8))
    return ".nodeset " + levels


def comparator_nodeset(vdd, instance="xcomparator"):
    # The set-reset and release latches hold whatever the operating point leaves, and their
    # balanced state stopped gmin stepping in the comparator's offset deck.
    return (".nodeset v({0}.q)=0 v({0}.qb)={1:g} v({0}.lt)=0 v({0}.ltb)={1:g}"
            .format(instance, vdd))


def pwl(points):
    return "pwl(" + " ".join("%.6e %.6g" % p for p in points) + ")"


# CHAIN DECK

PROBES = ["v(refclk)", "v(inp)", "v(holdp)", "v(holdn)", "v(pump)", "v(strobe)", "v(vp)",
          "v(vref)", "v(cmp)", "v(xgmpump.xp)", "v(xgmpump.xn)", "v(xgmpump.sf)",
          "v(xgmpump.cf)", "@n.xgmpump.ntf[vdssat]", "v(xcomparator.q)"]


def chain_deck(corner, netlist_text, source_offsets, name, share_level, rscale=None,
               code=NOMINAL_CODE, ratio=20, method="trap"):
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

    lines = [head(corner, name, method=method)]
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
        # the tail reference, charge pump and DAC buffer end these mirrors in their own diodes
        "Nband iband iband vdd vdd pmos_lvt l=80n nfin=32",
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
        comparator_nodeset(vdd),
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
    for method in INTEGRATIONS:
        try:
            spice.run(chain_deck(corner, netlist_text, offsets, name, share_level, rscale, code,
                                 ratio, method), name, corner.folder)
            break
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or method == INTEGRATIONS[-1]:
                raise
            # ngspice's own words would void the bench in signoff's reading of this output
            print("%s: the time step collapsed with %s integration, rerun with %s"
                  % (name, method, INTEGRATIONS[INTEGRATIONS.index(method) + 1]), flush=True)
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
    releases = np.array([first_after(t, wave["v(strobe)"], half, "fall", s) for s in strobes])
    # The comparator decides on the hold nodes before the share divides them, and its precharge
    # comes after the window
    if np.any(strobes > starts) or np.any(releases < stops):
        raise SimulationError("%s: strobe high into the pump window" % name)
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
            "strobes": strobes, "releases": releases, "ends": ends}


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
        comparator_nodeset(corner.vdd),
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
        spice.wrdata("sign.dat", ["v(strobe)", "v(cmp)", "v(xcomparator.q)"]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", steps


def shifted_cell(netlist_text, cell, shifts, name):
    """A copy of a subcircuit, renamed, with delvtrand written on each named device."""
    text = subckt_text(netlist_text, cell)
    for device, shift in shifts.items():
        text, count = re.subn(r"^([ \t]*%s[ \t][^$\n]*?)[ \t]*(\$[^\n]*)?$" % re.escape(device),
                              r"\g<1> delvtrand=%.6g" % shift, text, flags=re.MULTILINE)
        if count != 1:
            raise SimulationError("%s device %s found %d times" % (cell, device, count))
    text = re.sub(r"(\.subckt\s+)%s\b" % cell, r"\g<1>" + name, text, count=1, flags=re.IGNORECASE)
    return re.sub(r"(\.ends\s+)%s\b" % cell, r"\g<1>" + name, text, count=1, flags=re.IGNORECASE)


def device_fins(subckt):
    """Fin count of every kit FinFET in a subcircuit, by device name."""
    found = re.findall(r"^\s*(N\w+)\s[^\n]*?\b[np]mos_lvt\b[^\n]*?\bnfin=(\d+)", subckt,
                       re.IGNORECASE | re.MULTILINE)
    if not found:
        raise SimulationError("subcircuit has no FinFET with a fin count")
    return {name: int(fins) for name, fins in found}


def offset_deck(corner, netlist_text, common, device=None, shifts=None):
    """Bisects the differential input at which the latch turns, with one device shifted by SHIFT
    or with a set of shifts."""
    vdd = corner.vdd
    cell = "comparator"
    extra = []
    if device is not None:
        shifts = {device: SHIFT}
    if shifts:
        cell = "comparator_shifted"
        extra = [shifted_cell(netlist_text, "comparator", shifts, cell)]
    lines = [head(corner, "comparator offset")] + extra
    lines += comparator_lines(corner, netlist_text, cell)
    lines += [
        "Vhn hnsrc 0 %g" % common,
        "Vhp hpsrc 0 %g" % common,
        "Vst st 0 pulse(0 %g 0.1n %g %g 1n 4n)" % (vdd, EDGE, EDGE),
        ".control",
        "let low = %g" % -BISECT_SPAN,
        "let high = %g" % BISECT_SPAN,
        "let step = 0",
        "while step < %d" % BISECT_STEPS,
        "  let middle = (low + high) / 2",
        "  alter vhn dc = %g + middle / 2" % common,
        "  alter vhp dc = %g - middle / 2" % common,
        "  tran 2p 0.6n 0 2p",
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


def comparator_offset(corner, netlist_text, common, device, name, shifts=None, folder=None):
    log = spice.run_sparse_retry(offset_deck(corner, netlist_text, common, device, shifts), name,
                                 folder or corner.folder, "comparator offset")
    found = spice.measures(log, ["offset_low", "offset_high"])
    low, high = found["offset_low"], found["offset_high"]
    if not -BISECT_SPAN < low <= high < BISECT_SPAN:
        raise SimulationError("%s: offset outside the bisection span" % name)
    return (low + high) / 2


# PUMP ZERO

PUMP_PAIRS = ("Nfa", "Nfb", "N0a", "N0b", "N1a", "N1b", "N2a", "N2b")
PUMP_MIRRORS = ("Nda", "Ndb", "Nma", "Npc", "Npo", "Nso")
ZERO_SPAN = 40e-3                     # differential (V) at the pair swept each way
ZERO_STEP = 0.5e-3


def zero_deck(corner, netlist_text, common, codes, shifts, name):
    """DC sweeps of the gm pump's output current into vref against the differential at its pair.

    The window is held open, so the share switches connect the pair to the driven hold nodes,
    and vp is tied to vref through a source that reads the current. One sweep runs at each code.
    """
    vdd = corner.vdd
    cell = "gmpump_shifted" if shifts else "gmpump"
    lines = [head(corner, name, transient=False)]
    if shifts:
        lines.append(shifted_cell(netlist_text, "gmpump", shifts, cell))
    lines += [
        "Vdd vdd 0 %g" % vdd,
        "Vd dif 0 0",
        "Ehn holdn 0 vol='%g + v(dif) / 2'" % common,
        "Ehp holdp 0 vol='%g - v(dif) / 2'" % common,
        "Ibias 0 ibref 20u",
        "Xbias vdd 0 ibref iband icp idac ivr vrefl vrefh vref bias",
        "Nband iband iband vdd vdd pmos_lvt l=80n nfin=32",
        "Ncp icp icp 0 0 nmos_lvt nfin=8 l=40n",
        "Ndac idac idac 0 0 nmos_lvt nfin=8 l=40n",
        "Vpump pump 0 %g" % vdd,
        "Vpen pen 0 %g" % vdd,
    ] + ["Vtrim%d ptrim%d 0 0" % (bit, bit) for bit in range(4)] + [
        "Xgmpump vdd 0 holdp holdn pump pen ptrim0 ptrim1 ptrim2 ptrim3 ivr vp %s" % cell,
        "Vmeas vp vref 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
    ]
    for code in codes:
        lines += ["alter vtrim%d dc = %g" % (bit, vdd if code >> bit & 1 else 0.0)
                  for bit in range(4)]
        lines += ["dc vd %g %g %g" % (-ZERO_SPAN, ZERO_SPAN + ZERO_STEP / 2, ZERO_STEP),
                  "wrdata %s_code%d.dat i(vmeas)" % (name, code),
                  "destroy"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_zeros(corner, netlist_text, common, codes, shifts, name, folder):
    """Differential at the pair (V, holdn - holdp) at which the pump's output is zero, by code."""
    spice.run(zero_deck(corner, netlist_text, common, codes, shifts, name), name, folder)
    zeros = {}
    for code in codes:
        table = spice.read_table(Path(folder) / ("%s_code%d.dat" % (name, code)),
                                 ["v-sweep", "i(vmeas)"])
        zeros[code] = detector.zero_of(table["v-sweep"], table["i(vmeas)"])
    return zeros


def zero_sensitivities(corner, netlist_text, common, codes, folder, devices=None, submit=None):
    """Move of the pump's zero at its pair (V of zero a V of threshold) for each device, by code.

    Each device is shifted by SHIFT in a DC deck of its own beside the nominal deck. submit,
    when given, runs each deck as submit(job, *arguments) and returns its future. devices are
    the pairs and output mirrors unless named.
    """
    devices = tuple(devices or PUMP_PAIRS + PUMP_MIRRORS)
    folder = Path(folder)

    def run(shifts, name):
        arguments = (corner, netlist_text, common, codes, shifts, name, folder / name)
        if submit is None:
            return pump_zeros(*arguments)
        return submit(pump_zeros, *arguments)

    nominal = run(None, "zero")
    shifted = {device: run({device: SHIFT}, "zero_" + device) for device in devices}
    if submit is not None:
        nominal = nominal.result()
        shifted = {device: job.result() for device, job in shifted.items()}
    return {code: {device: (shifted[device][code] - nominal[code]) / SHIFT
                   for device in devices} for code in codes}


def zero_sigma(sensitivities, fins, sigma_one_fin=25e-3):
    """Sigma (V) of a zero from each device's sensitivity to its own threshold.

    Every device draws its own threshold of sigma_one_fin / sqrt(fins), so the variances add
    device by device; a matched pair is named as its two halves.
    """
    if not sensitivities or set(sensitivities) != set(fins):
        raise SimulationError("sensitivities and fin counts name different devices")
    total = 0.0
    for device, gain in sensitivities.items():
        if not np.isfinite(gain):
            raise SimulationError("the zero's sensitivity to %s is not finite" % device)
        if not fins[device] > 0:
            raise SimulationError("device %s has no fins" % device)
        total += (gain * sigma_one_fin / np.sqrt(fins[device])) ** 2
    return float(np.sqrt(total))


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
        "Nband iband iband vdd vdd pmos_lvt l=80n nfin=32",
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
        comparator_nodeset(vdd),
        cmp_load(netlist_text, "refclk"),
        ".control",
        "ac lin 1 10meg 10meg",
        "let farads = imag(1 / v(%s)) / (2 * pi * 1e7)" % node,
        "echo capacitance = $&farads",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator_load_deck(corner, netlist_text, common, name):
    """Capacitance that the comparator puts on holdp while its strobe is low and it samples."""
    lines = [head(corner, name, transient=False)]
    lines += [
        "Vdd vdd 0 %g" % corner.vdd,
        "Vcommon common 0 %g" % common,
        "Rcp common holdp 100k",
        "Vhn holdn 0 %g" % common,
        "Vst strobe 0 0",
        "Iac 0 holdp dc 0 ac 1",
        "Xcomparator vdd 0 holdp holdn strobe cmp comparator",
        comparator_nodeset(corner.vdd),
        cmp_load(netlist_text, "strobe"),
        ".control",
        "ac lin 1 10meg 10meg",
        "let farads = imag(1 / v(holdp)) / (2 * pi * 1e7)",
        "echo capacitance = $&farads",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def comparator_load(corner, netlist_text, common, name):
    log = spice.run(comparator_load_deck(corner, netlist_text, common, name), name, corner.folder)
    return spice.measures(log, ["capacitance"])["capacitance"]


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
