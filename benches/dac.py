import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from howl import dac, spice

CODES = 512
CLAMP_LOW, CLAMP_HIGH = 32, 479
STEP_LOW, STEP_HIGH = 240, 272   # 32 codes across the major carry
PROBES = ["v(vi)", "v(dout)", "v(vrefl)", "v(vrefh)", "v(vref)", "i(vmband)", "i(vmcp)",
          "i(vmvr)", "i(vbias)", "i(vdac)", "i(vbuf)"]

# TIMING
HOLD, GUARD = 60e-9, 10e-9      # 8 time constants of the RC at ss, and the stillness check
START_AT, RISE_AT, FALL_AT, STOP_AT = 2e-9, 60e-9, 160e-9, 260e-9
PULSE_AT = 240e-9


def circuit():
    # The consumers' nMOS diodes and the 0.3 pF varactor stand in for the band bank,
    # charge pump, gm pump and ring, which are not in this bench's cell list.
    return """
Vbias vddb 0 {vdd}
Vdac vddd 0 {vdd}
Vbuf vddf 0 {vdd}
Vext vdde 0 {vdd}
Iref vdde ibias 20u
Xbias vddb 0 ibias iband icp idac ivr vrefl vrefh vref bias
Vmband iband mband 0
Nband mband mband 0 0 nmos_lvt l=40n nfin=4
Vmcp icp mcp 0
Ncp mcp mcp 0 0 nmos_lvt l=40n nfin=4
Vmvr ivr mvr 0
Nvr mvr mvr 0 0 nmos_lvt l=40n nfin=8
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
    return (corner.preamble("dac static sweep") + circuit() + "\n".join(lines) + """
.options reltol=1e-5 vntol=1e-7
.options klu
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


def main():
    watch = spice.Stopwatch()
    corner = spice.Corner.from_env()
    folder = corner.folder

    # STATIC SWEEP
    spice.run(static_deck(corner), "static", folder)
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
    power = corner.vdd * -(values["i(vbias)"] + values["i(vdac)"] + values["i(vbuf)"])

    # SETTLING RUN
    spice.run(settling_deck(corner), "settle", folder)
    wave = spice.read_table(folder / "settle.txt", ["time", "v(vi)", "v(vref)"])
    settle = dac.slowest_settle(wave["time"], wave["v(vi)"], [RISE_AT, FALL_AT],
                                [vi[STEP_HIGH], vi[STEP_LOW]], result.lsb)
    before = np.interp(PULSE_AT, wave["time"], wave["v(vref)"])
    after = wave["time"] >= PULSE_AT
    kick = np.max(np.abs(wave["v(vref)"][after] - before))

    spice.figure("dead_codes", result.dead)
    spice.figure("nonmonotonic", result.nonmonotonic)
    spice.figure("dnl_max_lsb", result.dnl_max, "%.4f")
    spice.figure("lsb_mv", result.lsb * 1e3, "%.4f")
    spice.figure("vi_min_v", vi[CLAMP_LOW], "%.4f")
    spice.figure("vi_max_v", vi[CLAMP_HIGH], "%.4f")
    spice.figure("vi_at_0", vi[0], "%.4f")
    spice.figure("vi_at_511", vi[-1], "%.4f")
    spice.figure("settle_ns", settle * 1e9, "%.3f")
    spice.figure("ivr_ua", values["i(vmvr)"][mid] * 1e6, "%.3f")
    spice.figure("icp_ua", values["i(vmcp)"][mid] * 1e6, "%.3f")
    spice.figure("iband_ua", values["i(vmband)"][mid] * 1e6, "%.3f")
    spice.figure("vref_v", values["v(vref)"][mid], "%.4f")
    spice.figure("vrefl_v", values["v(vrefl)"][mid], "%.4f")
    spice.figure("vrefh_v", values["v(vrefh)"][mid], "%.4f")
    spice.figure("vref_kick_mv", kick * 1e3, "%.3f")
    spice.figure("power_mw", np.max(power) * 1e3, "%.4f")
    spice.figure("run_minutes", watch.minutes(), "%.2f")


if __name__ == "__main__":
    main()
