import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from howl import measure, pllbench, spice, vco
from howl.spice import SimulationError

LOW_CODE, HIGH_CODE, MID_CODE = 32, 479, 256
VP_STEP = 0.1                  # volts either side of vref for the proportional gain
TARGETS = (4.0e9, 4.5e9, 5.0e9)
BANDS = list(range(32))
SETTLE = 0.6e-9                # from the start to the first counted edge
STOP = 1.82e-9                 # four periods at 3.3 GHz after SETTLE, so three whole ones at any phase
DRIFT = 2e-3                   # frequency change allowed between the halves of a count
STEP = 2e-12                   # 4 ps stopped at ff on a flop clock edge, with either solver
# The range decks take 2.5 ps, which reads the ring at most 0.025% slow against 2 ps. Kvco_p
# moved by 0.5% at that step, so the gain decks, and the drift decks held against the duty
# run, keep 2 ps.
RANGE_STEP = 2.5e-12
DUTY_STOP = 10e-9
DUTY_WINDOW = 2e-9             # duty, power and edges from the last window only
DUTY_DRIFT = 0.1               # percentage points allowed between the last two windows
SAMPLER_LOAD = "60f"           # dummy taps carry the sampler's input in track
WORKERS = 2
# The drift points run away from the corner's own temperature and supply, where the start's
# presets fit less well; at ss one was still 0.21% off its settled frequency in STOP.
DRIFT_SETTLE = 1.2e-9
DRIFT_STOP = 2.6e-9
DRIFT_POINTS = {"cold_low": vco.COLD_LOW, "cold_high": vco.COLD_HIGH,
                "hot_low": vco.HOT_LOW, "hot_high": vco.HOT_HIGH}

QUAD_TAPS = [("p0", "ck0"), ("p1", "cq1"), ("p2", "ck90"), ("p3", "cq3"),
             ("n0", "ck180"), ("n1", "cq5"), ("n2", "ck270"), ("n3", "cq7")]
AUX_TAPS = [("p0", "tap0"), ("p1", "ta1"), ("p2", "tapdiv"), ("p3", "ta3"),
            ("n0", "tap180"), ("n1", "ta5"), ("n2", "ta6"), ("n3", "ta7")]
BASIC = ["v(p0)", "v(n0)", "v(vi)", "v(vp)"]


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def deck(name, band, code, vp, stop, vectors, temp=None, vdd=None, step=STEP):
    """The oscillator with its buffers, loads, DAC and bias at one band, code and vp.

    The start and the corner's models come from pllbench.run_started.
    """
    lines = [".options klu"]
    if vdd is not None:
        lines.append(".param vdd=%g" % vdd)
    if temp is not None:
        lines.append(".temp %g" % temp)

    # SUPPLIES AND BIAS
    lines += ["vddr vddr 0 {vdd}", "vddb vddb 0 {vdd}", "vddf vddf 0 {vdd}", "vdda vdda 0 {vdd}",
              "iin vdda ib 20u",
              "xbias vdda 0 ib iband icp idac ivr tapl taph vref bias",
              "xtref vdda 0 ib iband itail tailref"]

    # STATIC CONTROLS
    controls = [("b%d" % i, bit) for i, bit in enumerate(bits(band, 5))]
    controls += [("c%d" % i, bit) for i, bit in enumerate(bits(code, 9))]
    controls += [("fst", 0)]
    for node, bit in controls:
        lines += ["v%s %ss 0 %s" % (node, node, "{vdd}" if bit else "0"),
                  "r%s %ss %s 1k" % (node, node, node)]
    lines += ["vvp vps 0 %.6g" % vp, "rvp vps vp 1k"]

    # OSCILLATOR AND INTEGRAL PATH
    lines += ["xbank vddr 0 itail b0 b1 b2 b3 b4 fst tail bandbank",
              "xring vddr 0 tail vp vi p0 p1 p2 p3 n0 n1 n2 n3 ring",
              "xdref vdda 0 ib tapl taph vrefl vrefh dacref",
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

    lines += [".control", "tran 1p %g 0 %g" % (stop, step), "rusage all"]
    lines += [spice.wrdata(name + ".dat", vectors), ".endc", ".end", ""]
    return "\n".join(lines)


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


class Runner:
    """Oscillator points at one corner, at most WORKERS ngspice processes at once."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder

    def point(self, name, band, code, vp, stop=STOP, vectors=BASIC, temp=None, vdd=None, mean=None,
              step=STEP):
        body = deck(name, band, code, vp, stop, vectors, temp, vdd, step)
        log = pllbench.run_started(self.corner, self.folder, name, body, vdd=vdd, mean=mean,
                                   gates="running")
        if temp is not None and "Doing analysis at TEMP = %.6f" % temp not in log:
            raise SimulationError("%s did not run at %g C" % (name, temp))
        return log

    def many(self, jobs):
        """Runs (name, keyword arguments) pairs; every failure is raised, never skipped."""
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(self.point, name, **options) for name, options in jobs]
            return [future.result() for future in futures]

    def table(self, name, vectors=BASIC):
        return spice.read_table(self.folder / (name + ".dat"), vectors)

    def frequency(self, name, settle=SETTLE):
        """Settled frequency, mean vi and vp, and the running mean of a ring node."""
        table = self.table(name)
        t = table["time"]
        f = vco.settled_frequency(t, table["v(p0)"] - table["v(n0)"], settle, least=3,
                                  tolerance=DRIFT)
        later = t >= settle
        ring = 0.5 * (table["v(p0)"][later] + table["v(n0)"][later])
        return (f, float(np.mean(table["v(vi)"][later])), float(np.mean(table["v(vp)"][later])),
                float(np.mean(ring)))


def label(target):
    return "%dg%d" % (int(target // 1e9), int(round(target % 1e9 / 1e8)))


def measure_corner(corner, folder):
    vref = corner.vdd / 2
    runner = Runner(corner, folder)

    # RANGE OVER EVERY BAND AT BOTH CLAMP CODES
    jobs = [("b%02d_c%d" % (band, code), dict(band=band, code=code, vp=vref, step=RANGE_STEP))
            for band in BANDS for code in (LOW_CODE, HIGH_CODE)]
    jobs.append(("fmax", dict(band=BANDS[-1], code=511, vp=vref + 0.2, step=RANGE_STEP)))
    cin = spice.measures(spice.run(cin_deck(corner), "cin", folder), ["cq", "ca"])
    runner.many(jobs)

    low = np.array([runner.frequency("b%02d_c%d" % (b, LOW_CODE))[0] for b in BANDS])
    high = np.array([runner.frequency("b%02d_c%d" % (b, HIGH_CODE))[0] for b in BANDS])
    vi_low = runner.frequency("b%02d_c%d" % (BANDS[0], LOW_CODE))[1]
    vi_high = runner.frequency("b%02d_c%d" % (BANDS[0], HIGH_CODE))[1]
    f_max = runner.frequency("fmax")[0]
    steps = vco.band_steps(low, high)
    middle = (low + high) / 2

    with open(folder / "bands.csv", "w") as out:
        out.write("band,f_low_hz,f_high_hz\n")
        for band, f_low, f_high in zip(BANDS, low, high):
            out.write("%d,%.6e,%.6e\n" % (band, f_low, f_high))

    spice.figure("f_low_ghz", low[0] / 1e9)
    spice.figure("f_high_ghz", high[-1] / 1e9)
    spice.figure("f_max_ghz", f_max / 1e9)
    spice.figure("overlap_pct", 100 * vco.band_overlap(low, high))
    spice.figure("step_max_pct", 100 * np.max(steps))
    spice.figure("span_steps_min", vco.span_in_steps(low, high))
    spice.figure("vi_low_v", vi_low)
    spice.figure("vi_high_v", vi_high)
    spice.figure("vref_v", vref)
    spice.figure("qbuf_cin_ff", cin["cq"] * 1e15)
    spice.figure("auxbuf_cin_ff", cin["ca"] * 1e15)

    # GAINS AT THE BANDS NEAREST 4.0, 4.5 AND 5.0 GHZ
    # The integral gain is the mean slope between the clamp codes, taken from the range runs.
    chosen = [vco.nearest(middle, target) for target in TARGETS]
    jobs = [("k%02d_%s" % (band, tag), dict(band=band, code=MID_CODE, vp=vp))
            for band in sorted(set(BANDS[i] for i in chosen))
            for tag, vp in (("pl", vref - VP_STEP), ("ph", vref + VP_STEP))]
    runner.many(jobs)
    codes, middles = {}, {}
    for index, target in zip(chosen, TARGETS):
        band = BANDS[index]
        runs = {tag: runner.frequency("k%02d_%s" % (band, tag)) for tag in ("pl", "ph")}
        ends = [runner.frequency("b%02d_c%d" % (band, code)) for code in (LOW_CODE, HIGH_CODE)]
        kp = vco.gain(runs["pl"][2], runs["pl"][0], runs["ph"][2], runs["ph"][0])
        ki = vco.gain(ends[0][1], ends[0][0], ends[1][1], ends[1][0])
        middle_f = (runs["pl"][0] + runs["ph"][0]) / 2
        middles[target] = middle_f
        codes[target] = vco.code_for([LOW_CODE, MID_CODE, HIGH_CODE],
                                     [low[index], middle_f, high[index]], target)
        spice.figure("band_%s" % label(target), band)
        spice.figure("code_%s" % label(target), codes[target])
        spice.figure("kvco_p_%s_mhz_per_v" % label(target), kp / 1e6)
        spice.figure("kvco_i_%s_mhz_per_v" % label(target), ki / 1e6)

    # DUTY, POWER AND DRIFT AT THE 5.0 GHZ POINT
    # The duty run starts from the ring mean that the clamp runs of its band measured, and is
    # long enough for the self-biased buffer inputs to reach their running level.
    index5 = chosen[2]
    band5, code5, middle5 = BANDS[index5], codes[5.0e9], middles[5.0e9]
    ring_mean = np.mean([runner.frequency("b%02d_c%d" % (band5, code))[3]
                         for code in (LOW_CODE, HIGH_CODE)])
    quad = ["v(%s)" % out for _, out in QUAD_TAPS]
    wide = BASIC + quad + ["v(tap0)", "i(vddr)", "i(vddb)", "i(vddf)"]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        duty_job = pool.submit(runner.point, "duty5", band5, code5, vref, DUTY_STOP, wide,
                               mean=ring_mean)
        drift_jobs = [pool.submit(runner.point, name, band5, code5, vdd / 2, DRIFT_STOP,
                                  temp=temp, vdd=vdd)
                      for name, (temp, vdd) in DRIFT_POINTS.items()]
        duty_job.result()
        table = runner.table("duty5", wide)
        t = table["time"]
        ring = table["v(p0)"] - table["v(n0)"]
        f5 = vco.settled_frequency(t, ring, DUTY_STOP - 2 * DUTY_WINDOW, tolerance=DRIFT)
        duties = [vco.settled_duty(t, table[v], corner.vdd / 2, DUTY_WINDOW, DUTY_DRIFT)
                  for v in quad]
        last = t >= DUTY_STOP - DUTY_WINDOW
        edges = measure.crossings(t[last], ring[last], 0.0, "rise")
        whole = (t >= edges[0]) & (t <= edges[-1])

        def mean_current(vector):
            return -np.trapezoid(table[vector][whole], t[whole]) / (edges[-1] - edges[0])

        ring_mw = 1e3 * corner.vdd * mean_current("i(vddr)")
        buffer_mw = 1e3 * corner.vdd * mean_current("i(vddb)")
        flop_mw = 1e3 * corner.vdd * mean_current("i(vddf)")
        swing, rise, slope = vco.tap_edges(t, table["v(tap0)"], DUTY_STOP - DUTY_WINDOW)
        spice.figure("f5_ghz", f5 / 1e9)
        spice.figure("duty5_min_pct", min(duties))
        spice.figure("duty5_max_pct", max(duties))
        spice.figure("tail_ma", 1e3 * mean_current("i(vddr)"))
        spice.figure("ring_power_mw", ring_mw)
        spice.figure("buffer_power_mw", buffer_mw)
        spice.figure("flop_power_mw", flop_mw)
        spice.figure("power_mw", ring_mw + buffer_mw)
        spice.figure("aux_swing_v", swing)
        spice.figure("aux_rise_ps", rise * 1e12)
        spice.figure("aux_slope_v_per_ns", slope * 1e-9)

        # A drift point that does not converge fails the bench after the figures above.
        for job in drift_jobs:
            job.result()
    points = {point: runner.frequency(name, DRIFT_SETTLE)[0]
              for name, point in DRIFT_POINTS.items()}
    excursion, first, second = vco.drift(points, f5)
    step5 = max(steps[max(index5 - 1, 0)], steps[min(index5, steps.size - 1)])
    span5 = (high[index5] - low[index5]) / f5
    centre = vco.code_for([LOW_CODE, MID_CODE, HIGH_CODE], [low[index5], middle5, high[index5]],
                          (low[index5] + high[index5]) / 2)
    spice.figure("drift_pct", 100 * excursion)
    spice.figure("drift_diag1_pct", 100 * first)
    spice.figure("drift_diag2_pct", 100 * second)
    spice.figure("drift_span_pct", 100 * span5)
    spice.figure("drift_margin_pct", 100 * vco.drift_margin(span5, excursion, step5,
                                                            HIGH_CODE - LOW_CODE))
    spice.figure("code_centre_5g0", centre)


def main():
    clock = spice.Stopwatch()
    corner = spice.Corner.from_env()
    try:
        measure_corner(corner, corner.folder / "vco")
    finally:
        clock.close()


if __name__ == "__main__":
    main()
