#!/usr/bin/env python3
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from howl import measure, spice
from howl import pump as detector
from howl.pumpchain import (CHORD_FLOOR, COARSE, FINE, LINEAR, MEASURED_KVCO, PUMP_MIRRORS,
                            PUMP_PAIRS, RECENTRE, REFERENCE_PERIOD, SHARE_GUESS, SHIFT, SMALL,
                            SPREAD, SWEEP, TAP_PERIOD, TARGET_G, TARGET_KVCO, ZERO_GUESS,
                            capacitance, comparator_load, comparator_offset, device_fins, fins_of,
                            gain_per_kvco, has_cell, nearest, pump_zeros, run_chain, sign_deck,
                            slope_and_zero, subckt_text)
from howl.spice import SimulationError, figure

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "pllctl_pkg.sv"
RATIOS = (20, 18, 16)

# Mismatch run: delvtrand of 25 mV/sqrt(fins) sigma on every device of the comparator and on the
# pump's pairs and output mirrors, 30 fixed seeds
SIGMA_ONE_FIN = 25e-3
SEEDS = range(1, 31)
COMPARATOR_SEED = 1000                # added to the seed, so the two blocks draw apart
WORKERS = 3
NUDGE = 0.5e-3                        # common mode step (V) for a second try of a bisection


def comparator_zero(corner, netlist_text, common, device, name, shifts=None, folder=None):
    # The operating point of one bisection step can fail with the latch near its balance. At ff
    # one step failed at a common mode 1 uV from one that passed in every step. The deck then
    # runs once more 0.5 mV higher, which moves the offset by less than the bisection's 20 uV
    # step, and a second failure stops the bench.
    try:
        return comparator_offset(corner, netlist_text, common, device, name, shifts, folder)
    except SimulationError as error:
        if "operating point" not in str(error).lower():
            raise
    print("%s: no operating point in a bisection step, rerun %.1f mV higher"
          % (name, NUDGE * 1e3), flush=True)
    return comparator_offset(corner, netlist_text, common + NUDGE, device, name, shifts, folder)


COMPARATOR_DEVICES = (("nominal", None), ("input", "Nina"), ("latch_n", "Nlna"),
                      ("latch_p", "Nlpa"), ("precharge", "Nrsa"))


def sign_run(corner, netlist_text, common):
    """The comparator's sign deck in the corner's folder; returns its waves and the steps."""
    text, steps = sign_deck(corner, netlist_text, common)
    spice.run(text, "sign", corner.folder)
    wave = spice.read_table(corner.folder / "sign.dat",
                            ["time", "v(strobe)", "v(cmp)", "v(xcomparator.q)"])
    return wave, steps


def mismatch_seed(corner, netlist_text, seed, pump_common, hold_common, codes):
    """Pump zeros at the pair by code and the comparator's zero at its input, for one seed."""
    folder = corner.folder / "mismatch" / ("seed%02d" % seed)
    pump_fins = device_fins(subckt_text(netlist_text, "gmpump"))
    chosen = {name: pump_fins[name] for name in PUMP_PAIRS + PUMP_MIRRORS}
    comparator_fins = device_fins(subckt_text(netlist_text, "comparator"))
    pump = pump_zeros(corner, netlist_text, pump_common, codes,
                      detector.mismatch(chosen, seed, SIGMA_ONE_FIN), "pump", folder)
    comparator = comparator_zero(corner, netlist_text, hold_common, None, "comparator",
                                 detector.mismatch(comparator_fins, COMPARATOR_SEED + seed,
                                                   SIGMA_ONE_FIN), folder)
    return pump, comparator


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

    # Every deck from here on waits only on the fine runs, so they run side by side, each in a
    # folder of its own because every run writes its ngspice start-up file there.
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        def start(job, name, *arguments, **options):
            own = dataclasses.replace(corner, folder=corner.folder / name)
            return pool.submit(job, own, netlist_text, *arguments, **options)

        codes = detector.table_codes(PACKAGE.read_text())
        sweeps = {}
        for ratio in RATIOS:
            for code in codes[ratio]:
                name = "sweep%d_code%d" % (ratio, code)
                sweeps[(ratio, code)] = start(run_chain, name, SWEEP + pump_source, name, level,
                                              code=code, ratio=ratio)
        spreads = {}
        if corner.name == "tt":
            for rscale in (0.8, 1.2):
                name = "r%02d" % round(10 * rscale)
                spreads[rscale] = start(run_chain, name, SPREAD + pump_source, name, level,
                                        rscale=rscale)
        trims = {code: start(run_chain, "trim%d" % code, SPREAD + pump_source, "trim%d" % code,
                             level, code=code) for code in (0, 15)}
        common = float(np.mean(fine[20]["common"][inner]))
        gate_common = float(np.mean(fine[20]["gate_common"][inner]))
        signs = start(sign_run, "sign", common)
        zeros = {}
        for pair, device in COMPARATOR_DEVICES:
            name = "offset" if device is None else "offset_" + pair
            zeros[pair] = start(comparator_zero, name, common, device, name)
        loads = (start(capacitance, "tapload", "inp", False, common, "tapload"),
                 start(comparator_load, "cmpload", common, "cmpload"))
        all_codes = sorted({code for ratio in RATIOS for code in codes[ratio]})
        seeds = [pool.submit(mismatch_seed, corner, netlist_text, seed, gate_common, common,
                             all_codes) for seed in SEEDS]

        # Trim ends
        trim = {code: slope_and_zero(run.result())[0] / base_slope for code, run in trims.items()}

        # G, linear range, headroom, held slope and share at the trim table's codes for each ratio
        linear, trimmed, held_slope, shares, headroom = {}, {}, {}, {}, []
        sweep_inner = nearest(SWEEP, SMALL)
        for ratio in RATIOS:
            for code in codes[ratio]:
                run = sweeps[(ratio, code)].result()
                small, centre_zero = slope_and_zero(run, sweep_inner)
                key = (ratio, code)
                linear[key] = detector.chord_range(run["errors"], run["area"], small, centre_zero,
                                                   floor=small * CHORD_FLOOR)
                trimmed[key] = gain_per_kvco(small, ratio)
                held_slope[key] = detector.detector_gain(run["errors"][sweep_inner],
                                                         run["held"][sweep_inner], linear=LINEAR)[0]
                shares[key] = np.polyfit(run["shared"], run["held"], 1)[0]
                headroom.append(run["headroom"].min())
                if ratio == 20 and code == codes[20][0]:
                    span = detector.linear_range(run["errors"], run["held"], slope, zero, floor=2e-3)
        headroom += [fine[20]["headroom"].min(), fine[16]["headroom"].min()]

        # Attenuation of the share at code 8, from held and shared
        attenuation = np.polyfit(fine[20]["shared"], fine[20]["held"], 1)[0]
        if not min([attenuation] + list(shares.values())) > 1:
            raise SimulationError("a share attenuation is not above 1")

        # Waveforms at the pump's zero, from the two cycles nearest it
        t = fine[20]["t"]
        cycle = np.linspace(0.0, REFERENCE_PERIOD * 0.999, 4000)
        vp_waves = np.array([np.interp(r + cycle, t, fine[20]["wave"]["v(vp)"]
                                       - fine[20]["wave"]["v(vref)"])
                             for r in fine[20]["references"][inner]])
        at_zero = detector.zero_error_wave(fine[20]["errors"][inner], vp_waves, pump_zero)
        hold_phase = cycle < REFERENCE_PERIOD / 2

        # The comparator decides on its own sample of the held differential and releases the
        # decision to cmp when the strobe falls
        chain_sign_ok = True
        for ratio in (20, 16):
            run = fine[ratio]
            decided = detector.decisions(run["t"], run["wave"]["v(cmp)"], run["releases"], 0.3e-9,
                                         corner.vdd / 2)
            clear = np.abs(run["held"]) > 1e-3
            chain_sign_ok &= bool(np.all(decided[clear] == (run["held"][clear] > 0)))
        window = float(np.mean(fine[20]["stops"] - fine[20]["starts"]))
        pump_start = float(np.mean(fine[20]["starts"] - fine[20]["references"]))
        strobe_time = float(np.mean(fine[20]["strobes"] - fine[20]["references"]))
        release_times = np.concatenate([run["releases"] - run["references"] for run in fine.values()])

        # Resistor spread of the pump, filter and bias at the typical corner (DR8)
        spread = {rscale: 100.0 * (slope_and_zero(run.result())[0] / base_slope - 1)
                  for rscale, run in spreads.items()}

        # Comparator sign, decision delay and offset, at the hold common mode it samples
        sign_wave, steps = signs.result()
        rises = measure.crossings(sign_wave["time"], sign_wave["v(strobe)"], corner.vdd / 2, "rise")
        if rises.size != len(steps):
            raise SimulationError("sign run: %d strobes for %d steps" % (rises.size, len(steps)))
        got = detector.decisions(sign_wave["time"], sign_wave["v(cmp)"], rises, 1.3e-9,
                                 corner.vdd / 2)
        want = [1 if s > 0 else 0 for s in steps]
        sign_ok = int(list(got) == want)
        delays = detector.decision_delays(sign_wave["time"], sign_wave["v(strobe)"],
                                          sign_wave["v(xcomparator.q)"], corner.vdd / 2, least=2)
        chain_delays = np.concatenate([
            detector.decision_delays(run["t"], run["wave"]["v(strobe)"],
                                     run["wave"]["v(xcomparator.q)"], corner.vdd / 2, least=1)
            for run in fine.values()])
        release_delays = np.concatenate([
            detector.decision_delays(run["t"], corner.vdd - run["wave"]["v(strobe)"],
                                     run["wave"]["v(cmp)"], corner.vdd / 2, least=1)
            for run in fine.values()])

        subckt = subckt_text(netlist_text, "comparator")
        nominal = zeros["nominal"].result()
        sensitivity, fins = {}, {}
        for pair, device in COMPARATOR_DEVICES[1:]:
            sensitivity[pair] = (zeros[pair].result() - nominal) / SHIFT
            fins[pair] = fins_of(subckt, device)
        if abs(sensitivity["input"]) < 0.5:
            raise SimulationError("input pair moves the offset by only %.2f of its shift"
                                  % sensitivity["input"])
        sigma = detector.offset_sigma(sensitivity, fins)

        # Offset between the pump's zero and the comparator's zero, over the seeds, each referred to
        # the held differential and then to the ring at each ratio's table code. The pump's zero is
        # read in DC at the pair, which the share divides by its attenuation at that code.
        found = [run.result() for run in seeds]
        comparator_zeros = np.array([comparator for _, comparator in found])
        offsets = {}
        for key in held_slope:
            pump_held = np.array([pump[key[1]] for pump, _ in found]) * shares[key]
            offsets[key] = detector.zero_spread(pump_held, comparator_zeros, held_slope[key])
            offsets[key] += (float(np.std(pump_held, ddof=1)),)
        worst = max(offsets, key=lambda key: offsets[key][1])

        # Tap load, tracking, which holds the hold capacitor and the comparator's own sample. kT/C
        # takes the hold node alone, the tap load less the comparator's, because the operating
        # point in hold failed to converge at ss. The switch's tap side makes it a few percent
        # high, the comparator switch's hold side a little low.
        tap_load, sample_load = (run.result() for run in loads)
        if not 0 < sample_load < tap_load:
            raise SimulationError("comparator load %.3g F against a tap load of %.3g F"
                                  % (sample_load, tap_load))

        figure("kpd_v_per_rad", kpd_rad)
        figure("kpd_v_per_ps", slope * 1e-12)
        figure("kpd_linear_ps", span * 1e12)
        figure("detector_zero_ps", zero * 1e12)
        figure("attenuation", attenuation)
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
        for ratio in RATIOS:
            keys = [(ratio, code) for code in codes[ratio]]
            least = min(keys, key=lambda key: linear[key])
            figure("ptrim_n%d" % ratio, least[1])
            figure("g_table_n%d_per_mhz_per_v" % ratio, min(trimmed[key] for key in keys))
            figure("g_table_n%d_at_50mhz_per_v" % ratio,
                   min(trimmed[key] for key in keys) * TARGET_KVCO)
            for key in keys:
                figure("g_n%d_code%d_at_50mhz_per_v" % key, trimmed[key] * TARGET_KVCO)
            figure("linear_n%d_ps" % ratio, linear[least] * 1e12)
            figure("held_slope_n%d_mv_per_ps" % ratio, held_slope[least] * 1e-9)
            figure("attenuation_n%d" % ratio, shares[least])
            worst_key = max(keys, key=lambda key: offsets[key][1])
            mean, spread_sigma, pump_sigma = offsets[worst_key]
            figure("pump_zero_sigma_n%d_mv" % ratio, pump_sigma * 1e3)
            figure("pump_zero_sigma_n%d_ps" % ratio, pump_sigma / held_slope[worst_key] * 1e12)
            figure("cmp_zero_sigma_n%d_ps" % ratio,
                   float(np.std(comparator_zeros, ddof=1)) / held_slope[worst_key] * 1e12)
            figure("cmp_offset_mean_n%d_ps" % ratio, mean * 1e12)
            figure("cmp_offset_n%d_ps" % ratio, spread_sigma * 1e12)
        figure("linear_ps", min(linear.values()) * 1e12)
        figure("tail_headroom_mv", min(headroom) * 1e3)
        for rscale, value in spread.items():
            figure("g_r%02d_pct" % round(10 * rscale), value)
        figure("pump_window_ns", window * 1e9)
        figure("pump_start_ns", pump_start * 1e9)
        figure("strobe_ns", strobe_time * 1e9)
        figure("cmp_change_min_ns", float(np.min(release_times) + release_delays.min()) * 1e9)
        figure("cmp_change_max_ns", float(np.max(release_times) + release_delays.max()) * 1e9)
        figure("pump_leak_mv", float(np.max(np.abs(at_zero[hold_phase]))) * 1e3)
        figure("vp_track_ripple_mv", float(np.ptp(at_zero[~hold_phase])) * 1e3)
        figure("cmp_delay_ns", float(max(delays.max(), chain_delays.max())) * 1e9)
        figure("cmp_release_ns", float(release_delays.max()) * 1e9)
        figure("cmp_offset_mv", nominal * 1e3)
        figure("cmp_offset_sigma_mv", sigma * 1e3)
        figure("cmp_zero_sigma_mv", float(np.std(comparator_zeros, ddof=1)) * 1e3)
        figure("cmp_offset_ps", offsets[worst][1] * 1e12)
        figure("cmp_sign_ok", sign_ok)
        figure("chain_sign_ok", int(chain_sign_ok))
        figure("ktc_mv", detector.ktc(corner.temp, tap_load - sample_load) * 1e3)
        figure("tap_load_ff", tap_load * 1e15)
        figure("comparator_load_ff", sample_load * 1e15)
    finally:
        pool.shutdown(cancel_futures=True)
    clock.close()


if __name__ == "__main__":
    main()
