#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from howl import measure, spice
from howl import pump as detector
from howl.pumpchain import (CHORD_FLOOR, COARSE, FINE, LINEAR, MEASURED_KVCO, RECENTRE,
                            REFERENCE_PERIOD, SHARE_GUESS, SHIFT, SMALL, SPREAD, SWEEP, TAP_PERIOD,
                            TARGET_G, TARGET_KVCO, ZERO_GUESS, capacitance, comparator_offset,
                            fins_of, gain_per_kvco, has_cell, nearest, run_chain, sign_deck,
                            slope_and_zero, subckt_text)
from howl.spice import SimulationError, figure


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
    figure("cpu_minutes", clock.cpu_minutes())


if __name__ == "__main__":
    main()
