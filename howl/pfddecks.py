"""Decks of the dead-zone PFD and charge pump and the search of its windows, shared by the pfd
and model benches."""

from pathlib import Path

import numpy as np

from howl import junction, spice
from howl.measure import MeasurementError, crossings, sample
from howl.pfd import cycle_pulses, effective_window, hold_start, pairing_errors, window_bracket

PERIOD = 4e-9
EDGE = 20e-12
START = 1e-9                # first reference edge, a settling cycle at zero error
LOAD = 2e3                  # proportional filter resistor seen by the pump
STEPS = ("3p", "2p")        # maximum steps; the kit flops can stop a run with "timestep too small"
SWING = 0.15                # vp excursion over which the pump must hold its current
SPAN = (1.5e-9, 1.5e-9)     # window around each reference edge that holds its pulses

# Search of the dead-zone edges, in seconds of divided-edge error
COARSE = {0: [100e-12], 1: [200e-12, 700e-12]}
EXTEND = {0: 100e-12, 1: 300e-12}
FINE = 4e-12
LEAD = 5e-12                # least excess of the edge over error less width
CLEARED = (1.2e-9, 2.0e-9)  # clear in each search cycle, after its reference edge
RESOLUTION = 1.01 * FINE
POINTS = 5
PASSES = 4
DPIN = "0.59f"              # D pin of a synchronising flop, from the kit Liberty at tt
FLOPS = ("DFFASRHQNx1_ASAP7_75t_L", "DFFHQNx1_ASAP7_75t_L")
MODELS = ("nmos_lvt", "pmos_lvt")

# Hold start: two cycles held, three after release with the divided edge late, one cycle whose
# large error sets upflag, a one-cycle hold in which the divided edge moves early, and three
# cycles after the second release. The divider runs from before the first reference edge, and
# clear stays low, so only hold can clear the flag.
HOLD_START = 5e-9
HOLD_PLAN = [(1, 120e-12)] * 5 + [(1, 500e-12)] + [(1, -70e-12)] * 4
HOLD_RELEASES = (1, 6)      # reference cycles whose falling edge releases hold
HOLD_SET = 5                # cycle that sets a flag just before hold is raised again
HOLD_HELD = [0, 1, 6]
HOLD_QUIET = [2, 3, 4, 7, 8, 9]
LOGIC_DELAY = 50e-12        # clock edge to a logic output
PAIRING = 10e-12            # raw up less raw dn against the error, a paired start


def header(corner, title):
    # Gear in place of trap, because trap stops at ff with "timestep too small" on the clock
    # pin of the kit flops. The sparse solver in place of KLU, because KLU with gear stops the
    # same way on refclk at tt and ff and runs no faster on these decks.
    return corner.preamble(title) + ".options method=gear\n"


def flop_basis(text, cells=FLOPS):
    """Line naming the netlist that each kit flip-flop comes from and its junction geometry.

    text holds the decks' includes in order, and ngspice keeps the first definition of a
    subcircuit, so the first one found is the one described. An extracted cell instantiates
    its own parasitic networks (PM_ cells), a cell written from the CDL does not.
    """
    kinds, counts = set(), []
    for cell in cells:
        lines = spice._subckt_lines(text, cell)
        if lines is None:
            raise MeasurementError("kit flip-flop %s is not in the decks' netlist" % cell)
        body = lines[1:-1]
        devices = [line for line in body
                   if any(word.lower() in MODELS for word in line.split("$")[0].split()[1:])]
        if not devices:
            raise MeasurementError("kit flip-flop %s has no transistor" % cell)
        bare = junction.missing("\n".join(devices))
        if bare:
            raise MeasurementError("%s: %d of %d devices lack the junction geometry of their fins "
                                   "(%s)" % (cell, len(bare), len(devices), ", ".join(bare[:3])))
        parasitic = "pm_%s%%" % cell.lower()
        extracted = any(line.lower().startswith("x") and parasitic in line.lower()
                        for line in body)
        kinds.add("extracted" if extracted else "CDL")
        counts.append("%s %d devices" % (cell, len(devices)))
    if len(kinds) != 1:
        raise MeasurementError("kit flip-flops come from both the extracted and the CDL netlist")
    return ("kit flip-flops from the kit's %s netlist, junction geometry of their fins on every "
            "device: %s" % (kinds.pop(), ", ".join(counts)))


def deck_flops(corner):
    """flop_basis of the netlists that the decks include."""
    paths = ([corner.cells] if corner.cells is not None else []) + [corner.junction_netlist()]
    return flop_basis("\n".join(Path(path).read_text(errors="replace") for path in paths))


def ps(seconds):
    return "%.6gp" % (seconds * 1e12)


# CHARGE PUMP

def pump_deck(corner):
    return header(corner, "pfd bench: charge pump currents") + f"""
Vdd vdd 0 {{vdd}}
Vx vx 0 {{vdd/2}}
Vsa vx vpa 0
Vsb vx vpb 0
Ia 0 ina 20u
Ib 0 inb 20u
Xba vdd 0 ina nca ia nda nea nfa nga vra bias
Xbb vdd 0 inb ncb ib ndb neb nfb ngb vrb bias
* Other consumers of the bias currents
Rt1 nca 0 30k
Rt2 nda 0 30k
Rt3 nea 0 20k
Rt4 ncb 0 30k
Rt5 ndb 0 30k
Rt6 neb 0 20k
Rua vdd upa 1k
Rda dna 0 1k
Rub upb 0 1k
Rdb vdd dnb 1k
Xa vdd 0 upa dna ia vpa chargepump
Xb vdd 0 upb dnb ib vpb chargepump
.dc Vx {{vdd/2-{SWING}}} {{vdd/2+{SWING}}} {SWING / 2}
.control
run
{spice.wrdata("pump.dat", ["v(vx)", "i(vsa)", "i(vsb)"])}.endc
.end
"""


def measure_pump(corner):
    spice.run(pump_deck(corner), "pump", corner.folder)
    table = spice.read_table(corner.folder / "pump.dat", ["v(vx)", "i(vsa)", "i(vsb)"])
    vp = table["v(vx)"]
    if vp.size != 5:
        raise MeasurementError("pump sweep has %d points, not 5" % vp.size)
    # Current leaves the pump into vp through Vsa, and enters it from vp through Vsb
    source = -table["i(vsa)"]
    sink = table["i(vsb)"]
    middle = int(np.argmin(np.abs(vp - corner.vdd / 2)))
    up, dn = source[middle], sink[middle]
    if up <= 0 or dn <= 0:
        raise MeasurementError("pump current has the wrong sign (up %.3g A, dn %.3g A)" % (up, dn))
    droop = max(np.max(1 - source / up), np.max(1 - sink / dn))
    return {"cp_up_ua": up * 1e6, "cp_dn_ua": dn * 1e6,
            "cp_mismatch_pct": 200 * abs(up - dn) / (up + dn),
            "cp_droop_pct": 100 * droop}


# PFD DECKS

def pwl(points):
    return " ".join("%s %s" % (ps(time), level) for time, level in points)


def levels(changes, initial):
    """PWL of a logic level through 1 kohm: (time, high) changes with 20 ps edges."""
    points, state = [(0, "{vdd}" if initial else 0)], initial
    for time, high in changes:
        if high != state:
            points += [(time, "{vdd}" if state else 0), (time + EDGE, "{vdd}" if high else 0)]
            state = high
    return pwl(points)


def pulse_train(intervals):
    """PWL of a logic level that is high over each (rise, fall) interval."""
    changes = sorted([(rise, True) for rise, _ in intervals]
                     + [(fall, False) for _, fall in intervals])
    initial = bool(changes) and changes[0] == (0.0, True)
    return levels(changes[1:] if initial else changes, initial)


def pfd_deck(corner, plan, name, clears=(), holds=(), flops=False, step=STEPS[0],
             start=START, lead_in=0, reset_clear=True):
    """plan: (wide, error) for each reference cycle; clears and holds: (rise, fall) times.

    lead_in divided edges come before the first reference edge, at the first cycle's error.
    """
    stop = start + len(plan) * PERIOD - 0.5e-9
    divided = [(0, 0)]
    skews = [plan[0][1]] * lead_in + [skew for _, skew in plan]
    for k, skew in enumerate(skews):
        edge = start + (k - lead_in) * PERIOD + skew
        divided += [(edge - EDGE / 2, 0), (edge + EDGE / 2, "{vdd}"),
                    (edge + PERIOD / 2 - EDGE / 2, "{vdd}"), (edge + PERIOD / 2 + EDGE / 2, 0)]
    wide = [(start + k * PERIOD - 2.5e-9, bool(w)) for k, (w, _) in enumerate(plan) if k]
    # Clear is high from the start, as the logic holds it in reset, so the flags start low
    if reset_clear:
        clears = [(0.0, start + 2e-9)] + list(clears)
    if flops:
        # Held clock: a clocked kit flop here makes each time point four times slower.
        flags = ("Xsu 0 vdd 0 upflag squ DFFHQNx1_ASAP7_75t_L\n"
                 "Xsd 0 vdd 0 dnflag sqd DFFHQNx1_ASAP7_75t_L\n")
    else:
        # The flags do not enter the window, and even an idle kit flop slows the run by 70%.
        flags = "Csu upflag 0 %s\nCsd dnflag 0 %s\n" % (DPIN, DPIN)
    vectors = ["v(refclk)", "v(fdiv)", "v(up)", "v(dn)", "v(xpfd.upr)", "v(xpfd.dnr)",
               "v(upflag)", "v(dnflag)"]
    return header(corner, "pfd bench: " + name) + f"""
* STIMULI
* The operating point of the kit flops fails at ff whatever the node set, so it is found at
* zero supply, and the supply ramps up over 100 ps, a cycle before the first edge.
Vdd vdd 0 pwl(0 0 100p {{vdd}})
Vref rs 0 pulse(0 {{vdd}} {ps(start - EDGE / 2)} {ps(EDGE)} {ps(EDGE)} {ps(PERIOD / 2 - EDGE)} {ps(PERIOD)})
Vdiv ds 0 pwl({pwl(divided)})
Vwide ws 0 pwl({levels(wide, bool(plan[0][0]))})
Vclear cs 0 pwl({pulse_train(clears)})
Vhold hs 0 pwl({pulse_train(holds)})
Rref rs refclk 100
Rlog rs logclk 100
Rdiv ds fdiv 100
Rwide ws wide 1k
Rclear cs clear 1k
Rhold hs hold 1k
Cwref refclk 0 {{0.15f*wireload*cscale}}
Cwdiv fdiv 0 {{0.15f*wireload*cscale}}

* BLOCKS AND LOADS
Xpfd vdd 0 refclk fdiv wide clear hold up dn upflag dnflag dzpfd
{flags}* With the bias block in this deck the operating point fails gmin stepping at ff, so a
* source stands in for its 10 uA here. The pump deck runs the pump from the bias block.
Iicp 0 icp 10u
Xcp vdd 0 up dn icp vp chargepump
Rload vp vmid {{{LOAD:g}*rscale}}
Vmid vmid 0 {{vdd/2}}

.tran 2p {ps(stop)} 0 {step}
.control
run
{spice.wrdata(name + ".dat", vectors)}.endc
.end
"""


def run_pfd(corner, plan, name, first=1, **options):
    """Runs a deck and returns its table, reference edges, measured errors and the pulses
    from reference edge `first` on."""
    for step in STEPS:
        try:
            spice.run(pfd_deck(corner, plan, name, step=step, **options), name, corner.folder)
            break
        except spice.SimulationError:
            log = (corner.folder / (name + ".log")).read_text(errors="replace")
            if "timestep too small" not in log.lower() or step == STEPS[-1]:
                raise
    table = spice.read_table(corner.folder / (name + ".dat"))
    t = table["time"]
    half = corner.vdd / 2
    references = crossings(t, table["v(refclk)"], half, "rise")
    divided = crossings(t, table["v(fdiv)"], half, "rise")
    lead_in = options.get("lead_in", 0)
    if references.size != len(plan) or divided.size != len(plan) + lead_in:
        raise MeasurementError("%s: %d reference and %d divided edges for %d cycles"
                               % (name, references.size, divided.size, len(plan)))
    skew = divided[lead_in:] - references
    planned = np.array([s for _, s in plan])
    if np.max(np.abs(skew - planned)) > 3e-12:
        raise MeasurementError("%s: measured error departs from the plan by %.3g s"
                               % (name, np.max(np.abs(skew - planned))))
    pulses = {n: cycle_pulses(t, table["v(%s)" % n], half, references[first:], *SPAN)
              for n in ("up", "dn", "xpfd.upr", "xpfd.dnr")}
    return table, references, skew, pulses


# WINDOW SEARCH

def search(corner, passes=PASSES):
    keys = [(wide, sign) for wide in (0, 1) for sign in (1, -1)]
    bounds = {key: (0.0, float("inf")) for key in keys}
    found = {n: [] for n in ("wide", "skew", "up", "dn", "upr", "dnr")}
    plan = [(0, 0.0), (1, 0.0)] + [(w, s * m) for w, s in keys for m in COARSE[w]]

    for number in range(passes):
        # Both flags are cleared in every cycle, so each pulse meets a clear flag as in the flag
        # deck and in acquisition. A flag left set takes the Miller load of its 14-fin set
        # device off up or dn and lets a runt at the window edge reach half supply.
        clears = [(START + k * PERIOD + CLEARED[0], START + k * PERIOD + CLEARED[1])
                  for k in range(1, len(plan) + 1)]
        _, _, skew, pulses = run_pfd(corner, [(0, 0.0)] + plan, "sweep%d" % number,
                                     clears=clears)
        found["wide"] += [w for w, _ in plan]
        found["skew"] += list(skew[1:])
        for short, long in (("up", "up"), ("dn", "dn"), ("upr", "xpfd.upr"), ("dnr", "xpfd.dnr")):
            found[short] += list(pulses[long])
        data = {n: np.array(v) for n, v in found.items()}

        plan = []
        for wide, sign in keys:
            chosen = data["wide"] == wide
            silent, pulsing = window_bracket(data["skew"][chosen], data["up"][chosen],
                                             data["dn"][chosen], sign)
            bounds[(wide, sign)] = (silent, pulsing)
            if pulsing - silent <= RESOLUTION:
                continue
            if np.isinf(pulsing):
                grid = silent + EXTEND[wide] * np.arange(1, 3)
            else:
                # A filtered pulse grows one for one with the error, so the narrowest pulse
                # seen puts the edge 5 to 25 ps above its error less its width.
                width = data["up" if sign > 0 else "dn"][chosen]
                magnitude = sign * data["skew"][chosen]
                narrow = np.argmin(np.where(width > 0, magnitude, np.inf))
                base = max(silent, magnitude[narrow] - width[narrow] + LEAD)
                grid = base + FINE * np.arange(POINTS)
                grid = grid[(grid > silent + 0.2 * FINE) & (grid < pulsing - 0.2 * FINE)]
                if grid.size < 2:
                    grid = np.linspace(silent, pulsing, POINTS + 2)[1:-1]
            plan += [(wide, sign * m) for m in grid]
        if not plan:
            break
    return data, bounds


def flag_check(corner, data):
    """Narrowest filtered pulse of each kind, then clear for one reference cycle."""
    plan, events = [(0, 0.0)], []
    for wide in (0, 1):
        for sign, flag in ((1, "upflag"), (-1, "dnflag")):
            chosen = (data["wide"] == wide) & (data["up" if sign > 0 else "dn"] > 0)
            magnitude = np.min(sign * data["skew"][chosen])
            events.append((len(plan), wide, sign, flag))
            plan += [(wide, sign * (magnitude + 0.5e-12)), (wide, 0.0), (wide, 0.0)]
    # The logic raises clear one flop delay after the edge that reads the flag
    clears = [(START + (k + 1) * PERIOD + 50e-12, START + (k + 2) * PERIOD + 50e-12)
              for k, _, _, _ in events]
    table, references, _, pulses = run_pfd(corner, plan, "flags", clears=clears, flops=True)
    t = table["time"]
    half = corner.vdd / 2
    ok = True
    for k, wide, sign, flag in events:
        other = "dnflag" if flag == "upflag" else "upflag"
        width = pulses["up" if sign > 0 else "dn"][k - 1]
        if width <= 0:
            raise MeasurementError("no filtered pulse at the narrowest error (wide %d, sign %d)"
                                   % (wide, sign))
        read, after = references[k + 1], references[k + 2]
        held = sample(t, table["v(%s)" % flag], [read - 0.1e-9])[0] > half
        stray = sample(t, table["v(%s)" % other], [read - 0.1e-9])[0] > half
        cleared = sample(t, table["v(%s)" % flag], [after - 0.1e-9])[0] < half
        ok &= held and cleared and not stray
    return ok


# HOLD START

def hold_check(corner):
    """PFD started from hold with the divided edge late, then early: silent and paired."""
    falls = [HOLD_START + k * PERIOD + PERIOD / 2 + LOGIC_DELAY for k in range(len(HOLD_PLAN))]
    holds = [(0.0, falls[HOLD_RELEASES[0]]), (falls[HOLD_SET], falls[HOLD_RELEASES[1]])]
    table, references, skew, pulses = run_pfd(
        corner, HOLD_PLAN, "hold", first=0, holds=holds, start=HOLD_START, lead_in=1,
        reset_clear=False)
    t = table["time"]
    half = corner.vdd / 2
    up, dn = pulses["up"], pulses["dn"]
    upr, dnr = pulses["xpfd.upr"], pulses["xpfd.dnr"]

    def flag(name, instants):
        return sample(t, table["v(%s)" % name], instants) > half

    ends = references + SPAN[1]
    flagged = flag("upflag", ends) | flag("dnflag", ends)

    # Flops held reset, and a flag set just before hold cleared by hold alone
    held = HOLD_HELD
    still = bool(np.all(upr[held] <= 0) and np.all(dnr[held] <= 0) and not np.any(flagged[held]))
    after = references[HOLD_SET] + PERIOD / 2 - 0.1e-9
    cleared = references[HOLD_SET + 1] - 0.1e-9
    set_then_cleared = bool(up[HOLD_SET] > 0 and flag("upflag", [after])[0]
                            and not flag("upflag", [cleared])[0])

    quiet = HOLD_QUIET
    started = hold_start(skew[quiet], up[quiet], dn[quiet], upr[quiet], dnr[quiet],
                         flagged[quiet], PAIRING)
    pairing = float(np.max(np.abs(pairing_errors(skew[quiet], upr[quiet], dnr[quiet]))))
    return still and set_then_cleared and started, pairing
