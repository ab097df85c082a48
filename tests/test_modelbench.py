import stat

import numpy as np
import pytest

from howl import modelbench
from howl.measure import MeasurementError

FREF = 250e6


LOCKED_AT = 300
SETTLE = 200


def modulated_trace(frequency, response, amplitude=1e-12, cycles=3000, resolution=10e-12):
    """Trace of a track run: lock at row LOCKED_AT, the modulation SETTLE rows later, the ring
    following it through response, edge times printed to `resolution` as the harness does."""
    k = np.arange(cycles)
    start = LOCKED_AT + SETTLE
    since = (k - start) / FREF
    source = np.where(k >= start, amplitude * np.sin(2 * np.pi * frequency * since), 0.0)
    h = response(frequency)
    ring = np.where(k >= start, abs(h) * amplitude
                    * np.sin(2 * np.pi * frequency * since + np.angle(h)), 0.0)
    zeros = np.zeros(cycles)
    edges = np.round((k + 7) / FREF / resolution) * resolution
    return {"cycle": k + 1.0, "time_s": edges, "error_s": ring - source, "vp_v": zeros,
            "vi_v": zeros, "code": zeros, "band": zeros, "ptrim": zeros,
            "locked": (k >= LOCKED_AT).astype(float), "state": zeros}


def test_modulation_gain_recovers_the_transfer():
    response = lambda f: 1 / (1 + 1j * f / 10e6)
    for frequency in (2e6, 10e6, 30e6):
        gain = modelbench.modulation_gain(modulated_trace(frequency, response), frequency,
                                          1e-12, SETTLE)
        assert gain == pytest.approx(response(frequency), abs=1e-6)


def test_modulation_gain_tells_a_ring_that_does_not_follow():
    # error equal to minus the source: the ring stands still, gain 0; twice the source
    still = modulated_trace(5e6, lambda f: 1e-9)
    assert abs(modelbench.modulation_gain(still, 5e6, 1e-12, SETTLE)) < 1e-6
    double = modulated_trace(5e6, lambda f: 2.0)
    assert modelbench.modulation_gain(double, 5e6, 1e-12, SETTLE) == pytest.approx(2.0)


def test_modulation_start_one_cycle_off_shows():
    # the start taken a cycle late turns the phase by 2 pi f Tref, 72 degrees at 50 MHz
    trace = modulated_trace(50e6, lambda f: 0.5)
    late = modelbench.modulation_gain(trace, 50e6, 1e-12, SETTLE + 1)
    assert abs(late - 0.5) > 0.3


def test_modulation_refuses_a_trace_without_lock_or_with_a_gap():
    trace = modulated_trace(5e6, lambda f: 1.0)
    unlocked = dict(trace, locked=np.zeros(trace["locked"].size))
    with pytest.raises(MeasurementError):
        modelbench.modulation_gain(unlocked, 5e6, 1e-12, SETTLE)
    gap = {name: np.delete(values, 1000) for name, values in trace.items()}
    with pytest.raises(MeasurementError):
        modelbench.modulation_gain(gap, 5e6, 1e-12, SETTLE)
    with pytest.raises(MeasurementError):
        modelbench.modulation_gain(trace, 5e6, 1e-12, 5000)


def fake_model(tmp_path, text, status=0):
    path = tmp_path / "loopmodel"
    path.write_text("#!/bin/sh\necho \"$@\" > arguments.txt\ncat <<'END'\n%sEND\nexit %d\n"
                    % (text, status))
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_run_model_reads_its_figures(tmp_path):
    binary = fake_model(tmp_path, "lock_time_us = 6.25\nlocked = 1\nband = 21\n")
    arguments = modelbench.model_arguments({"vref": 0.35}, mode="lock", ratio=20)
    figures = modelbench.run_model(arguments, tmp_path / "run", "lock20", binary)
    assert figures == {"lock_time_us": 6.25, "locked": 1.0, "band": 21.0}
    assert (tmp_path / "run" / "arguments.txt").read_text().split() == [
        "+vref=0.35", "+mode=lock", "+ratio=20"]


def test_run_model_fails_on_exit_error_or_absence(tmp_path):
    with pytest.raises(MeasurementError):
        modelbench.run_model([], tmp_path, "x", fake_model(tmp_path, "locked = 1\n", status=1))
    with pytest.raises(MeasurementError):
        modelbench.run_model([], tmp_path, "x",
                             fake_model(tmp_path, "%Error: missing plusarg vref\n"))
    with pytest.raises(MeasurementError):
        modelbench.run_model([], tmp_path, "x", tmp_path / "absent")


def test_step_errors_start_at_the_first_stepped_cycle():
    trace = {"cycle": np.array([1, 2, 3], dtype=float),
             "error_s": np.array([27e-12, 20e-12, 14e-12])}
    assert list(modelbench.step_errors(trace, 27e-12)) == [27e-12, 20e-12, 14e-12]
    # a cycle before a restart is dropped
    earlier = {"cycle": np.array([1, 0, 1, 2], dtype=float),
               "error_s": np.array([0, 0, 27e-12, 20e-12])}
    assert list(modelbench.step_errors(earlier, 27e-12)) == [27e-12, 20e-12]
    with pytest.raises(MeasurementError):
        modelbench.step_errors(trace, -27e-12)
    with pytest.raises(MeasurementError):
        modelbench.step_errors({"cycle": np.array([2.0, 3.0]), "error_s": np.zeros(2)}, 0.0)


PACKAGE = """package pllctl_pkg;
  localparam logic [7:0] KI_RESET = 8'd3;    // comment
  localparam logic [7:0] KF_RESET = 8'd8;
  localparam logic [7:0] KP_RESET = 8'd24;
  localparam logic [15:0] TRIM16_RESET = 16'hAAA5;
  localparam logic [15:0] TRIM18_RESET = 16'hBB66;
  localparam logic [15:0] TRIM20_RESET = 16'hC721;
endpackage
"""


def test_logic_settings_and_trim_table(tmp_path):
    path = tmp_path / "pllctl_pkg.sv"
    path.write_text(PACKAGE)
    settings = modelbench.logic_settings(path)
    assert (settings["ki"], settings["kf"], settings["kp"]) == (3, 8, 24)
    # group band[2:1], group 0 in bits 3:0 and group 3 in bits 15:12, so bands eight apart
    # share a code
    assert ([modelbench.trim_code(settings, 20, band) for band in (0, 2, 4, 6, 8, 21, 31)]
            == [1, 2, 7, 12, 1, 7, 12])
    with pytest.raises(MeasurementError):
        modelbench.trim_code(settings, 20, 32)


def test_logic_trim_reads_the_group_of_the_band(tmp_path):
    path = tmp_path / "pllctl_pkg.sv"
    path.write_text(PACKAGE)
    # TRIM18 0xBB66: bands 0 to 3 of every eight in groups 0 and 1, bands 4 to 7 in 2 and 3
    assert ([modelbench.logic_trim(18, band, path) for band in (1, 3, 5, 7, 9, 13)]
            == [6, 6, 11, 11, 6, 11])
    # the ratio picks its own register, TRIM16 0xAAA5 against TRIM20 0xC721 at band 1
    assert modelbench.logic_trim(16, 1, path) == 5
    assert modelbench.logic_trim(20, 1, path) == 1
    with pytest.raises(MeasurementError):
        modelbench.logic_trim(17, 3, path)
    with pytest.raises(MeasurementError):
        modelbench.logic_trim(20, -1, path)
    with pytest.raises(MeasurementError):
        modelbench.logic_trim(20, 3, tmp_path / "absent.sv")


def test_logic_trim_of_the_committed_table():
    # at N = 20 tt and ff lock at bands 22 and 21 and take code 8, ss at band 25 code 11;
    # at N = 18 ff at band 13 takes code 8, and tt at band 14 and ss at band 15 share code 9;
    # band 16, one above ss, takes code 11
    assert [modelbench.logic_trim(20, band) for band in (22, 21, 25)] == [8, 8, 11]
    assert [modelbench.logic_trim(18, band) for band in (13, 14, 15, 16)] == [8, 9, 9, 11]
    assert modelbench.logic_trim(16, 6) == 8


def test_logic_settings_refuse_a_garbled_package(tmp_path):
    path = tmp_path / "pllctl_pkg.sv"
    path.write_text(PACKAGE.replace("KP_RESET = 8'd24", "KP_RESET = twenty"))
    with pytest.raises(MeasurementError):
        modelbench.logic_settings(path)
    with pytest.raises(MeasurementError):
        modelbench.logic_settings(tmp_path / "absent.sv")


def test_preset_code_from_the_integrator_word(tmp_path):
    path = tmp_path / "pllctl_pkg.sv"
    path.write_text(PACKAGE.replace("endpackage", "  localparam logic [15:0] WORD_MID = 16'd42496;"
                                    "  // 332.0\nendpackage"))
    assert modelbench.preset_code(path) == 332
    # the fraction below the code's bit 7 is dropped, as the DAC drops it
    path.write_text(PACKAGE.replace("endpackage", "localparam logic [15:0] WORD_MID = 16'd32895;\n"
                                    "endpackage"))
    assert modelbench.preset_code(path) == 256


def test_preset_code_refuses_a_missing_garbled_or_clamped_word(tmp_path):
    path = tmp_path / "pllctl_pkg.sv"
    for text in (PACKAGE, PACKAGE + "localparam logic [15:0] WORD_MID = 16'hA600;\n",
                 PACKAGE + "localparam logic [15:0] WORD_MID = 16'd2048;\n"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            modelbench.preset_code(path)
    with pytest.raises(MeasurementError):
        modelbench.preset_code(tmp_path / "absent.sv")


def test_budget_loop_gain_and_integral_step(tmp_path):
    path = tmp_path / "pllctl_pkg.sv"
    path.write_text(PACKAGE)
    parameters = {"vi_low": 0.2, "vi_high": 0.2 + 447e-3, "kvi_rel": 0.3, "kvi2_rel": 0.0,
                  "kvp_rel": 0.01, "pump_area_n20": 25.0, "trim_low": 0.5, "trim_high": 2.0,
                  "trim_bow": 0.3,
                  "hold_slope": 2.5e10, "vref_cap": 10e-12, "vref_gm": 1e-3, "vref_gi": 1.0,
                  "r_filter": 1e3, "pump_start": 0.13e-9, "pump_width": 1e-9, "dac_tau": 5e-9}
    # the ring at 4.95 GHz at mid code needs 1.01% more: 33.7 mV at 0.3/V, 34 codes of 1 mV
    side = {"f_5g0_ghz": 4.95, "band_5g0": 20}
    loop = modelbench.budget_loop(parameters, side, modelbench.logic_settings(path))
    assert loop.code == 256 + 34
    # band 20 is group 2 of TRIM20 0xC721
    assert loop.ptrim == 7
    assert sum(loop.vref_shares) == pytest.approx(1.0, rel=0.01)
    assert (loop.dac_tau, loop.integral_latency) == (5e-9, modelbench.INTEGRAL_LATENCY)
    # G = area * trim ratio * kvco_p * T, 25 * trim(7) * 49.5 MHz/V * 200 ps
    from howl import pump
    assert loop.gain == pytest.approx(25 * pump.trim_ratio(7, 0.5, 2.0, 0.3) * 49.5e6 * 200e-12)
    # KI / 256 code a decision, 1.485 GHz/V * 1 mV a code
    assert loop.integral_step == pytest.approx(3 / 256 * 1.485e9 * 1e-3)


def test_budget_loop_at_the_locked_band(tmp_path):
    path = tmp_path / "pllctl_pkg.sv"
    path.write_text(PACKAGE)
    parameters = {"vi_low": 0.2, "vi_high": 0.2 + 447e-3, "kvi_rel": 0.3, "kvi2_rel": 0.0,
                  "kvp_rel": 0.01, "pump_area_n20": 25.0, "trim_low": 0.5, "trim_high": 2.0,
                  "trim_bow": 0.3,
                  "hold_slope": 2.5e10, "vref_cap": 10e-12, "vref_gm": 1e-3, "vref_gi": 1.0,
                  "r_filter": 1e3, "pump_start": 0.13e-9, "pump_width": 1e-9, "dac_tau": 5e-9,
                  "band_hz_26": 5.1e9}
    side = {"f_5g0_ghz": 4.95, "band_5g0": 20}
    # band 26 is group 1 of TRIM20 0xC721, and its own frequency sets the gains
    loop = modelbench.budget_loop(parameters, side, modelbench.logic_settings(path), band=26)
    assert (loop.band, loop.ptrim) == (26, 2)
    assert loop.kvco_p == pytest.approx(0.01 * 5.1e9)
    assert loop.code < 256


def test_vref_shares_known_answers():
    base = {"vref_cap": 10e-12, "vref_gm": 1e-3, "vref_gi": 1.0, "r_filter": 1e3,
            "pump_start": 0.13e-9, "pump_width": 1e-9}
    # first order with 10 ns: the whole excursion integrates to 1 / (R gm) = 1 of the pulse
    shares = modelbench.vref_shares(base)
    assert np.sum(shares) == pytest.approx(1.0, rel=0.01)
    # over the pulse's own cycle: the charge's exponential from the middle of the window
    assert shares[0] == pytest.approx(1 - np.exp(-(4e-9 - 0.63e-9) / 10e-9), rel=0.03)
    assert np.all(np.diff(shares[:20]) < 0)
    # twice the conductance halves it
    doubled = modelbench.vref_shares(dict(base, vref_gm=2e-3))
    assert np.sum(doubled) == pytest.approx(0.5, rel=0.01)
    # an integrating first stage takes the whole area back
    assert abs(np.sum(modelbench.vref_shares(dict(base, vref_gi=1e4)))) < 1e-3


def test_vref_shares_refuse_a_broken_set():
    base = {"vref_cap": 10e-12, "vref_gm": 1e-3, "vref_gi": 1.0, "r_filter": 1e3,
            "pump_start": 0.13e-9, "pump_width": 1e-9}
    for key, value in (("vref_gm", 0.0), ("r_filter", -1.0), ("pump_width", 4e-9),
                       ("pump_start", -1e-9)):
        with pytest.raises(MeasurementError):
            modelbench.vref_shares(dict(base, **{key: value}))
    with pytest.raises(KeyError):
        modelbench.vref_shares({key: base[key] for key in base if key != "vref_cap"})


def test_relative_error_in_both_orders():
    assert modelbench.relative_error_pct(11e6, 10e6) == pytest.approx(10.0)
    assert modelbench.relative_error_pct(9e6, 10e6) == pytest.approx(10.0)
    assert modelbench.relative_error_pct(10e6, 11e6) == pytest.approx(100 / 11)
    for estimate, measured in ((np.nan, 10e6), (10e6, 0.0), (-1.0, 10e6), (10e6, np.inf)):
        with pytest.raises(MeasurementError):
            modelbench.relative_error_pct(estimate, measured)


def test_pump_offsets_fit_the_tap_edges():
    # the chain deck refuses a change of a quarter tap period or more between cycles
    from howl import pump, pumpchain
    offsets = np.concatenate([[modelbench.PUMP_OFFSETS[0] + pumpchain.SETTLE] * 2,
                              modelbench.PUMP_OFFSETS])
    references = 3.5e-9 + 4e-9 * np.arange(offsets.size)
    edges = pump.tap_edges(offsets, references, 200e-12, 0.0, references[-1] + 4e-9, 2.6e-9)
    assert edges.size > 0
    assert max(abs(modelbench.PUMP_OFFSETS)) >= 25e-12


def test_jitter_estimate_needs_the_noise_decks():
    with pytest.raises(MeasurementError):
        modelbench.jitter_estimate(None, None, {}, {}, {}, 0.7e-12, None)


def test_fit_workers_from_the_environment():
    assert modelbench.fit_workers({}) == 2
    assert modelbench.fit_workers({"HOWL_FIT_WORKERS": "1"}) == 1
    assert modelbench.fit_workers({"HOWL_FIT_WORKERS": " 5 "}) == 5
    for text in ("0", "-2", "two", "1.5"):
        with pytest.raises(MeasurementError):
            modelbench.fit_workers({"HOWL_FIT_WORKERS": text})


# PEAK FREQUENCY

def second_order(frequencies, natural, damping):
    ratio = np.asarray(frequencies) / natural
    return 1 / np.sqrt((1 - ratio ** 2) ** 2 + (2 * damping * ratio) ** 2)


def test_peak_frequency_of_a_known_resonance():
    sweep = np.geomspace(1e6, 50e6, 14)
    # a second-order section at damping 0.25 peaks at 0.935 of its natural frequency; the
    # sweep steps by 35%, so the parabola finds it within 10%
    found = modelbench.peak_frequency(sweep, second_order(sweep, 8e6, 0.25))
    assert found == pytest.approx(8e6 * np.sqrt(1 - 2 * 0.25 ** 2), rel=0.1)
    found = modelbench.peak_frequency(sweep, second_order(sweep, 16e6, 0.25))
    assert found == pytest.approx(16e6 * np.sqrt(1 - 2 * 0.25 ** 2), rel=0.1)


def test_peak_frequency_at_the_end_of_a_falling_sweep():
    sweep = np.geomspace(1e6, 50e6, 14)
    assert modelbench.peak_frequency(sweep, 1 / (1 + sweep / 5e6)) == sweep[0]


def test_peak_frequency_refuses_a_garbled_sweep():
    with pytest.raises(MeasurementError):
        modelbench.peak_frequency([1e6, 2e6], [1.0, 1.1])
    with pytest.raises(MeasurementError):
        modelbench.peak_frequency([1e6, 2e6, 4e6], [1.0, np.nan, 0.5])


# DRIFT ALONG BOTH DIAGONALS

class Done:
    def __init__(self, frequency):
        self.frequency = frequency

    def result(self):
        return (self, None, None)


def test_drift_of_each_diagonal_from_its_own_ends():
    frequencies = {("drift_rel", "cold"): 5.00e9, ("drift_rel", "hot"): 5.05e9,
                   ("drift_cross_rel", "cold"): 5.10e9, ("drift_cross_rel", "hot"): 4.90e9}
    seen = {}

    def start(name, **arguments):
        key, side = name.rsplit("_", 1)
        seen[(key, side)] = (arguments["temp"], arguments["vdd"], arguments["code"])
        return Done(frequencies[(key, side)])

    found = modelbench.drift_parameters(start, 18, 5.0e9)
    assert found["drift_rel"] == pytest.approx(0.01)
    assert found["drift_cross_rel"] == pytest.approx(-0.04)
    code = modelbench.preset_code()
    assert seen[("drift_rel", "cold")] == (0.0, 0.735, code)
    assert seen[("drift_rel", "hot")] == (100.0, 0.665, code)
    assert seen[("drift_cross_rel", "cold")] == (0.0, 0.665, code)
    assert seen[("drift_cross_rel", "hot")] == (100.0, 0.735, code)


# REFERENCE SPUR WITH THE OFFSETS

def pulses(areas, start=0.33e-9, width=1e-9, first=1e-6, locked=None):
    areas = np.asarray(areas, dtype=float)
    edges = first + np.arange(areas.size) / FREF
    return {"cycle": np.arange(areas.size) + 1.0, "edge_s": edges, "from_s": edges + start,
            "to_s": edges + start + width, "area_vs": areas,
            "locked": np.ones(areas.size) if locked is None else np.asarray(locked, float)}


def test_offset_spur_of_known_pulses():
    # 1e-10 V s a cycle through 45 MHz/V moves the ring by 4.5e-3 of a cycle; a 1 ns pulse in 4 ns
    # keeps sinc(pi / 4) = 0.900 of that at the fundamental: -47.85 dBc
    want = 20 * np.log10(45e6 * 1e-10 * np.sinc(0.25))
    assert modelbench.offset_spur_dbc(pulses(np.full(400, 1e-10)), 45e6, 400) == \
        pytest.approx(want, abs=0.5)
    # twice the area is 6 dB more
    double = modelbench.offset_spur_dbc(pulses(np.full(400, 2e-10)), 45e6, 400)
    assert double - want == pytest.approx(6.02, abs=0.1)
    # a wider pulse keeps less of its fundamental: sinc(pi / 2) = 0.637
    wide = modelbench.offset_spur_dbc(pulses(np.full(400, 1e-10), width=2e-9), 45e6, 400)
    assert wide == pytest.approx(20 * np.log10(45e6 * 1e-10 * np.sinc(0.5)), abs=0.1)


def test_offset_spur_reads_the_last_cycles_only():
    areas = np.concatenate([np.full(100, 5e-10), np.full(200, 1e-10)])
    want = 20 * np.log10(45e6 * 1e-10 * np.sinc(0.25))
    assert modelbench.offset_spur_dbc(pulses(areas), 45e6, 200) == pytest.approx(want, abs=0.1)


def test_opposed_offsets_part_the_zeros_most_in_both_orders():
    for pump_sigma, cmp_sigma in ((20e-3, 5e-3), (5e-3, 20e-3)):
        pump, comparator = modelbench.opposed_offsets(pump_sigma, cmp_sigma)
        assert abs(pump) == pytest.approx(3 * pump_sigma)
        assert abs(comparator) == pytest.approx(3 * cmp_sigma)
        assert np.sign(pump) == -np.sign(comparator)
        assert abs(pump - comparator) == pytest.approx(3 * (pump_sigma + cmp_sigma))
        # the same signs would leave only the difference of the two
        assert abs(pump - comparator) > abs(3 * pump_sigma - 3 * cmp_sigma)


def test_opposed_offsets_refuse_a_missing_sigma():
    for pump_sigma, cmp_sigma in ((0.0, 5e-3), (5e-3, -1e-3), (np.nan, 5e-3), (5e-3, None),
                                  ("x", 5e-3)):
        with pytest.raises(MeasurementError):
            modelbench.opposed_offsets(pump_sigma, cmp_sigma)


def write_pulses(path, ripple):
    rows = zip(*(ripple[name] for name in modelbench.RIPPLE_COLUMNS))
    path.write_text(" ".join(modelbench.RIPPLE_COLUMNS) + "\n"
                    + "".join("%d %.12e %.12e %.12e %.9e %d\n" % row for row in rows))


def test_read_ripple_of_a_written_record(tmp_path):
    ripple = pulses(np.linspace(1e-10, 2e-10, 50))
    write_pulses(tmp_path / "pulses.txt", ripple)
    read = modelbench.read_ripple(tmp_path / "pulses.txt")
    assert read["area_vs"] == pytest.approx(ripple["area_vs"], rel=1e-8)
    assert read["edge_s"][1] - read["edge_s"][0] == pytest.approx(1 / FREF, rel=1e-9)


def test_read_ripple_refuses_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(MeasurementError):
        modelbench.read_ripple(tmp_path / "none.txt")
    ripple = pulses(np.full(10, 1e-10))
    write_pulses(tmp_path / "good.txt", ripple)
    text = (tmp_path / "good.txt").read_text().splitlines()
    cases = {"header": ["cycle edge_s area_vs"] + text[1:],
             "number": text[:3] + [" ".join(text[3].split()[:4] + ["abc", "1"])] + text[4:],
             "short": text[:3] + [" ".join(text[3].split()[:-1])] + text[4:],
             "gap": text[:3] + text[4:],
             "empty": text[:1]}
    for name, lines in cases.items():
        (tmp_path / name).write_text("\n".join(lines) + "\n")
        with pytest.raises(MeasurementError):
            modelbench.read_ripple(tmp_path / name)


def test_offset_spur_refuses_unlocked_short_or_misplaced_pulses():
    locked = np.ones(400)
    locked[-3] = 0
    with pytest.raises(MeasurementError):
        modelbench.offset_spur_dbc(pulses(np.full(400, 1e-10), locked=locked), 45e6, 400)
    with pytest.raises(MeasurementError):
        modelbench.offset_spur_dbc(pulses(np.full(100, 1e-10)), 45e6, 400)
    with pytest.raises(MeasurementError):
        modelbench.offset_spur_dbc(pulses(np.full(400, 1e-10), start=3.5e-9), 45e6, 400)
    with pytest.raises(MeasurementError):
        modelbench.offset_spur_dbc(pulses(np.full(400, 1e-10)), 45e6, 0)
    broken = pulses(np.full(400, 1e-10))
    broken["edge_s"] = broken["edge_s"].copy()
    broken["edge_s"][200:] += 0.5e-9
    with pytest.raises(MeasurementError):
        modelbench.offset_spur_dbc(broken, 45e6, 400)
    # still pulses leave no ripple, which only a broken record gives
    with pytest.raises(MeasurementError):
        modelbench.offset_spur_dbc(pulses(np.zeros(400)), 45e6, 400)
