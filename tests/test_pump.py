import numpy as np
import pytest

from howl import pump
from howl.measure import MeasurementError

TAP = 200e-12
REFERENCES = np.array([1e-9, 5e-9, 9e-9])


def tap_wave(errors, stop=12e-9, step=1e-13, edge=20e-12):
    rising = pump.tap_edges(errors, REFERENCES, TAP, 0.0, stop, 2.5e-9)
    points = np.array(pump.square_pwl(rising, TAP, edge, 0.0, 0.7, stop))
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, points[:, 0], points[:, 1])


# STIMULUS AND TAP ERRORS

def test_tap_errors_recover_known_offsets():
    errors = np.array([-7e-12, 0.0, 12e-12])
    t, v = tap_wave(errors)
    found = pump.tap_errors(t, v, REFERENCES, TAP, 0.35)
    assert found == pytest.approx(errors, abs=0.05e-12)


def test_tap_errors_late_is_positive():
    t, v = tap_wave(np.array([3e-12, 3e-12, 3e-12]))
    assert np.all(pump.tap_errors(t, v, REFERENCES, TAP, 0.35) > 2.9e-12)


def test_inverted_tap_is_half_a_period_away():
    rising = pump.tap_edges(np.zeros(3), REFERENCES, TAP, 0.0, 12e-9, 2.5e-9)
    points = np.array(pump.square_pwl(rising, TAP, 20e-12, 0.0, 0.7, 12e-9, invert=True))
    t = np.arange(0.0, 12e-9, 1e-13)
    v = np.interp(t, points[:, 0], points[:, 1])
    found = pump.tap_errors(t, v, REFERENCES, TAP, 0.35)
    assert np.abs(found) == pytest.approx(np.full(3, TAP / 2), abs=0.05e-12)


def test_tap_runs_to_the_end():
    rising = pump.tap_edges(np.zeros(3), REFERENCES, TAP, 0.0, 12e-9, 2.5e-9)
    assert rising[-1] > 12e-9 - TAP - 1e-15
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, TAP), abs=1e-15)


def test_tap_step_too_large_fails():
    with pytest.raises(MeasurementError):
        pump.tap_edges(np.array([0.0, 60e-12, 0.0]), REFERENCES, TAP, 0.0, 12e-9, 2.5e-9)


def test_tap_errors_need_one_per_reference():
    with pytest.raises(MeasurementError):
        pump.tap_edges(np.array([0.0, 1e-12]), REFERENCES, TAP, 0.0, 12e-9, 2.5e-9)


# WINDOWS AND AREAS

def test_area_of_known_pulse():
    t = np.linspace(0.0, 4e-9, 40001)
    v = 0.35 + np.where((t > 1e-9) & (t < 2e-9), 0.05, 0.0)
    area = pump.areas(t, v, 0.35, [0.0], [4e-9])
    assert area[0] == pytest.approx(0.05e-9, rel=1e-3)


def test_area_tells_double_width():
    t = np.linspace(0.0, 4e-9, 40001)
    v = 0.35 + np.where((t > 1e-9) & (t < 3e-9), 0.05, 0.0)
    assert pump.areas(t, v, 0.35, [0.0], [4e-9])[0] == pytest.approx(0.1e-9, rel=1e-3)


def test_area_against_a_rest_waveform():
    t = np.linspace(0.0, 4e-9, 40001)
    rest = 0.35 + 0.01 * np.sin(2 * np.pi * t / 1e-9)
    v = rest - np.where((t > 1e-9) & (t < 2e-9), 0.02, 0.0)
    assert pump.areas(t, v, rest, [0.0], [4e-9])[0] == pytest.approx(-0.02e-9, rel=1e-3)


def test_area_outside_waveform_fails():
    t = np.linspace(0.0, 4e-9, 101)
    with pytest.raises(MeasurementError):
        pump.areas(t, np.zeros_like(t), 0.0, [0.0], [5e-9])


def test_window_mean_known_and_empty():
    t = np.linspace(0.0, 1e-9, 1001)
    v = np.where(t < 0.5e-9, 0.1, 0.3)
    assert pump.window_means(t, v, [0.0], [1e-9])[0] == pytest.approx(0.2, abs=1e-3)
    with pytest.raises(MeasurementError):
        pump.window_means(t, v, [0.5e-9], [0.5e-9])


# DETECTOR GAIN

def test_detector_gain_known_line():
    errors = np.linspace(-5e-12, 5e-12, 11)
    held = 0.02e12 * (errors - 1e-12)
    slope, zero = pump.detector_gain(errors, held, linear=0.2)
    assert slope == pytest.approx(0.02e12, rel=1e-6)
    assert zero == pytest.approx(1e-12, abs=1e-16)


def test_detector_gain_swapped_taps_fail():
    errors = np.linspace(-5e-12, 5e-12, 11)
    with pytest.raises(MeasurementError):
        pump.detector_gain(errors, -0.02e12 * errors, linear=0.2)


def test_detector_gain_needs_samples_on_slope():
    errors = np.array([-20e-12, 20e-12])
    with pytest.raises(MeasurementError):
        pump.detector_gain(errors, np.array([-0.4, 0.4]), linear=0.1)


def saturating(errors, early_limit, late_limit, slope=0.02e12):
    line = slope * errors
    return np.where(errors > 0, late_limit * np.tanh(line / late_limit),
                    early_limit * np.tanh(line / early_limit))


def test_linear_range_takes_the_smaller_side_either_way():
    errors = np.arange(-20, 20.5, 0.5) * 1e-12
    narrow_late = pump.linear_range(errors, saturating(errors, 0.4, 0.1), 0.02e12, 0.0)
    narrow_early = pump.linear_range(errors, saturating(errors, 0.1, 0.4), 0.02e12, 0.0)
    # tanh(x)/x falls to 0.9 at x = 0.56, so the side at 0.1 V ends near 2.8 ps
    assert narrow_late == pytest.approx(2.5e-12, abs=0.6e-12)
    assert narrow_early == pytest.approx(narrow_late, abs=1e-15)


def test_linear_range_of_a_straight_line_is_the_sweep():
    errors = np.linspace(-2e-12, 3e-12, 11)
    assert pump.linear_range(errors, 0.02e12 * errors, 0.02e12, 0.0) == pytest.approx(2e-12)


def test_linear_range_needs_both_sides():
    errors = np.linspace(0.5e-12, 3e-12, 6)
    with pytest.raises(MeasurementError):
        pump.linear_range(errors, 0.02e12 * errors, 0.02e12, 0.0)


def test_zero_error_wave_interpolates():
    waves = np.array([[0.0, -2.0], [0.0, 2.0], [0.0, 6.0]])
    errors = np.array([-1.0, 1.0, 3.0])
    assert pump.zero_error_wave(errors, waves, 0.0) == pytest.approx([0.0, 0.0])
    assert pump.zero_error_wave(errors[::-1], waves[::-1], 2.0) == pytest.approx([0.0, 4.0])
    with pytest.raises(MeasurementError):
        pump.zero_error_wave(errors, waves, 5.0)


# COMPARATOR

def strobe_and_cmp(decision_delay=150e-12, pattern=(1, 0, 1, 0)):
    t = np.arange(0.0, 17e-9, 1e-12)
    strobe = np.zeros_like(t)
    cmp = np.zeros_like(t)
    level = 0.0
    for k, bit in enumerate(pattern):
        start = 1e-9 + 4e-9 * k
        strobe[(t >= start) & (t < start + 1e-9)] = 0.7
        cmp[t >= start + decision_delay] = 0.7 * bit
    return t, strobe, cmp


def test_decisions_and_delay_known():
    t, strobe, cmp = strobe_and_cmp()
    rises = 1e-9 + 4e-9 * np.arange(4) - 1e-12
    assert list(pump.decisions(t, cmp, rises, 0.9e-9, 0.35)) == [1, 0, 1, 0]
    delays = pump.decision_delays(t, strobe, cmp, 0.35, least=4)
    assert delays == pytest.approx(np.full(4, 150e-12), abs=2e-12)


def test_decision_delay_tells_slow_from_fast():
    t, strobe, cmp = strobe_and_cmp(decision_delay=300e-12)
    assert pump.decision_delays(t, strobe, cmp, 0.35).max() == pytest.approx(300e-12, abs=2e-12)


def test_decision_delay_fails_without_a_decision():
    t, strobe, cmp = strobe_and_cmp(pattern=(0, 0, 0, 0))
    with pytest.raises(MeasurementError):
        pump.decision_delays(t, strobe, cmp, 0.35)


def test_offset_sigma_of_one_pair():
    sigma = pump.offset_sigma({"input": 1.0}, {"input": 64})
    assert sigma == pytest.approx(np.sqrt(2) * 25e-3 / 8, rel=1e-9)


def test_offset_sigma_adds_pairs_in_power():
    sigma = pump.offset_sigma({"input": 1.0, "latch": 0.5}, {"input": 16, "latch": 4})
    assert sigma == pytest.approx(np.sqrt(2 * (25e-3 / 4) ** 2 + 2 * (0.5 * 25e-3 / 2) ** 2))


def test_offset_sigma_names_must_agree():
    with pytest.raises(MeasurementError):
        pump.offset_sigma({"input": 1.0}, {"latch": 8})


def test_ktc_of_64_ff():
    assert pump.ktc(25.0, 64e-15) == pytest.approx(0.2536e-3, rel=1e-3)
    assert pump.ktc(25.0, 32e-15) == pytest.approx(0.2536e-3 * np.sqrt(2), rel=1e-3)
    with pytest.raises(MeasurementError):
        pump.ktc(25.0, 0.0)


# PUMP LINE AND CHORD RANGE

def test_area_line_known_slope_and_zero():
    errors = np.array([-1e-12, 1e-12, 3e-12])
    slope, zero = pump.area_line(errors, 20.0 * (errors - 0.5e-12))
    assert slope == pytest.approx(20.0, rel=1e-9)
    assert zero == pytest.approx(0.5e-12, abs=1e-18)


def test_area_line_swapped_sign_fails():
    errors = np.array([-1e-12, 1e-12])
    with pytest.raises(MeasurementError):
        pump.area_line(errors, -20.0 * errors)


def test_area_line_garbled_input_fails():
    with pytest.raises(MeasurementError):
        pump.area_line(np.array([-1e-12, 1e-12]), np.array([-2e-11, np.nan]))
    with pytest.raises(MeasurementError):
        pump.area_line(np.array([1e-12]), np.array([2e-11]))


def tanh_area(errors, zero, early, late, slope=25.0):
    """Pulse area of a pump that saturates at different offsets on each side of its zero."""
    offset = errors - zero
    limit = np.where(offset > 0, late, early)
    return slope * limit * np.tanh(offset / limit)


# tanh(u)/u falls to 0.9 at u = 0.5583
CHORD_U = 0.5583


def test_chord_range_takes_the_smaller_side_either_way():
    errors = np.arange(-20, 20.25, 0.25) * 1e-12 + 0.3e-12
    zero = 0.4e-12
    narrow_late = pump.chord_range(errors, tanh_area(errors, zero, 12e-12, 6e-12), 25.0, zero)
    narrow_early = pump.chord_range(errors, tanh_area(errors, zero, 6e-12, 12e-12), 25.0, zero)
    assert narrow_late == pytest.approx(CHORD_U * 6e-12, rel=0.02)
    assert narrow_early == pytest.approx(CHORD_U * 6e-12, rel=0.02)


def test_chord_range_tells_double_the_limit():
    errors = np.arange(-20, 20.25, 0.25) * 1e-12
    wide = pump.chord_range(errors, tanh_area(errors, 0.0, 12e-12, 12e-12), 25.0, 0.0)
    assert wide == pytest.approx(CHORD_U * 12e-12, rel=0.02)


def test_chord_range_counts_expansion():
    errors = np.arange(-10, 10.5, 0.5) * 1e-12
    offset = errors / 1e-12
    area = 25.0 * errors * (1 + 0.01 * offset ** 2)      # 10% above the line at 3.16 ps
    assert pump.chord_range(errors, area, 25.0, 0.0) == pytest.approx(3.16e-12, rel=0.03)


def test_chord_range_of_a_straight_line_is_the_sweep():
    errors = np.linspace(-2e-12, 3e-12, 11)
    assert pump.chord_range(errors, 25.0 * errors, 25.0, 0.0) == pytest.approx(2e-12)


def test_chord_range_needs_both_sides_and_clean_input():
    errors = np.linspace(0.5e-12, 3e-12, 6)
    with pytest.raises(MeasurementError):
        pump.chord_range(errors, 25.0 * errors, 25.0, 0.0)
    errors = np.linspace(-3e-12, 3e-12, 7)
    area = 25.0 * errors
    area[2] = np.nan
    with pytest.raises(MeasurementError):
        pump.chord_range(errors, area, 25.0, 0.0)
    with pytest.raises(MeasurementError):
        pump.chord_range(errors, 25.0 * errors, 0.0, 0.0)


# TRIM LAW

def test_trim_ratio_known_codes():
    assert pump.trim_ratio(8, 0.4, 2.4) == pytest.approx(1.0)
    assert pump.trim_ratio(15, 0.4, 2.4) == pytest.approx(2.4)
    assert pump.trim_ratio(0, 0.4, 2.4) == pytest.approx(0.4)
    assert pump.trim_ratio(7, 0.4, 2.4) == pytest.approx(0.96)
    assert pump.trim_ratio(11, 0.4, 2.4) == pytest.approx(1.6)


def test_trim_ratio_bows_through_code_11():
    # k = 3 at code 11: 1 + 1.4 * 3/7 + 0.3 = 1.9; k = 6 at code 14: 1 + 1.2 + 0.3 * 6/12
    assert pump.trim_ratio(11, 0.4, 2.4, 0.3) == pytest.approx(1.9)
    assert pump.trim_ratio(14, 0.4, 2.4, 0.3) == pytest.approx(2.35)
    assert pump.trim_ratio(3, 0.4, 2.4, 0.3) == pytest.approx(0.4 * 1.9)
    # the ends stay where they were measured
    assert pump.trim_ratio(8, 0.4, 2.4, 0.3) == pytest.approx(1.0)
    assert pump.trim_ratio(15, 0.4, 2.4, 0.3) == pytest.approx(2.4)
    with pytest.raises(MeasurementError):
        pump.trim_ratio(11, 0.4, 2.4, float("nan"))


def test_trim_bow_from_the_middle_code():
    # G at code 11 of 1.71 against 1 + 0.932 * 3/7 on the line, as at ss
    assert pump.trim_bow(1.71, 1.932) == pytest.approx(1.71 - 1 - 0.932 * 3 / 7)
    assert pump.trim_bow(1.71, 1.932) > 0
    assert pump.trim_bow(1.2, 1.932) < 0
    bow = pump.trim_bow(1.71, 1.932)
    assert pump.trim_ratio(11, 0.4, 1.932, bow) == pytest.approx(1.71)
    # code 13 (k = 5) gives its own bow, which meets the ratio there
    bow = pump.trim_bow(1.8, 1.932, code=13)
    assert pump.trim_ratio(13, 0.4, 1.932, bow) == pytest.approx(1.8)
    for ratio, high, code in ((1.7, 1.9, 8), (1.7, 1.9, 15), (1.7, 1.9, 3), (0.0, 1.9, 11),
                              (1.7, 1.0, 11), (float("nan"), 1.9, 11)):
        with pytest.raises(MeasurementError):
            pump.trim_bow(ratio, high, code=code)


def test_trim_ratio_rejects_bad_codes_and_ratios():
    for code in (-1, 16, 3.5, True, "8"):
        with pytest.raises(MeasurementError):
            pump.trim_ratio(code, 0.4, 2.4)
    for low, high in ((2.4, 0.4), (0.0, 2.4), (0.4, 1.0), (float("nan"), 2.4)):
        with pytest.raises(MeasurementError):
            pump.trim_ratio(8, low, high)


def test_trim_code_brings_gain_to_target_from_either_side():
    assert pump.trim_code(0.25, 0.25, 0.4, 2.4) == 8
    assert pump.trim_code(0.125, 0.25, 0.4, 2.4) == 13     # 2.0 times 0.125
    assert pump.trim_code(0.5, 0.25, 0.4, 2.4) == 1        # 0.48 times 0.5
    assert pump.trim_code(0.05, 0.25, 0.4, 2.4) == 15
    assert pump.trim_code(2.0, 0.25, 0.4, 2.4) == 0


def test_trim_code_follows_the_bow():
    # with the bow, code 11 gives 1.9 and code 12 gives 1.8 + 0.3 = 2.1: a gain of 0.13 needs
    # 1.92 times, nearest code 11; on the straight law (1.6 at 11, 2.0 at 13) code 13 is nearest
    assert pump.trim_code(0.13, 0.25, 0.4, 2.4, 0.3) == 11
    assert pump.trim_code(0.13, 0.25, 0.4, 2.4) == 13


def test_trim_code_needs_a_gain():
    with pytest.raises(MeasurementError):
        pump.trim_code(0.0, 0.25, 0.4, 2.4)


def test_chord_range_floor_passes_a_sample_next_to_the_zero():
    errors = np.array([-4, -2, -0.1, 2, 4]) * 1e-12
    area = 25.0 * errors
    area[2] += 25.0 * 0.02e-12            # 20% off the line, but only 0.02 ps of error
    assert pump.chord_range(errors, area, 25.0, 0.0) < 0.1e-12
    assert pump.chord_range(errors, area, 25.0, 0.0, floor=25.0 * 0.05e-12) == pytest.approx(4e-12)


# TRIM TABLE AND MISMATCH

PACKAGE = """
  localparam logic [15:0] TRIM16_RESET = 16'h3333;
  localparam logic [15:0] TRIM18_RESET = 16'h4444;
  localparam logic [15:0] TRIM20_RESET = 16'h5a55;
"""


def test_table_codes_known_and_every_group():
    assert pump.table_codes(PACKAGE) == {16: [3], 18: [4], 20: [5, 10]}


def test_table_codes_missing_or_garbled_fail():
    with pytest.raises(MeasurementError):
        pump.table_codes(PACKAGE.replace("TRIM18_RESET", "TRIM18_OLD"))
    with pytest.raises(MeasurementError):
        pump.table_codes(PACKAGE.replace("16'h4444", "16'h444"))
    with pytest.raises(MeasurementError):
        pump.table_codes(PACKAGE + PACKAGE)


def test_table_codes_of_the_logic():
    from pathlib import Path
    text = (Path(__file__).resolve().parent.parent / "rtl" / "pllctl_pkg.sv").read_text()
    codes = pump.table_codes(text)
    assert sorted(codes) == [16, 18, 20]
    assert all(0 <= code <= 15 for found in codes.values() for code in found)


def test_mismatch_is_fixed_by_seed_and_scales_with_fins():
    fins = {"Na": 1, "Nb": 100}
    assert pump.mismatch(fins, 7) == pump.mismatch(fins, 7)
    assert pump.mismatch(fins, 7) != pump.mismatch(fins, 8)
    draws = np.array([list(pump.mismatch(fins, seed).values()) for seed in range(2000)])
    assert np.std(draws[:, 0]) == pytest.approx(25e-3, rel=0.06)
    assert np.std(draws[:, 1]) == pytest.approx(2.5e-3, rel=0.06)


def test_mismatch_needs_fins():
    with pytest.raises(MeasurementError):
        pump.mismatch({}, 1)
    with pytest.raises(MeasurementError):
        pump.mismatch({"Na": 0}, 1)


def test_zero_of_known_line():
    x = np.linspace(-0.04, 0.04, 161)
    assert pump.zero_of(x, 2e-3 * (x - 3.1e-3)) == pytest.approx(3.1e-3, abs=1e-7)
    assert pump.zero_of(x, 4e-3 * (x + 5.0e-3)) == pytest.approx(-5.0e-3, abs=1e-7)


def test_zero_of_swapped_sign_or_no_crossing_fails():
    x = np.linspace(-0.04, 0.04, 161)
    with pytest.raises(MeasurementError):
        pump.zero_of(x, -2e-3 * x)
    with pytest.raises(MeasurementError):
        pump.zero_of(x, 2e-3 * (x + 0.05))
    with pytest.raises(MeasurementError):
        pump.zero_of(x[:2], x[:2])
    with pytest.raises(MeasurementError):
        pump.zero_of(x, np.where(x > 0.01, np.nan, x))


def test_zero_spread_known_answer():
    rng = np.random.default_rng(3)
    comparator = rng.normal(0.0, 5e-3, 200)
    own = rng.normal(0.0, 10e-3, 200)
    mean, sigma = pump.zero_spread(comparator + own + 2e-3, comparator, 25e-3 / 1e-12)
    assert mean == pytest.approx(np.mean(own + 2e-3) / 25e9)
    assert sigma == pytest.approx(np.std(own, ddof=1) / 25e9)


def test_zero_spread_takes_the_difference_not_the_sum():
    zeros = np.array([-4e-3, 1e-3, 6e-3, -2e-3])
    mean, sigma = pump.zero_spread(zeros, zeros, 25e9)
    assert mean == 0 and sigma == 0
    _, summed = pump.zero_spread(zeros, -zeros, 25e9)
    assert summed == pytest.approx(2 * np.std(zeros, ddof=1) / 25e9)


def test_zero_spread_bad_input_fails():
    zeros = np.array([-4e-3, 1e-3, 6e-3])
    with pytest.raises(MeasurementError):
        pump.zero_spread(zeros, zeros, -25e9)
    with pytest.raises(MeasurementError):
        pump.zero_spread(zeros, zeros[:2], 25e9)
    with pytest.raises(MeasurementError):
        pump.zero_spread(zeros[:2], zeros[:2], 25e9)
    with pytest.raises(MeasurementError):
        pump.zero_spread(np.array([np.nan, 1e-3, 2e-3]), zeros, 25e9)


# COMPARATOR BISECTION RETRY

def _failing_offset(failures, message, calls):
    from howl.spice import SimulationError

    def offset(corner, netlist_text, common, device, name, shifts=None, folder=None):
        calls.append(common)
        if len(calls) <= failures:
            raise SimulationError(name + ": " + message)
        return 1.5e-3
    return offset


def test_comparator_zero_reruns_once_higher(monkeypatch):
    from benches import pump as bench
    calls = []
    monkeypatch.setattr(bench, "comparator_offset", _failing_offset(
        1, "Error: The operating point could not be simulated successfully.", calls))
    assert bench.comparator_zero(None, "", 0.3, None, "offset") == 1.5e-3
    assert calls == [0.3, pytest.approx(0.3005)]


def test_comparator_zero_first_try_stands(monkeypatch):
    from benches import pump as bench
    calls = []
    monkeypatch.setattr(bench, "comparator_offset", _failing_offset(0, "", calls))
    assert bench.comparator_zero(None, "", 0.3, None, "offset") == 1.5e-3
    assert calls == [0.3]


def test_comparator_zero_stops_on_a_second_failure(monkeypatch):
    from benches import pump as bench
    from howl.spice import SimulationError
    calls = []
    monkeypatch.setattr(bench, "comparator_offset", _failing_offset(
        2, "Error: The operating point could not be simulated successfully.", calls))
    with pytest.raises(SimulationError):
        bench.comparator_zero(None, "", 0.3, None, "offset")
    assert len(calls) == 2


def test_comparator_zero_passes_other_failures_on(monkeypatch):
    from benches import pump as bench
    from howl.spice import SimulationError
    calls = []
    monkeypatch.setattr(bench, "comparator_offset", _failing_offset(
        1, "offset outside the bisection span", calls))
    with pytest.raises(SimulationError):
        bench.comparator_zero(None, "", 0.3, None, "offset")
    assert calls == [0.3]
