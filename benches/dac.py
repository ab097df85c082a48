import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from howl import dac, spice


CODES = 512
CLAMP_LOW, CLAMP_HIGH = 32, 479
STEP_LOW, STEP_HIGH = 240, 272   # 32 codes across the major carry
PROBES = ["v(vi)", "v(dout)", "v(vrefl)", "v(vrefh)", "v(tapl)", "v(taph)", "v(vref)", "i(vmband)",
          "i(vmcp)", "i(vmvr)", "i(vbias)", "i(vdac)", "i(vbuf)", "i(vdacref)"]
SMALL_SIGNAL_CODES = [0, 256, 511]
NOISE_CODES = [CLAMP_LOW, 256, CLAMP_HIGH]
NOISE_BAND = (1e6, 100e6)      # around the loop's 6 to 20 MHz bandwidth

# TIMING
# Every hold must outlast the slow tails of the buffer and the reference amplifiers, not only
# the RC. With bit 5's leg at R, 60 ns holds left vi moving by 48 uV over the guard at ss.
HOLD, GUARD = 120e-9, 10e-9
START_AT, RISE_AT, FALL_AT, STOP_AT = 2e-9, 60e-9, 160e-9, 260e-9
PULSE_AT = 240e-9

# REFERENCE STEPS
# The MSB carry both ways and the full clamp range both ways, each held 100 ns so that the end
# of a hold gives the final value. The run starts from code 0, because the operating point at
# code 255 failed at tt, 0.735 V, 0 C with the passives at 1.2.
REFERENCE_CODES = [0, 255, 256, 255, 32, 479, 32]
REFERENCE_EDGES = [2e-9, 120e-9, 220e-9, 320e-9, 420e-9, 520e-9]
REFERENCE_STOP = 620e-9


def circuit():
    # The consumers' nMOS diodes and the 0.3 pF varactor stand in for the band bank,
    # charge pump, gm pump and ring, which are not in this bench's cell list.
    return """
Vbias vddb 0 {vdd}
Vdac vddd 0 {vdd}
Vbuf vddf 0 {vdd}
Vdacref vddr 0 {vdd}
Vext vdde 0 {vdd}
Iref vdde ibias 20u
Xbias vddb 0 ibias iband icp idac ivr tapl taph vref bias
Vmband mband iband 0
Nband mband mband vddb vddb pmos_lvt l=80n nfin=32
Vmcp icp mcp 0
Ncp mcp mcp 0 0 nmos_lvt l=40n nfin=4
Vmvr ivr mvr 0
Nvr mvr mvr 0 0 nmos_lvt l=40n nfin=8
Xref vddr 0 ibias tapl taph vrefl vrefh dacref
Xdac vddd 0 vrefl vrefh code0 code1 code2 code3 code4 code5 code6 code7 code8 dout dac
Xbuf vddf 0 idac dout vi dacbuf
Cvar vi 0 0.3p
""" + "\n".join("Rc%d cs%d code%d 1k" % (k, k, k) for k in range(9)) + "\n"


def static_deck(corner):
    # Each code is held in a transient long enough to settle. An op per code failed to
    # converge without gmin stepping on a few codes in the bias amplifiers, and DC sweeps
    # of decoded code sources fell back to gmin stepping at most points.
    edge = 20e-12
    lines = []
    for k in range(9):
        points = [(0.0, 0.0)]
        for code in range(1, CODES):
            old, new = dac.bits(code - 1)[k], dac.bits(code)[k]
            if old != new:
                points += [(code * HOLD, old * corner.vdd), (code * HOLD + edge, new * corner.vdd)]
        points.append((CODES * HOLD, dac.bits(CODES - 1)[k] * corner.vdd))
        lines.append("Vc%d cs%d 0 %s" % (k, k, pwl(points)))
    # The default reltol of 1e-3 allows 0.3 mV at vi, half an LSB, so it is tightened. The deck
    # holds each code for a quasi-static level and has no clock, so its step is 1 ns, not 2 to 4 ps.
    # Gear, because trap rings from one 1 ns point to the next on the supply currents through
    # the junction capacitance (7 uA on i(vdac) at tt, which voided the stillness check).
    return (corner.preamble("dac static sweep") + circuit() + "\n".join(lines) + """
.options reltol=1e-5 vntol=1e-7
.options klu
.options method=gear
.tran 1n %g 0 1n
.control
run
%s.endc
.end
""" % (CODES * HOLD, spice.wrdata("static.txt", PROBES)))


def pwl(points):
    return "PWL(" + " ".join("%.12g %.6g" % p for p in points) + ")"


def settling_deck(corner):
    # The run starts at code 0, the operating point that the static sweep also starts from.
    edge = 20e-12
    lines = []
    for k in range(9):
        low = dac.bits(STEP_LOW)[k] * corner.vdd
        high = dac.bits(STEP_HIGH)[k] * corner.vdd
        lines.append("Vc%d cs%d 0 %s" % (k, k, pwl([
            (0, 0), (START_AT, 0), (START_AT + edge, low), (RISE_AT, low), (RISE_AT + edge, high),
            (FALL_AT, high), (FALL_AT + edge, low), (STOP_AT, low)])))
    # Pump stand-in: 100 uA for 1 ns into vref, to see how far the buffer lets it move. The
    # fastest edge is the code sources' 20 ps, so the step is at most 20 ps.
    lines.append("Ipump 0 vref PULSE(0 100u %g 20p 20p 1n 1)" % PULSE_AT)
    return (corner.preamble("dac settling") + circuit() + "\n".join(lines) + """
.options reltol=1e-5 vntol=1e-7
.options klu
.tran 5p %g 0 20p
.control
run
%s.endc
.end
""" % (STOP_AT, spice.wrdata("settle.txt", ["v(vi)", "v(vref)"])))


def reference_deck(corner):
    edge = 20e-12
    lines = []
    for k in range(9):
        points = [(0.0, dac.bits(REFERENCE_CODES[0])[k] * corner.vdd)]
        for old, new, at in zip(REFERENCE_CODES, REFERENCE_CODES[1:], REFERENCE_EDGES):
            points += [(at, dac.bits(old)[k] * corner.vdd), (at + edge, dac.bits(new)[k] * corner.vdd)]
        points.append((REFERENCE_STOP, dac.bits(REFERENCE_CODES[-1])[k] * corner.vdd))
        lines.append("Vc%d cs%d 0 %s" % (k, k, pwl(points)))
    # Gear, as in the static sweep, so the switches' charge kick does not ring from point to point.
    return (corner.preamble("dac reference steps") + circuit() + "\n".join(lines) + """
.options reltol=1e-5 vntol=1e-7
.options klu
.options method=gear
.tran 5p %g 0 20p
.control
run
%s.endc
.end
""" % (REFERENCE_STOP, spice.wrdata("reference.txt", ["v(vrefh)", "v(vrefl)"])))


def static_codes(code, vdd):
    return "\n".join("Vc%d cs%d 0 %.6g" % (k, k, bit * vdd) for k, bit in enumerate(dac.bits(code)))


def impedance_deck(corner, code, node):
    # A 1 A AC current into one reference gives its source impedance in ohms, and the ladder's
    # output over that node's voltage gives the ladder's bandwidth.
    return (corner.preamble("dac reference impedance, %s at code %d" % (node, code)) + circuit()
            + static_codes(code, corner.vdd) + """
Itest 0 %s dc 0 ac 1
.control
ac dec 20 1k 100g
let source = mag(v(%s))
let ladder = mag(v(dout))
%s.endc
.end
""" % (node, node, spice.wrdata("impedance.txt", ["source", "ladder"])))


def noise_deck(corner, code, output):
    # The test source only names an input for .noise; the output density does not depend on it.
    # No KLU here, because it breaks .noise.
    return (corner.preamble("dac noise at %s, code %d" % (output, code)) + circuit()
            + static_codes(code, corner.vdd) + """
Itest 0 vrefh dc 0 ac 1
.control
noise v(%s) Itest dec 20 10k 1g
setplot noise1
%s.endc
.end
""" % (output, spice.wrdata("noise.txt", ["onoise_spectrum"])))


def run(text, name, folder):
    return spice.run_sparse_retry(text, name, folder, "dac")


def main():
    watch = spice.Stopwatch()
    corner = spice.Corner.from_env()
    folder = corner.folder

    # STATIC SWEEP
    run(static_deck(corner), "static", folder)
    table = spice.read_table(folder / "static.txt", ["time"] + PROBES)
    nominal_lsb = 0.525 * corner.vdd / (CODES - 1)
    stillness = {"v(vi)": 0.02 * nominal_lsb, "v(dout)": 0.02 * nominal_lsb}
    values = {}
    for probe in PROBES:
        tolerance = stillness.get(probe, 1e-4 if probe.startswith("v(") else 5e-6)
        try:
            values[probe] = dac.held_levels(table["time"], table[probe], HOLD, CODES, GUARD,
                                            tolerance)
        except dac.DacError as exc:
            raise dac.DacError("%s: %s" % (probe, exc))
    vi = values["v(vi)"]
    result = dac.steps(vi, codes=CODES)
    mid = CODES // 2
    supplies = ["i(vbias)", "i(vdac)", "i(vbuf)", "i(vdacref)"]
    power = corner.vdd * -sum(values[name] for name in supplies)
    reference_power = corner.vdd * -values["i(vdacref)"]

    # SETTLING RUN
    run(settling_deck(corner), "settle", folder)
    wave = spice.read_table(folder / "settle.txt", ["time", "v(vi)", "v(vref)"])
    settle = dac.slowest_settle(wave["time"], wave["v(vi)"], [RISE_AT, FALL_AT],
                                [vi[STEP_HIGH], vi[STEP_LOW]], result.lsb)
    before = np.interp(PULSE_AT, wave["time"], wave["v(vref)"])
    after = wave["time"] >= PULSE_AT
    kick = np.max(np.abs(wave["v(vref)"][after] - before))

    # REFERENCE STEPS
    run(reference_deck(corner), "reference", folder)
    steps = spice.read_table(folder / "reference.txt", ["time", "v(vrefh)", "v(vrefl)"])
    reference_settle = {
        node: dac.slowest_hold_settle(steps["time"], [steps[node]], REFERENCE_EDGES[1:],
                                      REFERENCE_STOP, 0.1 * result.lsb, GUARD)
        for node in ("v(vrefh)", "v(vrefl)")}

    # REFERENCE SOURCE IMPEDANCE
    sweeps = {}
    for code in SMALL_SIGNAL_CODES:
        for node in ("vrefh", "vrefl"):
            name = "z%s%d" % (node, code)
            run(impedance_deck(corner, code, node), name, folder / name)
            sweeps[code, node] = spice.read_table(folder / name / "impedance.txt",
                                                  ["frequency", "source", "ladder"])
    # the ladder's own bandwidth is that of v(dout) over v(vrefh), whatever the reference does
    middle = sweeps[256, "vrefh"]
    ladder_bandwidth = dac.bandwidth(middle["frequency"], middle["ladder"] / middle["source"])
    worst = {"vrefh": (0.0, 0.0, 0), "vrefl": (0.0, 0.0, 0)}
    for (code, node), sweep in sweeps.items():
        ohms, where = dac.worst_below(sweep["frequency"], sweep["source"], ladder_bandwidth)
        if ohms > worst[node][0]:
            worst[node] = (ohms, where, code)

    # NOISE
    density = {}
    for output in ("dout", "vi"):
        for code in NOISE_CODES:
            name = "n%s%d" % (output, code)
            run(noise_deck(corner, code, output), name, folder / name)
            spectrum = spice.read_table(folder / name / "noise.txt",
                                        ["frequency", "onoise_spectrum"])
            band = dac.worst_within(spectrum["frequency"], spectrum["onoise_spectrum"], *NOISE_BAND)
            spot = [float(np.interp(f, spectrum["frequency"], spectrum["onoise_spectrum"]))
                    for f in (1e5, 1e7)]
            previous = density.get(output, (0.0, 0.0, 0.0))
            density[output] = (max(previous[0], band), max(previous[1], spot[0]),
                               max(previous[2], spot[1]))

    spice.figure("dead_codes", result.dead)
    spice.figure("nonmonotonic", result.nonmonotonic)
    spice.figure("dnl_max_lsb", result.dnl_max, "%.4f")
    spice.figure("lsb_mv", result.lsb * 1e3, "%.4f")
    spice.figure("vi_min_v", vi[CLAMP_LOW], "%.4f")
    spice.figure("vi_max_v", vi[CLAMP_HIGH], "%.4f")
    spice.figure("vi_at_0", vi[0], "%.4f")
    spice.figure("vi_at_511", vi[-1], "%.4f")
    spice.figure("settle_ns", settle * 1e9, "%.3f")
    spice.figure("ref_settle_vrefh_ns", reference_settle["v(vrefh)"] * 1e9, "%.3f")
    spice.figure("ref_settle_vrefl_ns", reference_settle["v(vrefl)"] * 1e9, "%.3f")
    spice.figure("ref_settle_ns", max(reference_settle.values()) * 1e9, "%.3f")
    spice.figure("ivr_ua", values["i(vmvr)"][mid] * 1e6, "%.3f")
    spice.figure("icp_ua", values["i(vmcp)"][mid] * 1e6, "%.3f")
    spice.figure("iband_ua", values["i(vmband)"][mid] * 1e6, "%.3f")
    spice.figure("vref_v", values["v(vref)"][mid], "%.4f")
    spice.figure("vrefl_v", values["v(vrefl)"][mid], "%.4f")
    spice.figure("vrefh_v", values["v(vrefh)"][mid], "%.4f")
    spice.figure("vref_kick_mv", kick * 1e3, "%.3f")
    spice.figure("tapl_v", values["v(tapl)"][mid], "%.4f")
    spice.figure("taph_v", values["v(taph)"][mid], "%.4f")
    spice.figure("power_mw", np.max(power) * 1e3, "%.4f")
    spice.figure("ref_power_mw", np.max(reference_power) * 1e3, "%.4f")
    spice.figure("ladder_bw_ghz", ladder_bandwidth * 1e-9, "%.3f")
    for node in ("vrefh", "vrefl"):
        ohms, where, code = worst[node]
        print("dac: %s source impedance peaks at %.1f ohm near %.3g Hz (code %d)"
              % (node, ohms, where, code), flush=True)
        spice.figure("ref_source_%s_ohm" % node, ohms, "%.2f")
    spice.figure("ref_source_ohm", max(worst["vrefh"][0], worst["vrefl"][0]), "%.2f")
    spice.figure("noise_nv_per_rthz", density["dout"][0] * 1e9, "%.2f")
    spice.figure("noise_100k_nv_per_rthz", density["dout"][1] * 1e9, "%.2f")
    spice.figure("noise_10m_nv_per_rthz", density["dout"][2] * 1e9, "%.2f")
    spice.figure("noise_vi_nv_per_rthz", density["vi"][0] * 1e9, "%.2f")
    watch.close("%.2f")


if __name__ == "__main__":
    main()
