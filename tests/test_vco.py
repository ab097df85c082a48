import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from howl.measure import MeasurementError
from howl import vco
from benches import vco as vco_bench


def ring_wave(frequency, stop, step=1e-12, chirp=0.0):
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * (t + chirp * t ** 2)
    return t, 0.2 * np.sin(phase)


# SETTLED FREQUENCY
def test_frequency_of_a_known_sine():
    t, v = ring_wave(4.5e9, 2e-9)
    assert vco.settled_frequency(t, v, 0.5e-9) == pytest.approx(4.5e9, rel=1e-4)


def test_frequency_that_still_moves_is_refused():
    t, v = ring_wave(4.5e9, 2e-9, chirp=1e8)
    with pytest.raises(MeasurementError):
        vco.settled_frequency(t, v, 0.2e-9)


def test_too_few_periods_fail():
    t, v = ring_wave(4.5e9, 0.6e-9)
    with pytest.raises(MeasurementError):
        vco.settled_frequency(t, v, 0.2e-9, least=4)


def test_stopped_oscillation_fails():
    t, v = ring_wave(4.5e9, 2e-9)
    v[t > 1.2e-9] = 0.1
    with pytest.raises(MeasurementError):
        vco.settled_frequency(t, v, 0.2e-9)


# SETTLED DUTY
def clock(duty_at, stop=8e-9, period=200e-12, edge=10e-12, step=0.5e-12, vdd=0.7):
    """Clock with linear edges whose high share in each period follows duty_at(t), in percent."""
    t = np.arange(0, stop, step)
    start = np.floor(t / period) * period
    phase = t - start
    high = duty_at(start) / 100 * period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip(1 - (phase - high) / edge, 0, 1)
    return t, vdd * np.minimum(rise, fall)


def test_duty_of_a_known_clock():
    t, v = clock(lambda start: np.full_like(start, 40.0))
    assert vco.settled_duty(t, v, 0.35, 2e-9) == pytest.approx(40.0, abs=0.2)


def test_duty_tells_high_from_low():
    t, v = clock(lambda start: np.full_like(start, 40.0))
    assert vco.settled_duty(t, 0.7 - v, 0.35, 2e-9) == pytest.approx(60.0, abs=0.2)


def test_duty_still_moving_fails_either_way():
    for slope in (1e8, -1e8):
        t, v = clock(lambda start: 50.0 + slope * (start - 4e-9))
        with pytest.raises(MeasurementError):
            vco.settled_duty(t, v, 0.35, 2e-9)


def test_duty_of_a_stopped_clock_fails():
    t, v = clock(lambda start: np.full_like(start, 50.0))
    v[t > 6.5e-9] = 0.0
    with pytest.raises(MeasurementError):
        vco.settled_duty(t, v, 0.35, 2e-9)


def test_duty_of_a_short_or_garbled_run_fails():
    t, v = clock(lambda start: np.full_like(start, 50.0), stop=3e-9)
    with pytest.raises(MeasurementError):
        vco.settled_duty(t, v, 0.35, 2e-9)
    t, v = clock(lambda start: np.full_like(start, 50.0))
    v[-100] = np.nan
    with pytest.raises(MeasurementError):
        vco.settled_duty(t, v, 0.35, 2e-9)


# BANDS
LOW = np.array([4.00, 4.08, 4.16, 4.24]) * 1e9
HIGH = np.array([4.20, 4.29, 4.36, 4.45]) * 1e9


def test_steps_take_the_larger_code():
    steps = vco.band_steps(LOW, HIGH)
    assert steps[0] == pytest.approx(max(0.08 / 4.00, 0.09 / 4.20))
    assert steps.size == 3


def test_overlap_known_answer():
    # worst pair is the first: overlap 0.12 against spans 0.20 and 0.21
    assert vco.band_overlap(LOW, HIGH) == pytest.approx(0.12 / 0.20)


def test_overlap_picks_the_worst_pair_in_either_order():
    low = np.array([4.00, 4.08, 4.20]) * 1e9
    high = np.array([4.20, 4.30, 4.40]) * 1e9
    first = vco.band_overlap(low, high)
    low2 = np.array([4.00, 4.12, 4.20]) * 1e9
    high2 = np.array([4.20, 4.32, 4.40]) * 1e9
    second = vco.band_overlap(low2, high2)
    assert first == pytest.approx(0.10 / 0.20)
    assert second == pytest.approx(0.08 / 0.20)


def test_span_in_steps_known_answer():
    # span 0.20 GHz against a step of 0.09 GHz
    assert vco.span_in_steps(LOW, HIGH) == pytest.approx(0.20 / 0.09)


def test_bands_out_of_order_fail():
    with pytest.raises(MeasurementError):
        vco.band_overlap(LOW[::-1], HIGH[::-1])


def test_swapped_clamp_codes_fail():
    with pytest.raises(MeasurementError):
        vco.band_steps(HIGH, LOW)


def test_missing_band_fails():
    with pytest.raises(MeasurementError):
        vco.band_overlap(LOW[:3], HIGH)


def test_garbled_band_fails():
    low = LOW.copy()
    low[2] = np.nan
    with pytest.raises(MeasurementError):
        vco.band_overlap(low, HIGH)


# GAINS AND CODES
def test_gain_sign_and_size():
    assert vco.gain(0.30, 4.9e9, 0.35, 5.0e9) == pytest.approx(2e9)
    assert vco.gain(0.35, 5.0e9, 0.30, 4.9e9) == pytest.approx(2e9)
    assert vco.gain(0.30, 5.0e9, 0.35, 4.9e9) < 0


def test_gain_from_one_voltage_fails():
    with pytest.raises(MeasurementError):
        vco.gain(0.3, 4.9e9, 0.3, 5.0e9)


def test_nearest_band():
    assert vco.nearest([4.1e9, 4.6e9, 5.1e9], 5.0e9) == 2
    assert vco.nearest([5.1e9, 4.6e9, 4.1e9], 5.0e9) == 0


def test_code_for_known_answer():
    assert vco.code_for([32, 479], [4.9e9, 5.2e9], 5.0e9) == round(32 + 447 / 3)


def test_code_for_uses_the_middle_code():
    # a bend at mid code: the upper half is twice as steep as the lower
    codes, freqs = [32, 256, 479], [4.8e9, 5.0e9, 5.4e9]
    assert vco.code_for(codes, freqs, 4.9e9) == 144
    assert vco.code_for(codes, freqs, 5.1e9) == 312
    assert vco.code_for(codes[::-1], freqs[::-1], 5.1e9) == 312


def test_code_outside_the_band_fails():
    with pytest.raises(MeasurementError):
        vco.code_for([32, 479], [4.9e9, 5.2e9], 5.3e9)


def test_code_falling_frequency_fails():
    with pytest.raises(MeasurementError):
        vco.code_for([32, 479], [5.2e9, 4.9e9], 5.0e9)


# TAP EDGES
def ramp_wave(rise, fall, period=200e-12, cycles=6, step=0.2e-12):
    t = np.arange(0, cycles * period, step)
    phase = t % period
    high = period / 2
    v = np.where(phase < rise, phase / rise,
                 np.where(phase < high, 1.0,
                          np.where(phase < high + fall, 1 - (phase - high) / fall, 0.0)))
    return t, 0.7 * v


def test_tap_edges_known_ramp():
    swing, rise, slope = vco.tap_edges(*ramp_wave(40e-12, 20e-12), 0.0)
    assert swing == pytest.approx(0.7, rel=1e-3)
    assert rise == pytest.approx(0.6 * 40e-12, rel=1e-2)
    assert slope == pytest.approx(0.7 / 40e-12, rel=1e-2)


def test_tap_edges_uses_the_rising_edge():
    _, slow_rise, _ = vco.tap_edges(*ramp_wave(40e-12, 20e-12), 0.0)
    _, fast_rise, _ = vco.tap_edges(*ramp_wave(20e-12, 40e-12), 0.0)
    assert slow_rise == pytest.approx(2 * fast_rise, rel=2e-2)


def test_flat_tap_fails():
    t = np.linspace(0, 1e-9, 500)
    with pytest.raises(MeasurementError):
        vco.tap_edges(t, np.full_like(t, 0.3), 0.0)


# DRIFT OVER TEMPERATURE AND SUPPLY
def drift_points(cold_low, cold_high, hot_low, hot_high):
    return {vco.COLD_LOW: cold_low, vco.COLD_HIGH: cold_high,
            vco.HOT_LOW: hot_low, vco.HOT_HIGH: hot_high}


def test_drift_known_answer():
    points = drift_points(4.90e9, 5.10e9, 4.80e9, 5.05e9)
    largest, first, second = vco.drift(points, 5.0e9)
    assert largest == pytest.approx(0.06)
    assert first == pytest.approx(-0.06)
    assert second == pytest.approx(0.03)


def test_drift_diagonals_keep_their_order():
    _, first, second = vco.drift(drift_points(5.05e9, 4.80e9, 5.10e9, 4.90e9), 5.0e9)
    assert first == pytest.approx(0.06)
    assert second == pytest.approx(-0.03)


def test_drift_largest_excursion_off_the_diagonals():
    largest, first, second = vco.drift(drift_points(5.0e9, 5.2e9, 5.1e9, 5.1e9), 5.0e9)
    assert largest == pytest.approx(0.04)
    assert abs(first) < largest and abs(second) < largest
    largest_swapped, _, _ = vco.drift(drift_points(5.2e9, 5.0e9, 5.1e9, 5.1e9), 5.0e9)
    assert largest_swapped == pytest.approx(0.04)


def test_drift_missing_point_fails():
    points = drift_points(4.9e9, 5.1e9, 4.8e9, 5.05e9)
    del points[vco.HOT_HIGH]
    with pytest.raises(MeasurementError):
        vco.drift(points, 5.0e9)


def test_drift_garbled_point_fails():
    with pytest.raises(MeasurementError):
        vco.drift(drift_points(4.9e9, float("nan"), 4.8e9, 5.05e9), 5.0e9)
    with pytest.raises(MeasurementError):
        vco.drift(drift_points(4.9e9, 5.1e9, 4.8e9, 5.05e9), 0.0)


def test_drift_margin_known_answer():
    # 10% of span over 447 counts, 3% of drift and 2% of band step: 10 - 6 - 2 - 2 * 10 / 447
    assert vco.drift_margin(0.10, 0.03, 0.02, 447) == pytest.approx(0.02 - 0.2 / 447)
    assert vco.drift_margin(0.10, 0.02, 0.03, 447) == pytest.approx(0.03 - 0.2 / 447)


def test_drift_margin_refuses_a_bad_input():
    with pytest.raises(MeasurementError):
        vco.drift_margin(0.10, -0.01, 0.02, 447)
    with pytest.raises(MeasurementError):
        vco.drift_margin(float("nan"), 0.01, 0.02, 447)
    with pytest.raises(MeasurementError):
        vco.drift_margin(0.10, 0.01, 0.02, 0)




# TIME STEP OF THE BENCH'S DECKS

def first_deck(monkeypatch, tmp_path, **options):
    from howl import pllbench
    decks = []
    monkeypatch.setattr(pllbench, "run_started",
                        lambda corner, folder, name, body, **kw: decks.append(body) or "")
    vco_bench.Runner(None, tmp_path).point("p", 20, 256, 0.35, **options)
    return decks[0].splitlines()


def test_decks_keep_2_ps_unless_told(monkeypatch, tmp_path):
    assert "tran 1p 1.82e-09 0 2e-12" in first_deck(monkeypatch, tmp_path)


def test_range_decks_take_2_5_ps(monkeypatch, tmp_path):
    lines = first_deck(monkeypatch, tmp_path, step=vco_bench.RANGE_STEP)
    assert "tran 1p 1.82e-09 0 2.5e-12" in lines
