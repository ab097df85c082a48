#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from howl import modelbench, modelfit, spice
from howl.measure import MeasurementError


def main():
    clock = spice.Stopwatch()
    corner = spice.Corner.from_env()
    folder = corner.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    missing = []
    try:
        # BLOCKS AT THE CORNER
        parameters, side = modelbench.measure_blocks(corner, folder / "blocks")
        noise, jitter, source = modelbench.stated_noise(parameters, folder / "budget")
        parameters.update(noise)
        modelfit.write_parameters(folder / "parameters.args", parameters)
        print("model: ring and reference jitter %s, hold noise from kT/C alone" % source,
              flush=True)
        for name, value in sorted(side.items()):
            spice.figure(name, value)
        for name, value in sorted(parameters.items()):
            if not name.startswith("band_hz_"):
                spice.figure(name, value)

        # MODEL AT EVERY RATIO
        results = modelbench.model_runs(parameters, folder / "runs")
        ratios = modelbench.RATIOS
        for ratio in ratios:
            spice.figure("lock_time_n%d_us" % ratio, results[(ratio, "lock_time_us")])
            spice.figure("bw_n%d_mhz" % ratio, results[(ratio, "bw")] / 1e6)
            spice.figure("peaking_n%d_db" % ratio, results[(ratio, "peaking")])
            spice.figure("phase_error_rms_n%d_ps" % ratio, results[(ratio, "rms")] * 1e12)
        spice.figure("lock_time_us", max(results[(r, "lock_time_us")] for r in ratios))
        spice.figure("bw_min_mhz", min(results[(r, "bw")] for r in ratios) / 1e6)
        spice.figure("bw_max_mhz", max(results[(r, "bw")] for r in ratios) / 1e6)
        spice.figure("peaking_db", max(results[(r, "peaking")] for r in ratios))
        spice.figure("phase_error_rms_ps", min(results[(r, "rms")] for r in ratios) * 1e12)
        if jitter is None:
            missing.append("jitter_ps: the jitter budget is not in this tree")
        else:
            spice.figure("jitter_ps", jitter * 1e12)
    finally:
        spice.figure("run_minutes", clock.minutes())
    if missing:
        raise MeasurementError("; ".join(missing))


if __name__ == "__main__":
    main()
