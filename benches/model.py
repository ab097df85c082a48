#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from howl import acquisition, bringup, fitshare, logicbench, modelbench, modelfit, modelparams, spice
from howl.measure import MeasurementError, NotLocked


def main():
    clock = spice.Stopwatch()
    corner = spice.Corner.from_env()
    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    missing, unlocked = [], []
    try:
        # BLOCKS AT THE CORNER, THEN THE NOISE FROM THE BUDGET'S DECKS
        # HOWL_SERIAL_FITS=1 keeps the bench to one ngspice process when corners share the machine
        serial = os.environ.get("HOWL_SERIAL_FITS") == "1"
        parameters, side = modelbench.measure_blocks(corner, folder / "blocks", parallel=not serial,
                                                     share=fitshare.store(corner))
        for name, value in sorted(side.items()):
            spice.figure(name, value)
        settings = modelbench.logic_settings()
        # the budget's loop at the band and trim code that the logic locks at for 5.0 GHz
        # without that lock, the band nearest 5.0 GHz at mid code
        try:
            band, ptrim = modelbench.lock_band(parameters, folder / "setting")
            spice.figure("budget_ptrim", ptrim)
        except NotLocked as error:
            unlocked.append("budget band: %s" % error)
            band = int(side["band_5g0"])
        spice.figure("budget_band", band)
        noise, decks = modelbench.noise_from_budget(corner, folder / "noise", parameters, side,
                                                    settings, band)
        parameters.update(noise)
        modelfit.write_parameters(folder / "parameters.args", parameters)
        modelparams.write_hash(folder)
        for name, value in sorted(parameters.items()):
            if not name.startswith("band_hz_"):
                spice.figure(name, value)

        # MODEL AT EVERY RATIO
        results, failures, stopped = modelbench.model_runs(parameters, folder / "runs")
        missing += failures
        unlocked += stopped
        ratios = modelbench.RATIOS
        names = (("lock_time_us", "lock_time_n%d_us", 1), ("lock_losses", "lock_losses_n%d", 1),
                 ("first_loss_us", "first_loss_n%d_us", 1), ("bw", "bw_n%d_mhz", 1e-6),
                 ("peaking", "peaking_n%d_db", 1), ("peak", "peak_n%d_mhz", 1e-6),
                 ("peaking_small", "peaking_small_n%d_db", 1),
                 ("rms", "phase_error_rms_n%d_ps", 1e12))
        for ratio in ratios:
            for key, name, unit in names:
                if (ratio, key) in results:
                    spice.figure(name % ratio, results[(ratio, key)] * unit)

        def every(key):
            values = [results.get((ratio, key)) for ratio in ratios]
            return None if None in values else values

        # a worst case is printed only when every ratio gave its figure
        if every("lock_time_us"):
            spice.figure("lock_time_us", max(every("lock_time_us")))
        if every("lock_losses"):
            spice.figure("lock_losses", max(every("lock_losses")))
        if every("bw"):
            spice.figure("bw_min_mhz", min(every("bw")) / 1e6)
            spice.figure("bw_max_mhz", max(every("bw")) / 1e6)
        if every("peaking"):
            spice.figure("peaking_db", max(every("peaking")))
        if every("rms"):
            spice.figure("phase_error_rms_ps", min(every("rms")) * 1e12)

        # REFERENCE SPUR, BOTH OFFSETS AT THREE SIGMA WITH THEIR ZEROS PARTED
        try:
            spurs = modelbench.offset_spurs(parameters, side, folder / "spur")
            for ratio, found in sorted(spurs.items()):
                spice.figure("spur_offset_n%d_dbc" % ratio, found["spur_dbc"])
            worst = max(spurs, key=lambda ratio: spurs[ratio]["spur_dbc"])
            found = spurs[worst]
            spice.figure("spur_offset_dbc", found["spur_dbc"])
            spice.figure("spur_offset_ratio", worst)
            spice.figure("spur_offset_ptrim", found["ptrim"])
            for name in ("pump_offset", "cmp_offset"):
                spice.figure("spur_%s_mv" % name, found[name] * 1e3)
                spice.figure("spur_%s_ps" % name, found[name] / parameters["hold_slope"] * 1e12)
            spice.figure("spur_lock_error_ps", found["error"] * 1e12)
        except NotLocked as error:
            unlocked.append("spur_offset_dbc: %s" % error)
        except MeasurementError as error:
            missing.append("spur_offset_dbc: %s" % error)

        # JITTER AT 5.0 GHZ, THE INTEGRAL PATH LINEARISED AT THE MODEL'S RMS
        if (20, "rms") in results:
            jitter, lines, result = modelbench.jitter_estimate(
                corner, folder / "budget", parameters, side, settings, results[(20, "rms")],
                decks, band)
            for name, value in sorted(lines.items()):
                spice.figure("jitter_%s_ps" % name, value)
            spice.figure("jitter_ps", jitter * 1e12)

            # THE BUDGET'S BANDWIDTH BESIDE THE MODEL'S, N = 20
            spice.figure("budget_bw_mhz", result["bandwidth_mhz"])
            if (20, "bw") in results:
                spice.figure("budget_bw_error_pct", modelbench.relative_error_pct(
                    result["bandwidth_mhz"] * 1e6, results[(20, "bw")]))
            else:
                missing.append("budget_bw_error_pct: no bandwidth from the model at N = 20")
        elif any(text.startswith("N = 20:") for text in stopped):
            unlocked.append("jitter_ps: no phase-error rms from the model at N = 20")
        else:
            missing.append("jitter_ps: no phase-error rms from the model at N = 20")

        # LOCK FROM 100 MHZ OFF, BAND FORCED (DR6)
        try:
            band, times = acquisition.offset_locks(parameters, folder / "offset",
                                                   modelbench.run_model,
                                                   modelbench.model_arguments)
            spice.figure("offset_band", band)
            for side, value in sorted(times.items()):
                spice.figure("lock_time_100mhz_%s_us" % side, value)
        except NotLocked as error:
            unlocked.append("offset lock: %s" % error)
        except MeasurementError as error:
            missing.append("offset lock: %s" % error)

        # BRING-UP CODE ON THE MODEL, EVERY RATIO AND A TARGET NO BAND REACHES
        try:
            checks = bringup.bringup_runs(logicbench.read_args(folder / "parameters.args"),
                                          folder / "bringup")
            for name, value in sorted(checks.items()):
                spice.figure(name, value)
        except MeasurementError as error:
            missing.append("bringup: %s" % error)
    finally:
        clock.close()
    # A run that did not lock leaves its figures unprinted, so their rows fail, and the rest stand
    for text in unlocked:
        print("no lock: %s" % text.replace(" = ", " "), flush=True)
    if missing:
        raise MeasurementError("; ".join(missing))


if __name__ == "__main__":
    main()
