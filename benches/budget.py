"""The jitter budget at one corner with the loop's design values, outside the sign-off run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from howl import budget, pllbench, spice
from howl.measure import MeasurementError

# Band and DAC code at 5.0 GHz from the vco bench, and the held slope from the model bench's
# fits, at each corner (sign-off run on the schematic with junctions). The model bench passes
# its own fits instead.
SETTING = {"tt": (21, 334), "ss": (27, 304), "ff": (20, 327)}
HOLD_SLOPE = {"tt": 24.2e9, "ss": 13.6e9, "ff": 40.4e9}     # V/s
TOLERANCE = 0.03          # the ring must run within 3% of 5.0 GHz at the setting


def main():
    clock = spice.Stopwatch()
    corner = spice.Corner.from_env()
    folder = corner.folder / "budget"
    try:
        band, code = pllbench.table_entry(SETTING, corner.name, "band and code")
        levels, _ = pllbench.dac_levels(corner, folder / "lsb", (pllbench.CLAMP_LOW, pllbench.CLAMP_HIGH))
        lsb = (levels[1] - levels[0]) / (pllbench.CLAMP_HIGH - pllbench.CLAMP_LOW)
        loop = budget.Loop(gain=pllbench.G_TARGET, integral_step=pllbench.INTEGRAL_STEP,
                           dac_lsb=lsb, band=band, code=code,
                           hold_slope=pllbench.table_entry(HOLD_SLOPE, corner.name, "held slope"))
        result = budget.estimate(corner, folder, loop)
        if abs(result["ring_frequency_ghz"] / 5.0 - 1) > TOLERANCE:
            raise MeasurementError("band %d, code %d gives %.3f GHz, not 5.0 GHz"
                                   % (band, code, result["ring_frequency_ghz"]))

        print("budget: every figure below is an estimate from simulated sensitivities and device "
              "noise, with a stated reference noise", flush=True)
        for line, value in result["lines_ps"].items():
            spice.figure("%s_ps" % line, value)
            spice.figure("%s_margin_ps" % line, budget.ARCHITECTURE_PS[line] - value)
        for part, value in result["parts_ps"].items():
            spice.figure("part_%s_ps" % part, value)
        spice.figure("jitter_ps", result["total_ps"])
        spice.figure("ring_jitter_fs", result["ring_jitter"] * 1e15)
        spice.figure("hold_noise_mv", result["hold_noise"] * 1e3)
        spice.figure("ref_jitter_fs", result["ref_jitter"] * 1e15)
        for name in ("phase_error_rms_ps", "integral_hz_per_ps", "bandwidth_mhz", "ring_dbc_1mhz",
                     "ring_frequency_ghz", "kvco_p_mhz_per_v", "kvco_i_mhz_per_v",
                     "tail_mhz_per_ua", "vi_load_ff"):
            spice.figure(name, result[name])
        spice.figure("dac_lsb_mv", lsb * 1e3)
    finally:
        clock.close()


if __name__ == "__main__":
    main()
