import numpy as np
import pytest

from howl import measure
from howl.measure import MeasurementError


def square(frequency, duty, stop, delay=0.0, step=1e-13, edge=5e-12, high=0.7):
    """Trapezoidal clock with linear edges of the given 0-100% time."""
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * frequency) % 1.0
    period = 1.0 / frequency
    rise = edge / period
    high_time = duty
    v = np.where(phase < rise, phase / rise,
                 np.where(phase < high_time, 1.0,
                          np.where(phase < high_time + rise,
                                   1.0 - (phase - high_time) / rise, 0.0)))
    return t, high * v


# FREQUENCY

def test_frequency_of_known_clock():
    t, v = square(5e9, 0.5, 3e-9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(5e9, rel=1e-4)


def test_frequency_tells_half_from_whole():
    t, v = square(2.5e9, 0.5, 3e-9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(2.5e9, rel=1e-4)


def test_frequency_needs_enough_edges():
    t, v = square(5e9, 0.5, 0.5e-9)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, 0.35, least=3)


# DUTY

def test_duty_of_known_clock():
    t, v = square(5e9, 0.4, 3e-9)
    assert measure.duty(t, v, 0.35) == pytest.approx(40.0, abs=0.05)


def test_duty_of_inverted_clock_is_complement():
    t, v = square(5e9, 0.4, 3e-9)
    assert measure.duty(t, 0.7 - v, 0.35) == pytest.approx(60.0, abs=0.05)


def test_duty_refuses_truncated_waveform():
    t, v = square(5e9, 0.5, 3e-9)
    keep = t < 0.45e-9
    with pytest.raises(MeasurementError):
        measure.duty(t[keep], v[keep], 0.35)


# EDGES AND OFFSETS

def test_crossings_tell_rise_from_fall():
    t, v = square(1e9, 0.5, 2.5e-9, edge=10e-12)
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    assert rises[0] == pytest.approx(5e-12, abs=1e-13)
    assert falls[0] == pytest.approx(0.5e-9 + 5e-12, abs=1e-13)


def test_crossings_refuse_unknown_edge():
    t, v = square(1e9, 0.5, 2e-9)
    with pytest.raises(MeasurementError):
        measure.crossings(t, v, 0.35, "both")


def test_offsets_keep_sign_of_late_and_early_edges():
    edges = np.array([1.0e-9, 2.0e-9, 3.0e-9]) + 7e-12
    late = measure.offsets([1e-9, 2e-9], edges, 1e-9)
    assert late == pytest.approx([7e-12, 7e-12], abs=1e-15)
    early = measure.offsets([1e-9, 2e-9], edges - 14e-12, 1e-9)
    assert early == pytest.approx([-7e-12, -7e-12], abs=1e-15)


def test_offsets_refuse_instant_outside_edges():
    with pytest.raises(MeasurementError):
        measure.offsets([10e-9], [1e-9, 2e-9], 1e-9)


# DETECTOR ZERO

def test_detector_zero_found_from_slope():
    offset = np.array([-20e-12, -3e-12, -1e-12, 1e-12, 3e-12, 20e-12]) + 2e-12
    held = np.clip(-30e9 * (offset - 2e-12), -0.3, 0.3)
    assert measure.detector_zero(offset, held, 0.25) == pytest.approx(2e-12, abs=1e-15)


def test_detector_zero_refuses_swapped_taps():
    offset = np.array([-3e-12, -1e-12, 1e-12, 3e-12])
    held = 30e9 * offset
    with pytest.raises(MeasurementError):
        measure.detector_zero(offset, held, 0.25)


def test_detector_zero_refuses_saturated_samples():
    offset = np.array([-30e-12, 30e-12])
    held = np.array([0.3, -0.3])
    with pytest.raises(MeasurementError):
        measure.detector_zero(offset, held, 0.25)


@pytest.mark.parametrize("offset, held", [
    ([-30e-12, 1e-12, 30e-12], [0.3, -0.03, -0.3]),          # one sample on the slope
    ([-30e-12, 1e-12, 1e-12, 30e-12], [0.3, -0.03, -0.02, -0.3]),   # two on one offset
])
def test_detector_zero_refuses_fewer_than_two_offsets_on_the_slope(offset, held):
    with pytest.raises(MeasurementError):
        measure.detector_zero(np.array(offset), np.array(held), 0.25)


def test_phase_errors_worst_in_either_order():
    offset = np.array([12e-12, 1e-12, 0.0, -1e-12, -4e-12])
    held = -30e9 * offset
    errors = measure.phase_errors(offset, held, 0.25)
    assert np.max(np.abs(errors)) == pytest.approx(12e-12, abs=1e-15)
    errors = measure.phase_errors(offset[::-1], held[::-1], 0.25)
    assert np.max(np.abs(errors)) == pytest.approx(12e-12, abs=1e-15)


def test_phase_errors_keep_an_unsettled_first_sample_out_of_the_zero():
    offset = np.array([8e-12, 5e-12, 6e-12, 7e-12, 9e-12])
    held = -30e9 * (offset - 1.5e-12)
    held[0] = -0.128   # swing not yet settled: 80 mV short of the line
    errors = measure.phase_errors(offset, held, 0.3, skip=1)
    assert errors == pytest.approx(offset - 1.5e-12, abs=1e-15)
    # with the first sample in the fit the zero moves by more than a picosecond
    spoiled = measure.phase_errors(offset, held, 0.3)
    assert abs(spoiled[1] - errors[1]) > 1e-12


# RIPPLE, COUNT AND SAMPLE

def test_ripple_of_known_sine():
    t = np.linspace(0, 1e-6, 10001)
    v = 0.35 + 0.002 * np.sin(2 * np.pi * 250e6 * t)
    assert measure.ripple(t, v, 0.5e-6, 1e-6) == pytest.approx(0.004, rel=1e-3)


def test_ripple_refuses_empty_window():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        measure.ripple(t, t, 2e-6, 3e-6)


def test_count_edges_of_known_clock():
    t, v = square(2.5e9, 0.5, 10.2e-9)
    assert measure.count_edges(t, v, 0.35, 0.0, 10e-9) == 25


def test_count_edges_refuses_short_waveform():
    t, v = square(2.5e9, 0.5, 4e-9)
    with pytest.raises(MeasurementError):
        measure.count_edges(t, v, 0.35, 0.0, 10e-9)


def test_trace_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        measure.frequency([0, 1e-9, 2e-9], [0, float("nan"), 0.7], 0.35)
    with pytest.raises(MeasurementError):
        measure.frequency([0, 2e-9, 1e-9, 3e-9], [0, 0.7, 0, 0.7], 0.35)


def test_sample_refuses_instant_outside():
    with pytest.raises(MeasurementError):
        measure.sample([0, 1, 2], [0, 1, 2], [3])


# START AND CORRECTION OF THE TEN-CYCLE RUN

def test_correction_against_a_late_ring_is_right():
    assert measure.correction_sign(3e-12, 0.02, 1e-12) == 1
    assert measure.correction_sign(-3e-12, -0.02, -1e-12) == 1


def test_correction_with_the_wrong_sign_is_caught():
    assert measure.correction_sign(3e-12, -0.02, 1e-12) == 0
    assert measure.correction_sign(-3e-12, 0.02, -1e-12) == 0


def test_correction_that_leaves_a_larger_error_is_caught():
    assert measure.correction_sign(3e-12, 0.02, 4e-12) == 0
    assert measure.correction_sign(3e-12, 0.02, -4e-12) == 0


def test_correction_needs_a_start_error_and_a_kick():
    for case in ((0.0, 0.02, 1e-12), (3e-12, 0.0, 1e-12), (3e-12, float("nan"), 1e-12)):
        with pytest.raises(MeasurementError):
            measure.correction_sign(*case)


RISING = 1e-9 + 4e-9 * np.arange(5)
FALLING = RISING + 2e-9


def test_reset_counts_edges_before_a_clean_release():
    assert measure.reset_edges(RISING, FALLING, 6e-9, 4e-9) == 2
    assert measure.reset_edges(RISING, FALLING, 10e-9, 4e-9) == 3


def test_reset_with_one_edge_fails():
    with pytest.raises(MeasurementError):
        measure.reset_edges(RISING, FALLING, 2e-9, 4e-9)


def test_release_in_the_low_half_or_beside_a_clock_edge_fails():
    for release in (8e-9, 3e-9 + 4e-9, 5.2e-9, 6.8e-9, 7.0e-9):
        with pytest.raises(MeasurementError):
            measure.reset_edges(RISING, FALLING, release, 4e-9)
    with pytest.raises(MeasurementError):
        measure.reset_edges(np.array([]), FALLING, 6e-9, 4e-9)


def test_hold_falls_on_the_falling_edge_after_the_release():
    assert measure.hold_release(FALLING, np.array([7.07e-9]), 6e-9, 0.2e-9) == pytest.approx(70e-12)
    # a fall of hold on the next falling edge is a cycle late
    with pytest.raises(MeasurementError):
        measure.hold_release(FALLING, np.array([11.07e-9]), 6e-9, 0.2e-9)
    # a fall before the falling edge is not released by it
    with pytest.raises(MeasurementError):
        measure.hold_release(FALLING, np.array([6.5e-9, 7.07e-9]), 6e-9, 0.2e-9)
    with pytest.raises(MeasurementError):
        measure.hold_release(FALLING, np.array([]), 6e-9, 0.2e-9)


def clock_wave(t, first, period, vdd, high=0.5):
    """A square wave of vdd with 1 ps edges, rising at first and then every period."""
    phase = np.mod(t - first, period)
    wave = np.where((t >= first) & (phase < high * period), vdd, 0.0)
    return wave


def test_reset_release_of_a_run():
    vdd, period = 0.7, 4e-9
    t = np.arange(0, 16e-9, 1e-12)
    refclk = clock_wave(t, 1e-9, period, vdd)          # rising at 1, 5, 9 ns; falling at 3, 7, 11 ns
    rst_n = np.where(t >= 6e-9, vdd, 0.0)          # between the rise at 5 ns and the fall at 7 ns
    hold = np.where(t >= 7.06e-9, 0.0, vdd)        # falls 60 ps after the falling edge
    rising, falling, delay = measure.reset_release(t, refclk, rst_n, hold, vdd, period, 2, 0.2e-9)
    assert rising[:3] == pytest.approx([1e-9, 5e-9, 9e-9], abs=1e-12)
    assert falling[:3] == pytest.approx([3e-9, 7e-9, 11e-9], abs=1e-12)
    assert delay == pytest.approx(60e-12, abs=2e-12)    # 1 ps samples, half a sample each edge
    # hold that falls on the rising edge after the release is not released by the falling edge
    with pytest.raises(MeasurementError):
        measure.reset_release(t, refclk, rst_n, np.where(t >= 9.06e-9, 0.0, vdd), vdd, period, 2,
                              0.2e-9)
    # rst_n that rises twice, or never
    twice = np.where((t >= 2e-9) & (t < 2.5e-9) | (t >= 6e-9), vdd, 0.0)
    for wrong in (twice, np.zeros_like(t)):
        with pytest.raises(MeasurementError):
            measure.reset_release(t, refclk, wrong, hold, vdd, period, 2, 0.2e-9)
    # a release in the low half of the cycle
    with pytest.raises(MeasurementError):
        measure.reset_release(t, refclk, np.where(t >= 8e-9, vdd, 0.0), hold, vdd, period, 2, 0.2e-9)


def test_settling_cycles_counts_to_the_last_excursion():
    errors = np.array([22, 15, 8, 4, -6, 3, 2, -1, 1]) * 1e-12
    assert measure.settling_cycles(errors, 5e-12) == 5
    assert measure.settling_cycles(-errors, 5e-12) == 5
    assert measure.settling_cycles(errors, 10e-12) == 2
    assert measure.settling_cycles(np.append(errors, 7e-12), 5e-12) == errors.size + 1
    assert measure.settling_cycles(errors[-3:], 5e-12) == 0


def test_settling_cycles_refuses_garbled_input():
    for errors, bound in (([], 5e-12), ([1e-12, float("nan")], 5e-12), ([1e-12], 0.0)):
        with pytest.raises(MeasurementError):
            measure.settling_cycles(errors, bound)


def test_reference_lead_keeps_its_sign():
    reference = np.array([1e-9, 5e-9])
    assert measure.reference_lead(reference, np.array([1.06e-9, 5.06e-9]), 0.1e-9) == pytest.approx(60e-12)
    assert measure.reference_lead(reference, np.array([0.95e-9, 4.95e-9]), 0.1e-9) == pytest.approx(-50e-12)


def test_divided_edge_a_cycle_ahead_fails():
    reference = np.array([5e-9, 9e-9])
    with pytest.raises(MeasurementError):
        measure.reference_lead(reference, np.array([1.06e-9, 5.06e-9]), 0.1e-9)
    with pytest.raises(MeasurementError):
        measure.reference_lead(reference, np.array([]), 0.1e-9)
