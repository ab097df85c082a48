"""The jitter budget at one corner on the model's committed parameter set, outside the sign-off run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from howl import budget, modelbench, modelparams, spice
from howl.measure import MeasurementError

TOLERANCE = 0.03          # the ring must run within 3% of 5.0 GHz at the setting


def main():
    clock = spice.Stopwatch()
    corner = spice.Corner.from_env()
    folder = corner.folder / "budget"
    try:
        # LOOP FROM THE MODEL'S FITS, at the band and trim code the logic locks at
        path = modelparams.CASES / ("params_%s.args" % corner.name)
        if not path.is_file():
            raise MeasurementError("no model parameter set for corner %s (%s)"
                                   % (corner.name, path))
        modelparams.check_set(path)
        parameters = {name: float(value) for name, value in modelparams.read_parameters(path)}
        band, _ = modelbench.lock_band(parameters, folder / "setting")
        loop = modelbench.budget_loop(parameters, {}, modelbench.logic_settings(), band=band)
        result = budget.estimate(corner, folder, loop)
        if abs(result["ring_frequency_ghz"] / 5.0 - 1) > TOLERANCE:
            raise MeasurementError("band %d, code %d gives %.3f GHz, not 5.0 GHz"
                                   % (loop.band, loop.code, result["ring_frequency_ghz"]))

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
        spice.figure("band", loop.band)
        spice.figure("code", loop.code)
        spice.figure("ptrim", loop.ptrim)
        spice.figure("gain", loop.gain)
        spice.figure("vref_share_sum", sum(loop.vref_shares))
        spice.figure("dac_lsb_mv", loop.dac_lsb * 1e3)
    finally:
        clock.close()


if __name__ == "__main__":
    main()
