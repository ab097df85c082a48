import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from howl import measure, spice, vco
from howl.spice import SimulationError

LOW_CODE, HIGH_CODE, MID_CODE = 32, 479, 256
VP_STEP = 0.1                  # volts either side of vref for the proportional gain
TARGETS = (4.0e9, 4.5e9, 5.0e9)
BANDS = list(range(32))
SETTLE = 0.6e-9                # from the operating point to the first counted edge
STOP = 1.7e-9                  # three whole periods at 3.4 GHz
LONG_STOP = 2.6e-9
DRIFT = 1e-2                   # frequency change allowed between the halves of a count
STEP = 4e-12                   # 50 steps a cycle at 5 GHz
RING_MEAN = 0.27               # mean level of a running ring node, in vdd
SAMPLER_LOAD = "70f"           # dummy taps carry the sampler's input in track

QUAD_TAPS = [("p0", "ck0"), ("p1", "cq1"), ("p2", "ck90"), ("p3", "cq3"),
             ("n0", "ck180"), ("n1", "cq5"), ("n2", "ck270"), ("n3", "cq7")]
AUX_TAPS = [("p0", "tap0"), ("p1", "ta1"), ("p2", "tapdiv"), ("p3", "ta3"),
            ("n0", "tap180"), ("n1", "ta5"), ("n2", "ta6"), ("n3", "ta7")]


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def deck(corner, name, band, code, vp, stop, vectors, temp=None, vdd=None, start=None, klu=True,
         hold=True):
    """One operating point of the oscillator with its buffers, loads, DAC and bias.

    With no vectors the deck stops at the operating point and prints every node. start is a
    file of .nodeset lines.
    """
    # A gmin of 1 nS lets the operating point converge at ff and 0 C; it moves no figure.
    lines = [corner.preamble("* vco %s" % name), ".options gmin=1e-9" + (" klu" if klu else "")]
    if start:
        lines.append(".include %s" % start)
    if vdd is not None:
        lines.append(".param vdd=%g" % vdd)
    if temp is not None:
        lines.append(".temp %g" % temp)

    # The ring nodes are held at the running ring's mean level while the operating point is
    # found. Every AC-coupled varactor gate and buffer input then starts at its running
    # bias, where from the metastable point it took several ns to recover.
    level = RING_MEAN * (corner.vdd if vdd is None else vdd)
    if hold:
        lines.append(".ic " + " ".join("v(%s)=%.4g" % (node, level) for node, _ in QUAD_TAPS))

    # SUPPLIES AND BIAS
    lines += ["vddr vddr 0 {vdd}", "vddb vddb 0 {vdd}", "vddf vddf 0 {vdd}", "vdda vdda 0 {vdd}",
              "iin vdda ib 20u",
              "xbias vdda 0 ib iband icp idac ivr vrefl vrefh vref bias"]

    # STATIC CONTROLS
    controls = [("b%d" % i, bit) for i, bit in enumerate(bits(band, 5))]
    controls += [("c%d" % i, bit) for i, bit in enumerate(bits(code, 9))]
    controls += [("fst", 0)]
    for node, bit in controls:
        lines += ["v%s %ss 0 %s" % (node, node, "{vdd}" if bit else "0"),
                  "r%s %ss %s 1k" % (node, node, node)]
    lines += ["vvp vps 0 %.6g" % vp, "rvp vps vp 1k"]

    # OSCILLATOR AND INTEGRAL PATH
    lines += ["xbank vddr 0 iband b0 b1 b2 b3 b4 fst tail bandbank",
              "xring vddr 0 tail vp vi p0 p1 p2 p3 n0 n1 n2 n3 ring",
              "xdac vdda 0 vrefl vrefh c0 c1 c2 c3 c4 c5 c6 c7 c8 vdac dac",
              "xdbuf vdda 0 idac vdac vi dacbuf"]

    # QUADRATURE BUFFERS AND SERIALIZER FLOPS
    for k, (node, out) in enumerate(QUAD_TAPS):
        lines += ["xq%d vddb 0 %s %s qbuf" % (k, node, out),
                  "xf%d 0 vddf %s 0 sq%d DFFHQNx1_ASAP7_75t_L" % (k, out, k)]

    # AUXILIARY BUFFERS, SAMPLER, DIVIDER AND DUMMY LOADS
    # The reference clock is held low, so the sampler tracks and loads p0 and n0 with its hold capacitors.
    lines += ["xa%d vddb 0 %s %s auxbuf" % (k, node, out) for k, (node, out) in enumerate(AUX_TAPS)]
    lines += ["vrck rcks 0 0", "rrck rcks rck 100",
              "xsamp vdda 0 rck tap0 tap180 holdp holdn pump strobe sampler",
              "xdiv vdda 0 tapdiv half tspcdiv2"]
    lines += ["cd%s %s 0 {%s*cscale}" % (out, out, SAMPLER_LOAD)
              for _, out in AUX_TAPS if out not in ("tap0", "tap180")]

    if vectors:
        lines += [".control", "tran 1p %g 0 %g" % (stop, STEP), spice.wrdata(name + ".dat", vectors)]
    else:
        lines += [".control", "op", "print all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def write_guess(log_text, path):
    """Node voltages of one operating point as .nodeset lines for the others.

    The self-biased buffers park every flip-flop clock and the sampler's pulse chain at
    mid-rail, and from a cold start the operating point can fail outright at some bands.
    """
    found = re.findall(r"(?m)^([a-z][a-z0-9_.]*) = ([-+0-9.e]+)\s*$", log_text)
    held = set(node for node, _ in QUAD_TAPS)
    nodes = ["v(%s)=%s" % pair for pair in found if pair[0] not in held]
    if len(nodes) < 100 or not any(n.startswith("v(tail)=") for n in nodes):
        raise SimulationError("operating point printed %d nodes, no tail" % len(nodes))
    lines = [".nodeset " + " ".join(nodes[i:i + 8]) for i in range(0, len(nodes), 8)]
    Path(path).write_text("\n".join(lines) + "\n")


BASIC = ["v(p0)", "v(n0)", "v(vi)", "v(vp)"]


def simulate(folder, name, texts):
    """Runs the first of several decks for one point that completes.

    The operating point of this deck is fragile: every flip-flop clock and the sampler's
    pulse chain sit at mid-rail, and a start that converges at one band can fail at the next.
    KLU once stopped a transient at ff with a time step too small, so the later decks use
    the default solver, and the last one also lets the ring find its own level.
    """
    failures = []
    for text in texts:
        try:
            return spice.run(text, name, folder)
        except SimulationError as error:
            failures.append(str(error))
    raise SimulationError("; ".join(failures))


def simulate_many(folder, points):
    """(name, [deck, ...]) pairs, two ngspice processes at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(simulate, folder, name, texts) for name, texts in points]
        return [future.result() for future in futures]


def frequency_of(folder, name):
    table = spice.read_table(Path(folder) / (name + ".dat"), ["v(p0)", "v(n0)", "v(vi)", "v(vp)"])
    t = table["time"]
    f = vco.settled_frequency(t, table["v(p0)"] - table["v(n0)"], SETTLE, least=3, tolerance=DRIFT)
    later = t >= SETTLE
    return f, float(np.mean(table["v(vi)"][later])), float(np.mean(table["v(vp)"][later]))


def cin_deck(corner):
    """Input capacitance of each buffer at 5 GHz, its input held near the ring's mid-level."""
    lines = [corner.preamble("* vco buffer input capacitance"),
             "vdd vdd 0 {vdd}",
             "vq iq 0 dc 0.2 ac 1", "xq vdd 0 iq oq qbuf", "xf 0 vdd oq 0 sq DFFHQNx1_ASAP7_75t_L",
             "va ia 0 dc 0.2 ac 1", "xa vdd 0 ia oa auxbuf", "ca oa 0 {%s*cscale}" % SAMPLER_LOAD,
             ".control", "ac lin 1 5e9 5e9",
             "let cq = -imag(i(vq))/(2*pi*5e9)", "let ca = -imag(i(va))/(2*pi*5e9)",
             "print cq ca", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    clock = spice.Stopwatch()
    corner = spice.Corner.from_env()
    folder = corner.folder / "vco"
    vref = corner.vdd / 2

    # STARTING GUESS FOR EVERY OPERATING POINT
    guess = folder / "guess.inc"
    starts = [(guess, True, True), (guess, False, True), (None, False, True), (None, False, False)]
    try:
        log = simulate(folder, "guess", [deck(corner, "guess", 16, MID_CODE, vref, 0, [], klu=klu)
                                         for klu in (True, False)])
        write_guess(log, guess)
    except SimulationError:
        starts = [(None, True, True), (None, False, True), (None, False, False)]

    def point(name, band, code, vp, stop=STOP, vectors=BASIC, **options):
        return name, [deck(corner, name, band, code, vp, stop, vectors, start=way, klu=klu, hold=hold,
                           **options) for way, klu, hold in starts]

    # RANGE OVER EVERY BAND AT BOTH CLAMP CODES
    jobs = [point("b%02d_c%d" % (band, code), band, code, vref)
            for band in BANDS for code in (LOW_CODE, HIGH_CODE)]
    jobs.append(point("fmax", BANDS[-1], 511, vref + 0.2))
    jobs.append(("cin", [cin_deck(corner)]))
    logs = simulate_many(folder, jobs)
    cin = spice.measures(logs[-1], ["cq", "ca"])

    low = np.array([frequency_of(folder, "b%02d_c%d" % (b, LOW_CODE))[0] for b in BANDS])
    high = np.array([frequency_of(folder, "b%02d_c%d" % (b, HIGH_CODE))[0] for b in BANDS])
    vi_low = frequency_of(folder, "b%02d_c%d" % (BANDS[0], LOW_CODE))[1]
    vi_high = frequency_of(folder, "b%02d_c%d" % (BANDS[0], HIGH_CODE))[1]
    f_max = frequency_of(folder, "fmax")[0]
    steps = vco.band_steps(low, high)
    middle = (low + high) / 2

    # GAINS AT THE BANDS NEAREST 4.0, 4.5 AND 5.0 GHZ
    # The integral gain is the mean slope between the clamp codes, taken from the range runs.
    chosen = [vco.nearest(middle, target) for target in TARGETS]
    jobs = []
    for band in sorted(set(BANDS[i] for i in chosen)):
        for tag, vp in (("pl", vref - VP_STEP), ("ph", vref + VP_STEP)):
            jobs.append(point("k%02d_%s" % (band, tag), band, MID_CODE, vp))
    simulate_many(folder, jobs)
    gains, codes = {}, {}
    for index, target in zip(chosen, TARGETS):
        band = BANDS[index]
        runs = {tag: frequency_of(folder, "k%02d_%s" % (band, tag)) for tag in ("pl", "ph")}
        ends = [frequency_of(folder, "b%02d_c%d" % (band, code)) for code in (LOW_CODE, HIGH_CODE)]
        kp = vco.gain(runs["pl"][2], runs["pl"][0], runs["ph"][2], runs["ph"][0])
        ki = vco.gain(ends[0][1], ends[0][0], ends[1][1], ends[1][0])
        gains[target] = (kp, ki)
        middle_f = (runs["pl"][0] + runs["ph"][0]) / 2
        codes[target] = vco.code_for([LOW_CODE, MID_CODE, HIGH_CODE],
                                     [low[index], middle_f, high[index]], target)

    # DUTY, POWER AND DRIFT AT THE 5.0 GHZ POINT
    index5 = chosen[2]
    band5, code5 = BANDS[index5], codes[5.0e9]
    quad = ["v(%s)" % out for _, out in QUAD_TAPS]
    wide = BASIC + quad + ["v(tap0)", "v(tail)", "i(vddr)", "i(vddb)", "i(vddf)"]
    jobs = [point("duty5", band5, code5, vref, LONG_STOP, wide),
            point("cold", band5, code5, 0.735 / 2, temp=0, vdd=0.735),
            point("hot", band5, code5, 0.665 / 2, temp=100, vdd=0.665)]
    logs = simulate_many(folder, jobs)
    for log, temp in zip(logs[1:], ("0", "100")):
        if "Doing analysis at TEMP = %s" % temp not in log.replace(".000000", ""):
            raise SimulationError("drift run did not run at %s C" % temp)

    table = spice.read_table(folder / "duty5.dat", wide)
    t = table["time"]
    f5 = vco.settled_frequency(t, table["v(p0)"] - table["v(n0)"], SETTLE, tolerance=DRIFT)
    later = t >= SETTLE
    duties = [measure.duty(t[later], table[v][later], corner.vdd / 2) for v in quad]
    edges = measure.crossings(t[later], (table["v(p0)"] - table["v(n0)"])[later], 0.0, "rise")
    whole = (t >= edges[0]) & (t <= edges[-1])

    def mean_current(vector):
        return -np.trapezoid(table[vector][whole], t[whole]) / (edges[-1] - edges[0])

    ring_mw = 1e3 * corner.vdd * mean_current("i(vddr)")
    buffer_mw = 1e3 * corner.vdd * mean_current("i(vddb)")
    flop_mw = 1e3 * corner.vdd * mean_current("i(vddf)")
    tail_ma = 1e3 * mean_current("i(vddr)")
    swing, rise, slope = vco.tap_edges(t, table["v(tap0)"], SETTLE)
    f_cold = frequency_of(folder, "cold")[0]
    f_hot = frequency_of(folder, "hot")[0]
    drift = 100 * (f_hot - f_cold) / f5
    step5 = max(steps[max(index5 - 1, 0)], steps[min(index5, steps.size - 1)])
    room = 100 * (high[index5] - low[index5]) / 2 / f5 - 100 * step5 / 2

    # TABLE FOR THE MODEL AND THE LOOP
    with open(folder / "bands.csv", "w") as out:
        out.write("band,f_low_hz,f_high_hz\n")
        for band, f_low, f_high in zip(BANDS, low, high):
            out.write("%d,%.6e,%.6e\n" % (band, f_low, f_high))

    # FIGURES
    spice.figure("f_low_ghz", low[0] / 1e9)
    spice.figure("f_high_ghz", high[-1] / 1e9)
    spice.figure("f_max_ghz", f_max / 1e9)
    spice.figure("overlap_pct", 100 * vco.band_overlap(low, high))
    spice.figure("step_max_pct", 100 * np.max(steps))
    spice.figure("span_steps_min", vco.span_in_steps(low, high))
    spice.figure("vi_low_v", vi_low)
    spice.figure("vi_high_v", vi_high)
    spice.figure("vref_v", vref)
    for target, index in zip(TARGETS, chosen):
        label = "%dg%d" % (int(target // 1e9), int(round(target % 1e9 / 1e8)))
        spice.figure("band_%s" % label, BANDS[index])
        spice.figure("code_%s" % label, codes[target])
        spice.figure("kvco_p_%s_mhz_per_v" % label, gains[target][0] / 1e6)
        spice.figure("kvco_i_%s_mhz_per_v" % label, gains[target][1] / 1e6)
    spice.figure("f5_ghz", f5 / 1e9)
    spice.figure("duty5_min_pct", min(duties))
    spice.figure("duty5_max_pct", max(duties))
    spice.figure("tail_ma", tail_ma)
    spice.figure("ring_power_mw", ring_mw)
    spice.figure("buffer_power_mw", buffer_mw)
    spice.figure("flop_power_mw", flop_mw)
    spice.figure("power_mw", ring_mw + buffer_mw)
    spice.figure("aux_swing_v", swing)
    spice.figure("aux_rise_ps", rise * 1e12)
    spice.figure("aux_slope_v_per_ns", slope * 1e-9)
    spice.figure("qbuf_cin_ff", cin["cq"] * 1e15)
    spice.figure("auxbuf_cin_ff", cin["ca"] * 1e15)
    spice.figure("drift_pct", drift)
    spice.figure("drift_room_pct", room)
    spice.figure("drift_margin_pct", room - abs(drift))
    spice.figure("run_minutes", clock.minutes())


if __name__ == "__main__":
    main()
