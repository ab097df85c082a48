"""Deck pieces shared by the loop and cycles benches: the oscillator with its real loads,
the band and code that give a target frequency, and the DAC's transfer at the corner."""

import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from howl import measure, rtl, spice
from howl.measure import MeasurementError

FREF = 250e6
CLAMP_LOW = 32
CLAMP_HIGH = 479
TAP_LOAD = "60f"      # sampler input in track, from the pump bench at tt
STEP = 2e-12          # maximum step of every transient
VARACTOR_STEP = 0.01  # V on vp or vi for the varactor load
RECOVERY = 1.2e-9     # s after a control step before its charge is counted
WORKERS = 2           # ngspice processes at once in the fits and probes

# ngspice messages of a failed operating point, after which the next start is tried
OP_FAILURE = re.compile(r"gmin|source step|op failed|operating point|iteration limit|singular|"
                        r"no convergence", re.IGNORECASE)


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def static_inputs(prefix, value, width, vdd):
    """Static controls through 1 kohm, LSB first, as nets prefix0..prefixN."""
    lines = []
    for i, bit in enumerate(bits(value, width)):
        lines.append("V%s%d %s%d_src 0 %g" % (prefix, i, prefix, i, vdd * bit))
        lines.append("R%s%d %s%d_src %s%d 1k" % (prefix, i, prefix, i, prefix, i))
    return lines


# Proportional gain G that the trim table aims at
G_TARGET = 0.25

# Sampled common mode of the hold nodes (pump bench), where the share capacitors start
HOLD_COMMON = {"tt": 0.331, "ss": 0.299, "ff": 0.361}
SHARE_NODES = ("xp", "xn", "xpe", "xne")

# Integral step, Hz a reference cycle for one bang-bang decision, in both loop benches
INTEGRAL_STEP = 30e3


def table_entry(table, corner, what):
    if corner not in table:
        raise MeasurementError("no %s at corner %s" % (what, corner))
    return table[corner]


def share_start(corner, pump_path, level=None):
    """.ic line that starts the pump's share capacitors at the sampled common mode.

    They have no DC path but a 20 Mohm bleed to the hold nodes, so from the operating point's
    level they would take about seven reference cycles to settle. pump_path names the gmpump
    instance (xgm. or xpll.xgm.); level overrides the pump bench's figure at the corner.
    """
    if level is None:
        level = table_entry(HOLD_COMMON, corner, "hold common mode")
    return ".ic " + " ".join("v(%s%s)=%.4g" % (pump_path, node, level) for node in SHARE_NODES)


def integral_gain(per_code):
    """KI in 1/256 code a cycle for INTEGRAL_STEP, from the ring's Hz per DAC code.

    It is kept to whole 1/128 codes, so the loop and cycles runs keep the integral step in
    Hz that their figures were made with.
    """
    if not per_code > 0:
        raise MeasurementError("no positive frequency step per DAC code")
    return 2 * int(np.clip(round(128 * INTEGRAL_STEP / per_code), 1, 127))


def static_net(net, bit, vdd):
    """One static control through 1 kohm."""
    return ["V%s %s_src 0 %g" % (net, net, vdd * bit), "R%s %s_src %s 1k" % (net, net, net)]


def logic(ki, kf, kp, preset, vdd, locked=0):
    """The integral path's RTL through d_cosim. Its bridge outputs are ideal sources, so
    each drives its analog net through 200 ohm, about a kit flop's output resistance.
    locked stays static until the lock detector exists."""
    lines = [rtl.instance("logic", "refclk", "rst_n", "cmp", "upflag", "dnflag",
                          ["code%d_d" % i for i in range(9)], "clear_d", "clamp_low",
                          "clamp_high", ki=ki, kf=kf, kp=kp, preset=preset, vdd=vdd,
                          hold="hold_d", locked=locked)]
    lines += ["Rcode%d code%d_d code%d 200" % (i, i, i) for i in range(9)]
    lines += ["Rclear clear_d clear 200", "Rhold hold_d hold 200"]
    lines.append(logic_start(preset, vdd))
    return lines


def logic_start(preset, vdd):
    """.ic line that holds the logic's outputs where reset puts them, the clamped preset code
    with hold and clear high.

    d_cosim drives its outputs only once the transient runs, so at the operating point the DAC
    took code 0 and the PFD was out of hold. vi, held there by its own .ic, then fell by 7 mV
    within 0.25 ns of the start as the DAC buffer's output came back from 0.24 V, and took
    about 10 ns to recover, several MHz on the integral varactor.
    """
    code = int(np.clip(preset >> 7, CLAMP_LOW, CLAMP_HIGH))
    levels = ["v(code%d)=%.4g" % (i, vdd * bit) for i, bit in enumerate(bits(code, 9))]
    return ".ic " + " ".join(levels + ["v(hold)=%.4g" % vdd, "v(clear)=%.4g" % vdd])


def oscillator(band, ratio, vdd, vp=None, vi=None, divider=True, fast=False):
    """Ring, bandbank, tail reference, bias, every buffer with its real load, sampler and divider chain.

    vp and vi are held by sources when given; otherwise they stay free nets for the caller.
    The sampler's reference is held low, so it tracks, as it does between samples. fast closes
    the band bank's filter bypass.
    """
    select = {16: 0, 18: 1, 20: 2}[ratio]
    lines = [
        "Vdd vdd 0 {vdd}",
        "Iib vdd ibias 20u",
        "xbias vdd 0 ibias iband icp idac ivr vrefl vrefh vref bias",
        "xtref vdd 0 ibias iband itail tailref",
        "xbank vdd 0 itail band0 band1 band2 band3 band4 %s tail bandbank"
        % ("vdd" if fast else "0"),
        "xring vdd 0 tail vp vi p0 p1 p2 p3 n0 n1 n2 n3 ring",
    ]
    lines += static_inputs("band", band, 5, vdd)
    lines += static_inputs("sel", select, 3, vdd)
    phases = ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"]
    for i, node in enumerate(phases):
        lines.append("xq%d vdd 0 %s ck%d qbuf" % (i, node, i))
        lines.append("xf%d 0 vdd ck%d 0 sq%d DFFHQNx1_ASAP7_75t_L" % (i, i, i))
    taps = {"p0": "tap0", "n0": "tap180", "p2": "tapdiv"}
    for i, node in enumerate(phases):
        lines.append("xa%d vdd 0 %s %s auxbuf" % (i, node, taps.get(node, "ta%d" % i)))
    lines += [
        "Vrefclk refclk 0 0",
        "xsamp vdd 0 refclk tap0 tap180 holdp holdn pump strobe sampler",
        # The unused auxiliary buffers carry the sampler's tap load as a capacitor, which
        # the pump bench measured; dummy samplers would triple the run time.
        "Cta1 ta1 0 {%s*cscale}" % TAP_LOAD,
        "Cta3 ta3 0 {%s*cscale}" % TAP_LOAD,
        "Cta5 ta5 0 {%s*cscale}" % TAP_LOAD,
        "Cta6 ta6 0 {%s*cscale}" % TAP_LOAD,
        "Cta7 ta7 0 {%s*cscale}" % TAP_LOAD,
        "xdiv2 vdd 0 tapdiv half tspcdiv2",
    ]
    if divider:
        lines += ["xd1 vdd 0 half mod1 sel0 div1 fdiv div23",
                  "xd2 vdd 0 div1 mod2 sel1 div2 mod1 div23",
                  "xd3 vdd 0 div2 vdd sel2 div3 mod2 div23",
                  "xfd 0 vdd fdiv 0 fdq DFFHQNx1_ASAP7_75t_L"]
    else:
        # the 2/3 chain's first input, in place of the chain
        lines += ["Chalf half 0 {1f*cscale}", "Vfdiv fdiv 0 0"]
    if vp is not None:
        lines.append("Vvp vp 0 %.6g" % vp)
    if vi is not None:
        lines.append("Vvi vi 0 %.6g" % vi)
    return lines


@dataclass
class Oscillation:
    frequency: float
    slope: float        # V/s of tap0 at its mid-swing rising crossing
    low: float
    high: float
    divider_delay: float   # from the tap0 rising crossing before it to fdiv rising, s
    divider_edge: float    # 20-80% rise of fdiv over 0.6, s
    supply_current: float


# Each qbuf and auxbuf input is AC-coupled and self-biased, so at a plain operating point every
# flop clock, the sampler's register and the divider stand part way between the rails, and
# Newton diverges at ff. The ring is held at one instant of its cycle instead, with every
# buffer input and varactor gate held where the running ring puts it at that instant, and each
# first inverter's output held at the rail that its input gives. Every clock then starts at a
# rail and every coupling capacitor with its running charge.
RING_INSTANT = {"p0": 0.4, "n0": 0, "p1": 0, "n1": 0.4, "p2": 0.4, "n2": 0, "p3": 0.1, "n3": 0.3}


def starts(vdd, path="", ring=True, mean=None, gates="held", shunt=True):
    """Operating-point settings to try in turn; path names the instance holding the ring.

    With the ring, the same instant is tried first with source stepping alone, then half a
    period later, then with ngspice's whole sequence. mean is the running mean of a ring node
    in volts, when a run at the same point has measured it. gates is passed to ring_preset.
    Without shunt the 1 Gohm node shunts are left out, since they draw as much as the
    leakage that flows through the band bank's filter resistor.
    """
    common = ".options gmin=1e-9%s\n.nodeset %s\n" % (" rshunt=1e9" if shunt else "", " ".join(
        "v(%sxsamp.q%d)=0 v(%sxsamp.m%d)=%g" % (path, k, path, k, vdd) for k in range(1, 8)))
    if not ring:
        return (common,)
    mean = RING_MEAN * vdd if mean is None else mean
    mirrored = {node: RING_INSTANT[PARTNER[node]] for node in RING_INSTANT}
    # Plain Newton and gmin stepping fail on most of these points at ss and cost three times
    # what source stepping takes, so the first start goes straight to source stepping.
    held = ring_preset(RING_INSTANT, vdd, path, mean, gates)
    return (common + ".options noopiter gminsteps=0\n" + held,
            common + ring_preset(mirrored, vdd, path, mean, gates),
            common + held)


def run_started(corner, folder, name, body, path="", ring=True, vdd=None, mean=None, gates="held",
                only=None, used=None, shunt=True):
    """Runs a deck with each start in turn until it completes.

    vdd is the deck's own supply where it overrides the corner's; gates is passed to ring_preset.
    only, when given, holds the indices of the starts to try; used, when given, is a list that the
    index of the start that completed is appended to. shunt is passed to starts.
    """
    failures = []
    for index, start in enumerate(starts(corner.vdd if vdd is None else vdd, path, ring, mean,
                                         gates, shunt)):
        if only is not None and index not in only:
            continue
        try:
            log = spice.run(corner.preamble(name) + start + body, name, folder)
        except spice.SimulationError as error:
            failures.append(str(error))
            continue
        if used is not None:
            used.append(index)
        return log
    raise spice.SimulationError("; ".join(failures) or "%s: no start %r" % (name, only))


# RUNNING LEVELS OF THE COUPLED NODES
# Means over a running ring in runs of 12 to 20 ns at ff, tt and ss: a ring node sits at 0.24
# to 0.27 vdd and an auxbuf input at 0.477 to 0.486 vdd (band 16, mid code), and a qbuf
# input at 0.497 to 0.499 vdd (the 5.0 GHz point). qbuf's first inverter has the larger pMOS.
RING_MEAN = 0.255
BUFFER_BIAS = {"xq": 0.498, "xa": 0.481}
PHASES = ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"]
PARTNER = {"p%d" % k: "n%d" % k for k in range(4)}
PARTNER.update({"n%d" % k: "p%d" % k for k in range(4)})
BUFFER_COUPLING = 0.95    # 40 fF against the first inverter's gate and wire
INTEGRAL_COUPLING = 0.7   # 160 fF against the integral varactor
PROPORTIONAL_COUPLING = 0.75


def ring_preset(levels, vdd, path, mean, gates="held"):
    """The .ic lines that hold the ring at the given node levels and every coupled node with it.

    With gates "held" the varactor gates take their swing from the mean of the held levels, so
    that together they hold the charge that they hold while the ring runs. All the integral
    varactors share vi, and gates started about 15 mV high at tt pulled vi down by 4 mV as they
    settled, which the DAC buffer took about 10 ns to restore; the loop decks start so. With
    gates "running" the swing is taken from the running mean, the start with which every band
    point of the vco bench settled within its 0.6 ns at tt, ss and ff; with "held" one point
    at ss was still moving by 0.24% after it.
    """
    if gates not in ("held", "running"):
        raise MeasurementError("gates must be held or running, not %r" % (gates,))
    lines = ["v(%sxring.gb)=%.4g" % (path, vdd)]
    centre = float(np.mean(list(levels.values()))) if gates == "held" else mean
    for node, level in levels.items():
        swing = level - centre
        side = node[0] + node[1]
        lines.append("v(%s%s)=%.4g v(%sxring.gi%s)=%.4g v(%sxring.gp%s)=%.4g" % (
            path, node, level, path, side, vdd + INTEGRAL_COUPLING * swing,
            path, side, vdd + PROPORTIONAL_COUPLING * swing))
    for index, node in enumerate(PHASES):
        swing = levels[node] - mean
        inverted = 0 if swing > 0 else vdd
        lines.append(" ".join("v(%s%s%d.x)=%.4g v(%s%s%d.y)=%.4g" % (
            path, buffer, index, bias * vdd + BUFFER_COUPLING * swing, path, buffer, index, inverted)
            for buffer, bias in BUFFER_BIAS.items()))
    return "".join(".ic %s\n" % line for line in lines)


def mean_start(vdd, path=""):
    """Ring nodes held at the running mean while the operating point is found.

    Every coupling capacitor on the ring then starts with its running charge, so the ring
    settles within about a nanosecond.
    """
    return ".ic %s" % " ".join("v(%s%s)=%.4g" % (path, node, RING_MEAN * vdd)
                               for node in RING_INSTANT)


def same_instant(index, held):
    """Indices of the starts of run_started that hold the ring at the same instant as index."""
    return {0, 2} if held and index in (0, 2) else {index}


def transient(corner, folder, name, lines, stop, vectors, path="", ring=True, breaks=(),
              step=STEP, gates="held", start=None, used=None, shunt=True):
    """Runs lines as a KLU transient with steps of at most step; returns the log and the table.

    With the ring, the held starts of run_started come first, since they converge at every
    corner; the ring at its running mean with source stepping alone is the fallback, and the
    only start without the ring. breaks are control lines placed ahead of the run, and gates
    is passed to ring_preset. start, when given, pins the run to one start, as (group, index)
    that used received from an earlier run: decks that must begin at the same instant of the
    ring take the start of the first one. shunt is passed to starts.
    """
    tran = ".options klu\n.tran %g %g 0 %g" % (step, stop, step)
    control = "\n".join([".control"] + list(breaks) + [
        "run", "rusage all", spice.wrdata(name + ".txt", vectors) + ".endc", ".end", ""])
    first = ([mean_start(corner.vdd, path)] if ring else []) + [".options gminsteps=0"]
    failures = []
    groups = (([], True), (first, False)) if ring else ((first, False),)
    for group, (extra, held) in enumerate(groups):
        if start is not None and group != start[0]:
            continue
        index = []
        try:
            log = run_started(corner, folder, name, "\n".join(list(lines) + extra + [tran, control]),
                              path=path, ring=held, gates=gates,
                              only=None if start is None else same_instant(start[1], held),
                              used=index, shunt=shunt)
            break
        except spice.SimulationError as error:
            if not OP_FAILURE.search(str(error)) or start is not None:
                raise
            failures.append(str(error))
    else:
        raise spice.SimulationError("; ".join(failures))
    if used is not None:
        used.append((group, index[0]))
    return log, spice.read_table(folder / (name + ".txt"), ["time"] + list(vectors))


def run_oscillator(corner, folder, name, band, vp, vi, ratio=20, stop=2.2e-9, settle=1.0e-9,
                   divider=False, steps=(), temp=None, vdd=None, code=None, fast=False,
                   shunt=True):
    """One transient of the oscillator core, with the varactor load from control steps.

    Each of steps, ("vp" or "vi", time), raises that control by VARACTOR_STEP. Frequency,
    slope and swing come from settle to the first step, the divider's delay from the last
    divided edge. temp and vdd override the corner's. With code, vi is left out and the DAC
    reference, ladder and buffer drive the varactor at that code instead. fast closes the
    tail filter's bypass, and shunt is passed to starts. Returns the oscillation, the
    capacitance behind each step and the log.
    """
    if (code is None) == (vi is None):
        raise MeasurementError("run_oscillator takes either vi or code")
    if code is not None and any(which == "vi" for which, _ in steps):
        raise MeasurementError("a vi step needs vi from a source, not from the DAC")
    conditions = []
    if vdd is not None:
        corner = dataclasses.replace(corner, vdd=vdd)
        conditions.append(".param vdd=%g" % vdd)
    if temp is not None:
        conditions.append(".temp %g" % temp)
    vdd = corner.vdd
    lines = conditions + oscillator(band, ratio, vdd, divider=divider, fast=fast)
    controls = (("vp", vp), ("vi", vi))
    vectors = ["v(tap0)", "v(fdiv)", "i(vdd)", "i(vvp)", "i(vvi)"]
    if code is not None:
        controls = controls[:1]
        vectors.remove("i(vvi)")
        lines += ["xdref vdd 0 ibias vrefl vrefh dacl dach dacref",
                  "xdac vdd 0 dacl dach %s vdac dac" % " ".join("code%d" % i for i in range(9)),
                  "xdbuf vdd 0 idac vdac vi dacbuf"]
        lines += static_inputs("code", int(code), 9, vdd)
    for control, level in controls:
        points = "0 %.6g" % level
        for which, time in steps:
            if which == control:
                points += " %.6g %.6g %.6g %.6g" % (time, level, time + 10e-12,
                                                    level + VARACTOR_STEP)
        lines.append("V%s %s 0 pwl(%s)" % (control, control, points))
    # A free vi needs the varactor gates started at their running swing, as in the vco bench,
    # because gates started from the held instant pull it by several mV for about 10 ns.
    log, table = transient(corner, folder, name, lines, stop, vectors,
                           gates="held" if code is None else "running", shunt=shunt)
    if temp is not None and "Doing analysis at TEMP = %.6f" % temp not in log:
        raise spice.SimulationError("%s did not run at %g C" % (name, temp))
    t = table["time"]
    until = min([time for _, time in steps] + [stop])
    result = oscillation_figures(t, table["v(tap0)"], table["v(fdiv)"], table["i(vdd)"], vdd,
                                 settle, divider, name, until=until)
    level = 0.5 * (result.low + result.high)
    loads = [step_capacitance(t, table["v(tap0)"], table["i(v%s)" % which], time,
                              VARACTOR_STEP, level) for which, time in steps]
    return result, loads, log


def run_points(corner, folder, jobs):
    """run_oscillator on each (name, keyword arguments), WORKERS at a time, each in its own
    folder under folder; results in order."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_oscillator, corner, folder / name, name, **arguments)
                   for name, arguments in jobs]
        return [future.result() for future in futures]


def oscillation_figures(t, tap, fdiv, supply, vdd, settle, divider=True, name="run",
                        until=None):
    """Frequency, tap slope, swing and supply current from settle to until (the end when
    None), and the divider's delay and edge from the last divided edge after settle."""
    t = np.asarray(t, dtype=float)
    keep = t >= settle
    if np.count_nonzero(keep) < 3:
        raise measure.MeasurementError("%s: nothing after %.3g s" % (name, settle))
    t, tap = t[keep], np.asarray(tap)[keep]
    fdiv, current = np.asarray(fdiv)[keep], np.asarray(supply)[keep]
    steady = t <= (t[-1] if until is None else until)
    if np.count_nonzero(steady) < 3:
        raise measure.MeasurementError("%s: nothing between %.3g s and %.3g s" % (name, settle, until))
    low, high = float(np.min(tap[steady])), float(np.max(tap[steady]))
    if high - low < 0.1 * vdd:
        raise measure.MeasurementError("%s: tap0 swings only %.3g V" % (name, high - low))
    mid = 0.5 * (low + high)
    frequency = measure.frequency(t[steady], tap[steady], mid, least=4)

    # slope from the 40% and 60% crossings of the tap's own swing
    lower = measure.crossings(t[steady], tap[steady], low + 0.4 * (high - low), "rise")
    upper = measure.crossings(t[steady], tap[steady], low + 0.6 * (high - low), "rise")
    pairs = [(a, upper[upper > a][0]) for a in lower if np.any(upper > a)]
    if not pairs:
        raise measure.MeasurementError("%s: no rising edge of tap0 to take a slope from" % name)
    slope = 0.2 * (high - low) / float(np.median([b - a for a, b in pairs]))
    power = float(-np.mean(current[steady]))
    if not divider:
        return Oscillation(frequency, slope, low, high, float("nan"), float("nan"), power)

    rises = measure.crossings(t, tap, mid, "rise")
    divided = measure.crossings(t, fdiv, 0.5 * vdd, "rise")
    if divided.size < 1:
        raise measure.MeasurementError("%s: no divided edge after %.3g s" % (name, settle))
    before = rises[rises < divided[-1]]
    if before.size == 0:
        raise measure.MeasurementError("%s: no ring edge before the divided edge" % name)
    delay = float(divided[-1] - before[-1])
    f20 = measure.crossings(t, fdiv, 0.2 * vdd, "rise")
    f80 = measure.crossings(t, fdiv, 0.8 * vdd, "rise")
    starts = f20[f20 < divided[-1]]
    ends = f80[f80 > divided[-1]]
    if starts.size == 0 or ends.size == 0:
        raise measure.MeasurementError("%s: the last divided edge is cut off" % name)
    edge = float(ends[0] - starts[-1]) / 0.6
    return Oscillation(frequency, slope, low, high, delay, edge, power)


def step_capacitance(t, tap, current, time, size, level, recovery=RECOVERY, baseline=5):
    """Capacitance behind a source, from the charge it delivers after a step of size at time.

    The charge is counted over whole ring periods, from the last tap0 edge before the step
    to the first edge recovery after it, less the ring's own charge through the source over
    the same span, taken from baseline whole periods before the step.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.shape != t.shape:
        raise measure.MeasurementError("current and time differ in shape")
    if not size != 0:
        raise measure.MeasurementError("a step of zero gives no capacitance")
    rises = measure.crossings(t, tap, level, "rise")
    earlier = rises[rises < time]
    later = rises[rises > time + recovery]
    if earlier.size < baseline + 1:
        raise measure.MeasurementError("fewer than %d ring periods before the step" % baseline)
    if later.size == 0:
        raise measure.MeasurementError("no ring edge %.3g s after the step" % recovery)
    window = (t >= earlier[-1]) & (t <= later[0])
    charge = -np.trapezoid(current[window], t[window])
    quiet = (t >= earlier[-1 - baseline]) & (t <= earlier[-1])
    ambient = -np.trapezoid(current[quiet], t[quiet]) / (earlier[-1] - earlier[-1 - baseline])
    capacitance = (charge - ambient * (later[0] - earlier[-1])) / size
    if not capacitance > 0:
        raise measure.MeasurementError("the step gives no positive capacitance")
    return float(capacitance)


def dac_levels(corner, folder, codes):
    """vi of the DAC and its buffer, and vref, at each code, from one operating point each."""
    jobs = []
    for code in codes:
        lines = ["Vdd vdd 0 {vdd}", "Iib vdd ibias 20u",
                 "xbias vdd 0 ibias iband icp idac ivr tapl taph vref bias",
                 "xdref vdd 0 ibias tapl taph vrefl vrefh dacref",
                 "xdac vdd 0 vrefl vrefh %s vdac dac" % " ".join("code%d" % i for i in range(9)),
                 "xdbuf vdd 0 idac vdac vi dacbuf",
                 "Nbandload iband iband vdd vdd pmos_lvt l=80n nfin=32", "Rcp icp 0 1k", "Rvr ivr 0 1k"]
        lines += static_inputs("code", int(code), 9, corner.vdd)
        deck = corner.preamble("dac transfer at code %d" % code) + "\n".join(lines) + """
.op
.control
run
print v(vi) v(vref)
.endc
.end
"""
        jobs.append(("dac%d" % code, deck))
    logs = spice.run_many(jobs, folder, workers=WORKERS)
    values = [spice.measures(log, ["v(vi)", "v(vref)"]) for log in logs]
    return np.array([v["v(vi)"] for v in values]), float(np.mean([v["v(vref)"] for v in values]))


def dac_transfer(corner, folder, codes=(CLAMP_LOW, 256, CLAMP_HIGH)):
    """Straight line of vi against the DAC code, and vref."""
    vi, vref = dac_levels(corner, folder, codes)
    slope, offset = np.polyfit(np.array(codes, dtype=float), vi, 1)
    if slope <= 0:
        raise measure.MeasurementError("vi falls with the DAC code")
    return slope, offset, vref


def code_for(corner, folder, vi_target, guess, tries=3):
    """DAC code, with its fraction, that gives vi_target, and vi at the whole codes around it.

    The straight-line transfer can be a few LSB off, which is several MHz on the integral
    varactor, so the two whole codes on either side are taken from their own operating
    points. Returns the code and a dict of those two codes' vi.
    """
    for _ in range(tries):
        whole = int(np.clip(np.floor(guess), CLAMP_LOW, CLAMP_HIGH - 1))
        levels, _ = dac_levels(corner, folder, (whole, whole + 1))
        step = levels[1] - levels[0]
        if not step > 0:
            raise measure.MeasurementError("vi does not rise from code %d to %d" % (whole, whole + 1))
        code = whole + (vi_target - levels[0]) / step
        if whole <= code <= whole + 1 or code < CLAMP_LOW or code > CLAMP_HIGH:
            return float(np.clip(code, CLAMP_LOW, CLAMP_HIGH)), {whole: levels[0], whole + 1: levels[1]}
        guess = code
    raise measure.MeasurementError("no DAC code found for vi = %.4g V" % vi_target)


def search_band(corner, folder, vp, vi, target, ratio, guesses=(16, 24), rounds=3):
    """Band whose frequency at vp, vi lies nearest the target, and every oscillation seen.

    Frequency rises nearly linearly with the band code. Each round runs two bands at once:
    first the guesses, then the two bands either side of the target on a straight line
    through the nearest points seen, until two adjacent bands bracket the target or an end
    band is reached.
    """
    seen = {}

    def run(bands):
        bands = [b for b in dict.fromkeys(int(np.clip(b, 0, 31)) for b in bands) if b not in seen]
        jobs = [("band%02d" % b, dict(band=b, vp=vp, vi=vi, ratio=ratio)) for b in bands]
        for b, (result, _, _) in zip(bands, run_points(corner, folder, jobs)):
            seen[b] = result

    run(guesses)
    for _ in range(rounds):
        frequency = {b: seen[b].frequency for b in seen}
        below = [b for b in frequency if frequency[b] <= target]
        above = [b for b in frequency if frequency[b] > target]
        if below and above and min(above) == max(below) + 1:
            break
        if not above and 31 in frequency or not below and 0 in frequency:
            break
        nearest = sorted(frequency, key=lambda b: abs(frequency[b] - target))[:2]
        a, b = sorted(nearest)
        per_band = (frequency[b] - frequency[a]) / (b - a)
        if not per_band > 0:
            raise MeasurementError("frequency does not rise with the band code")
        estimate = a + (target - frequency[a]) / per_band
        run([np.floor(estimate), np.floor(estimate) + 1])
    best = min(seen, key=lambda b: abs(seen[b].frequency - target))
    return best, seen


def solve_vi(fit, vp, target, vi_low, vi_high):
    """vi at which the fitted ring gives the target, by bisection over the DAC's range."""
    if not fit.frequency(vp, vi_low) <= target <= fit.frequency(vp, vi_high):
        raise MeasurementError("%.4g GHz lies outside the band's DAC range" % (target / 1e9))
    for _ in range(60):
        middle = 0.5 * (vi_low + vi_high)
        if fit.frequency(vp, middle) < target:
            vi_low = middle
        else:
            vi_high = middle
    return 0.5 * (vi_low + vi_high)
