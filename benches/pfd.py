#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from howl import spice
from howl.measure import MeasurementError
from howl.pfd import effective_window
from howl.pfddecks import RESOLUTION, deck_flops, flag_check, hold_check, measure_pump, search


def main():
    watch = spice.Stopwatch()
    corner = spice.Corner.from_env()
    corner.folder.mkdir(parents=True, exist_ok=True)
    print("pfd: " + deck_flops(corner), flush=True)

    pump = measure_pump(corner)
    data, _ = search(corner)

    windows = {}
    for wide in (0, 1):
        chosen = data["wide"] == wide
        for sign in (1, -1):
            windows[(wide, sign)] = effective_window(
                data["skew"][chosen], data["up"][chosen], data["dn"][chosen], sign, RESOLUTION)

    zero = np.abs(data["skew"]) < 1e-12
    if not np.any(zero):
        raise MeasurementError("no cycle at zero error")
    reset = max(np.max(data["upr"][zero]), np.max(data["dnr"][zero]))
    if reset <= 0:
        raise MeasurementError("no reset pulse at zero error")

    flags_ok = flag_check(corner, data)
    if corner.name == "tt":
        hold_ok, pairing = hold_check(corner)

    da = [windows[(0, 1)] * 1e12, windows[(0, -1)] * 1e12]
    d = [windows[(1, 1)] * 1e12, windows[(1, -1)] * 1e12]
    spice.figure("da_eff_up_ps", da[0], "%.1f")
    spice.figure("da_eff_dn_ps", da[1], "%.1f")
    spice.figure("da_eff_ps", min(da), "%.1f")
    spice.figure("da_eff_max_ps", max(da), "%.1f")
    spice.figure("d_eff_up_ps", d[0], "%.1f")
    spice.figure("d_eff_dn_ps", d[1], "%.1f")
    spice.figure("d_eff_ps", min(d), "%.1f")
    spice.figure("d_margin_ps", min(d) - max(da) - 150, "%.1f")
    spice.figure("reset_pulse_ps", reset * 1e12, "%.1f")
    spice.figure("flag_min_ok", 1 if flags_ok else 0, "%d")
    if corner.name == "tt":
        spice.figure("hold_start_ok", 1 if hold_ok else 0, "%d")
        spice.figure("hold_pairing_ps", pairing * 1e12, "%.1f")
    for name, value in pump.items():
        spice.figure(name, value, "%.2f")
    watch.close("%.2f")


if __name__ == "__main__":
    main()
