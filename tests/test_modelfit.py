import numpy as np
import pytest

from howl import modelfit
from howl.measure import MeasurementError


def test_band_table_reproduces_a_known_law():
    bands = np.array([0, 8, 16, 24, 31])
    law = lambda b: 3.6e9 + 70e6 * b + 0.2e6 * b ** 2
    table, residual = modelfit.band_table(bands, law(bands))
    assert table[20] == pytest.approx(law(20), rel=1e-9)
    assert residual < 1e-9
    # a bent point shows in the residual
    bent = law(bands) * np.array([1, 1, 1.01, 1, 1])
    _, residual = modelfit.band_table(bands, bent)
    assert 0.001 < residual < 0.01


def test_band_table_order_does_not_matter():
    bands = np.array([31, 0, 16, 8, 24])
    table, _ = modelfit.band_table(bands, 3.6e9 + 70e6 * bands)
    assert table[0] == pytest.approx(3.6e9)
    assert table[31] == pytest.approx(3.6e9 + 31 * 70e6)


@pytest.mark.parametrize("bands, frequencies", [
    ([0, 8, 16], [3.6e9, 4.0e9, 4.4e9]),
    ([0, 8, 16, 24, 31], [3.6e9, 4.0e9, 3.9e9, 4.8e9, 5.2e9]),
    ([0, 8, 8, 24, 31], [3.6e9, 4.0e9, 4.1e9, 4.8e9, 5.2e9]),
    ([0, 8, 16, 24, 40], [3.6e9, 4.0e9, 4.4e9, 4.8e9, 5.2e9]),
    ([0, 8, 16, 24, 31], [3.6e9, 4.0e9, np.nan, 4.8e9, 5.2e9]),
])
def test_band_table_refuses_bad_points(bands, frequencies):
    with pytest.raises(MeasurementError):
        modelfit.band_table(bands, frequencies)


@pytest.mark.parametrize("tau", [15e-9, 30e-9])
@pytest.mark.parametrize("direction", [1, -1])
def test_time_constant(tau, direction):
    t = np.linspace(0, 200e-9, 801)
    start = 20e-9
    y = 1e-3 + direction * 2e-4 * (1 - np.exp(-(t - start) / tau)) * (t >= start)
    assert modelfit.time_constant(t, y, start) == pytest.approx(tau, rel=0.01)


def test_time_constant_needs_the_final_value():
    t = np.linspace(0, 10e-9, 101)
    y = 1 - np.exp(-t / 100e-9)
    with pytest.raises(MeasurementError):
        modelfit.time_constant(t, y, 0.0)


def test_time_constant_refuses_a_flat_or_broken_record():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        modelfit.time_constant(t, np.ones_like(t), 0.0)
    with pytest.raises(MeasurementError):
        modelfit.time_constant(t, np.sin(2 * np.pi * t / 10e-9), 0.0)
    with pytest.raises(MeasurementError):
        modelfit.time_constant(t[:-1], np.ones(100), 0.0)


@pytest.mark.parametrize("scale", [3e-12, 6e-12])
def test_tanh_scale(scale):
    slope = 5e-3
    errors = np.array([-8, -5, -2, -0.5, 0.5, 2, 5, 8]) * 1e-12
    zero = 0.4e-12
    areas = slope * scale * np.tanh((errors - zero) / scale)
    found, found_zero = modelfit.tanh_scale(errors, areas, slope)
    assert found == pytest.approx(scale, rel=1e-3)
    assert found_zero == pytest.approx(zero, abs=1e-15)
    # the same points in the opposite order
    found, _ = modelfit.tanh_scale(errors[::-1], areas[::-1], slope)
    assert found == pytest.approx(scale, rel=1e-3)


def test_tanh_scale_refuses_a_line_and_a_bad_slope():
    errors = np.array([-8, -5, -2, 2, 5, 8]) * 1e-12
    with pytest.raises(MeasurementError):
        modelfit.tanh_scale(errors, 5e-3 * errors, 5e-3)
    with pytest.raises(MeasurementError):
        modelfit.tanh_scale(errors, 5e-3 * errors, -5e-3)
    with pytest.raises(MeasurementError):
        modelfit.tanh_scale(errors[:3], errors[:3], 5e-3)


def test_write_parameters(tmp_path):
    path = tmp_path / "params.args"
    lines = modelfit.write_parameters(path, {"vref": 0.35, "dac_tau": 5.3e-9},
                                      controls=[("ratio", 20)])
    assert path.read_text().splitlines() == ["+vref=0.35", "+dac_tau=5.3e-09", "+ratio=20"]
    assert lines[0] == "+vref=0.35"
    with pytest.raises(MeasurementError):
        modelfit.write_parameters(path, {"vref": float("nan")})


def test_share_ratio():
    shared = np.array([-4.0, -1.5, 1.0, 3.5]) * 1e-3
    low = modelfit.share_ratio(15.0 * shared + 2e-3, shared, 4.6 * shared[::-1], shared[::-1])
    assert low == pytest.approx(15.0 / 4.6, rel=1e-9)
    # swapped sides give the inverse
    high = modelfit.share_ratio(4.6 * shared, shared, 15.0 * shared, shared)
    assert high == pytest.approx(4.6 / 15.0, rel=1e-9)


def test_share_ratio_refuses_bad_inputs():
    shared = np.array([-2.0, 0.0, 2.0]) * 1e-3
    with pytest.raises(MeasurementError):
        modelfit.share_ratio(15.0 * shared, shared, 4.6 * shared[:2], shared)
    with pytest.raises(MeasurementError):
        modelfit.share_ratio(15.0 * shared, np.zeros(3), 4.6 * shared, shared)
    with pytest.raises(MeasurementError):
        modelfit.share_ratio(np.array([1e-3, np.nan, 3e-3]), shared, 4.6 * shared, shared)
    with pytest.raises(MeasurementError):
        modelfit.share_ratio(0.5 * shared, shared, 4.6 * shared, shared)


# RING ABOUT ANOTHER VI

def test_ring_about_keeps_the_parabola():
    law = lambda v: 5.0e9 + 1.5e9 * (v - 0.325) + 3.3e9 * (v - 0.325) ** 2
    frequency, kvi_rel, kvi2_rel = modelfit.ring_about(5.0e9, 0.325, 1.5e9, 3.3e9, 0.3245)
    assert frequency == pytest.approx(law(0.3245), rel=1e-12)
    for v in (0.18, 0.3245, 0.47):
        moved = frequency * (1 + kvi_rel * (v - 0.3245) + kvi2_rel * (v - 0.3245) ** 2)
        assert moved == pytest.approx(law(v), rel=1e-12)
    # a move down lowers the slope, a move up raises it
    assert modelfit.ring_about(5.0e9, 0.325, 1.5e9, 3.3e9, 0.30)[1] * 5.0e9 < 1.5e9
    assert modelfit.ring_about(5.0e9, 0.325, 1.5e9, 3.3e9, 0.35)[1] * 5.0e9 > 1.5e9


def test_ring_about_refuses_a_broken_fit():
    with pytest.raises(MeasurementError):
        modelfit.ring_about(5.0e9, 0.325, np.nan, 3.3e9, 0.3)
    with pytest.raises(MeasurementError):
        modelfit.ring_about(5.0e9, 0.325, 1e12, 0.0, 0.3)


# VREF RECOVERY

def reference_train(pulses=8, amplitude=80e-6, stop=200e-9):
    t = np.arange(0, stop, 40e-12)
    current = np.zeros_like(t)
    for pulse in range(pulses):
        start = 5e-9 + 4e-9 * pulse + 0.13e-9
        current[(t >= start) & (t < start + 1e-9)] = amplitude
    return t, current


def test_reference_response_known_answer():
    # 10 pF, 1 mS and 1.6e4 S/s put the poles at -2e7 and -8e7 /s, so 10 uA from t = 0 gives
    # vref = 10 uA / (10 pF * 6e7 /s) * (exp(-2e7 t) - exp(-8e7 t))
    t = np.linspace(0, 200e-9, 20001)
    level = modelfit.reference_response(t, np.full_like(t, 10e-6), 10e-12, 1e-3, 1.6e4)
    want = 10e-6 / 6e-4 * (np.exp(-2e7 * t) - np.exp(-8e7 * t))
    assert np.max(np.abs(level - want)) < 1e-3 * np.max(want)
    assert np.max(level) == pytest.approx(np.max(want), rel=1e-3)


@pytest.mark.parametrize("capacitance, conductance, integral", [
    (10e-12, 0.74e-3, 1.54e4), (12e-12, 0.59e-3, 7.7e3), (8e-12, 0.82e-3, 2.5e4)])
def test_reference_fit_recovers_its_parameters(capacitance, conductance, integral):
    t, current = reference_train()
    level = modelfit.reference_response(t, current, capacitance, conductance, integral)
    found = modelfit.reference_fit(t, current, level, 0.5 * capacitance)
    assert found == pytest.approx((capacitance, conductance, integral), rel=1e-3)


def test_reference_fit_tells_the_capacitance_from_the_conductance():
    # twice the capacitance, or twice the conductance, must show in its own parameter
    t, current = reference_train()
    for double in (0, 1):
        values = [10e-12, 0.74e-3, 1.54e4]
        values[double] *= 2
        level = modelfit.reference_response(t, current, *values)
        found = modelfit.reference_fit(t, current, level, 10e-12)
        assert found[double] == pytest.approx(values[double], rel=1e-3)
        assert found[1 - double] == pytest.approx([10e-12, 0.74e-3][1 - double], rel=1e-3)


def test_reference_fit_refuses_a_broken_record():
    t, current = reference_train()
    level = modelfit.reference_response(t, current, 10e-12, 0.74e-3, 1.54e4)
    with pytest.raises(MeasurementError):
        modelfit.reference_fit(t, current, np.zeros_like(t), 10e-12)
    with pytest.raises(MeasurementError):
        modelfit.reference_fit(t[:50], current[:50], level[:50], 10e-12)
    broken = level.copy()
    broken[300] = np.nan
    with pytest.raises(MeasurementError):
        modelfit.reference_fit(t, current, broken, 10e-12)
    # a record cut at the end of the pulse train never shows the recovery
    short = t < 36e-9
    with pytest.raises(MeasurementError):
        modelfit.reference_fit(t[short], current[short], level[short], 10e-12)
    # a level that does not follow the current is not a recovery
    with pytest.raises(MeasurementError):
        modelfit.reference_fit(t, current, 1e-3 * np.sin(2 * np.pi * t / 7e-9), 10e-12)


def test_reference_fit_follows_a_fast_follower():
    # a follower of 30 pF and 50 mS recovers in 0.6 ns, far from the class-A start
    t = np.arange(0, 200e-9, 20e-12)
    current = np.zeros_like(t)
    for pulse in range(8):
        start = 5e-9 + 4e-9 * pulse + 0.13e-9
        current[(t >= start) & (t < start + 1e-9)] = 80e-6
    level = modelfit.reference_response(t, current, 30e-12, 50e-3, 2e5)
    found = modelfit.reference_fit(t, current, level, 80e-15 / np.max(level))
    assert found == pytest.approx((30e-12, 50e-3, 2e5), rel=1e-2)


def test_reference_fit_passes_a_misfit_only_when_the_cycle_areas_agree():
    t, current = reference_train()
    level = modelfit.reference_response(t, current, 10e-12, 0.74e-3, 1.54e4)
    # a ringing of a tenth of a period and a fifth of the peak: its area over a period is zero
    ringing = level + 0.2 * np.max(level) * np.sin(2 * np.pi * t / 0.4e-9) * (current > 0)
    with pytest.raises(MeasurementError):
        modelfit.reference_fit(t, current, ringing, 10e-12)
    found = modelfit.reference_fit(t, current, ringing, 10e-12, pulse_area=80e-6 * 1e-9 * 2200,
                                   period=4e-9)
    assert found[1] == pytest.approx(0.74e-3, rel=0.05)


def test_cycle_areas_agree_at_a_hundredth_of_the_pulse():
    t = np.arange(0, 40e-9, 10e-12)
    step = np.where((t >= 4e-9) & (t < 5e-9), 1.0, 0.0)
    # areas of 0.5e-9 and 2e-9 V s in one period against a pulse of 1e-7 V s
    assert modelfit.cycle_areas_agree(t, 0.5 * step, 1e-7, 4e-9)
    assert not modelfit.cycle_areas_agree(t, 2.0 * step, 1e-7, 4e-9)
    assert not modelfit.cycle_areas_agree(t, -2.0 * step, 1e-7, 4e-9)
    assert not modelfit.cycle_areas_agree(t, step, None, 4e-9)
    with pytest.raises(MeasurementError):
        modelfit.cycle_areas_agree(t, step, 1e-7, 0.0)
    with pytest.raises(MeasurementError):
        modelfit.cycle_areas_agree(t, step, 1e-7, 30e-9)


# PROPORTIONAL RATIO

def ratio_record(vref_peak=10e-3, tau=0.5e-9):
    # a pulse of 100 mV for 1 ns across the filter from 5 ns, and vref lifted from the pulse's
    # end with an exponential decay
    t = np.arange(0, 20e-9, 1e-12)
    vref = 0.35 + np.where(t >= 6e-9, vref_peak * np.exp(-(t - 6e-9) / tau), 0.0)
    vp = vref + np.where((t >= 5e-9) & (t < 6e-9), 0.1, 0.0)
    return t, vp, vref


def test_proportional_ratio_known_answer():
    # 1e-10 V s from the filter, 10 mV * 0.5 ns = 5e-12 V s from vref: 1.05
    t, vp, vref = ratio_record()
    assert modelfit.proportional_ratio(t, vp, vref, 4.5e-9, 4e-9) == pytest.approx(1.05, abs=1e-3)
    t, vp, vref = ratio_record(vref_peak=20e-3)
    assert modelfit.proportional_ratio(t, vp, vref, 4.5e-9, 4e-9) == pytest.approx(1.10, abs=1e-3)
    # vref falling after the pulse takes the correction back
    t, vp, vref = ratio_record(vref_peak=-10e-3)
    assert modelfit.proportional_ratio(t, vp, vref, 4.5e-9, 4e-9) == pytest.approx(0.95, abs=1e-3)
    # an ideal vref gives exactly one
    t, vp, vref = ratio_record(vref_peak=0.0)
    assert modelfit.proportional_ratio(t, vp, vref, 4.5e-9, 4e-9) == pytest.approx(1.0, abs=1e-6)


def test_proportional_ratio_refuses_swapped_or_broken_records():
    t, vp, vref = ratio_record()
    with pytest.raises(MeasurementError):
        modelfit.proportional_ratio(t, vref, vp, 4.5e-9, 4e-9)
    broken = vp.copy()
    broken[6000] = np.nan
    with pytest.raises(MeasurementError):
        modelfit.proportional_ratio(t, broken, vref, 4.5e-9, 4e-9)
    with pytest.raises(MeasurementError):
        modelfit.proportional_ratio(t, vp, vref, 18e-9, 4e-9)
    with pytest.raises(MeasurementError):
        modelfit.proportional_ratio(t, vp, vref, 0.5e-9, 4e-9)
    with pytest.raises(MeasurementError):
        modelfit.proportional_ratio(t[::-1], vp, vref, 4.5e-9, 4e-9)
    with pytest.raises(MeasurementError):
        modelfit.proportional_ratio(t, vp[:-1], vref, 4.5e-9, 4e-9)
    with pytest.raises(MeasurementError):
        modelfit.proportional_ratio(t, np.full_like(t, 0.35), vref, 4.5e-9, 4e-9)


def test_pump_current_reads_each_window_against_the_level_before_it():
    t = np.arange(0, 12e-9, 10e-12)
    vp = np.full_like(t, 0.35)
    vp[(t >= 4.2e-9) & (t < 5.2e-9)] = 0.57     # a pulse after the edge at 4 ns
    vp[t >= 6e-9] = 0.36                        # vref left 10 mV higher
    vp[(t >= 8.2e-9) & (t < 9.2e-9)] = 0.14     # a pulse of the other sign
    current = modelfit.pump_current(t, vp, [4e-9, 8e-9], 2200, 2e-9)
    assert np.max(current) == pytest.approx(0.22 / 2200)
    assert np.min(current) == pytest.approx(-0.22 / 2200)
    assert np.all(current[(t > 6e-9) & (t < 8e-9)] == 0)
    with pytest.raises(MeasurementError):
        modelfit.pump_current(t, vp, [11e-9], 2200, 2e-9)
    with pytest.raises(MeasurementError):
        modelfit.pump_current(t, vp[:-1], [4e-9], 2200, 2e-9)


def test_reference_start_follows_the_pulses_before_it():
    t = np.arange(0, 12e-9, 10e-12)
    vp = np.full_like(t, 0.35)
    vp[(t >= 1.13e-9) & (t < 2.13e-9)] = 0.57
    level, current = modelfit.reference_start(t, vp, [1e-9, 5e-9, 9e-9], 5e-9, 2200, 2e-9,
                                              10e-12, 1e-3, 1.6e4)
    grid = np.arange(0, 5e-9 + 5e-12, 10e-12)
    drive = np.where((grid >= 1.13e-9) & (grid < 2.13e-9), 0.22 / 2200, 0.0)
    want = modelfit.reference_response(grid, drive, 10e-12, 1e-3, 1.6e4)[-1]
    assert level == pytest.approx(want, rel=0.02)
    assert level > 0 and current > 0
    # a pulse of the other sign gives the other sign
    level, current = modelfit.reference_start(t, 0.70 - vp, [1e-9, 5e-9], 5e-9, 2200, 2e-9,
                                              10e-12, 1e-3, 1.6e4)
    assert level == pytest.approx(-want, rel=0.02) and current < 0
    with pytest.raises(MeasurementError):
        modelfit.reference_start(t, vp, [5e-9], 5e-9, 2200, 2e-9, 10e-12, 1e-3, 1.6e4)


# PUMP LEVELS

def test_pump_levels_hold_the_largest_areas_in_either_order():
    # 0.27 nVs above a rest of 0.33 V over a 1 ns window is 0.60 V; -0.23 nVs is 0.10 V
    areas = np.array([2.7e-10, -2.3e-10, 1.2e-10, -0.4e-10])
    assert modelfit.pump_levels(areas, 0.33, 1e-9) == pytest.approx((0.60, 0.10), abs=1e-9)
    assert modelfit.pump_levels(areas[::-1], 0.33, 1e-9) == pytest.approx((0.60, 0.10), abs=1e-9)
    # a window twice as long halves the swing
    assert modelfit.pump_levels(areas, 0.33, 2e-9) == pytest.approx((0.465, 0.215), abs=1e-9)


def test_pump_levels_refuse_one_sided_broken_or_missing_areas():
    with pytest.raises(MeasurementError):
        modelfit.pump_levels([2.7e-10, 1.2e-10], 0.33, 1e-9)
    with pytest.raises(MeasurementError):
        modelfit.pump_levels([2.7e-10, np.nan, -1e-10], 0.33, 1e-9)
    with pytest.raises(MeasurementError):
        modelfit.pump_levels([2.7e-10], 0.33, 1e-9)
    with pytest.raises(MeasurementError):
        modelfit.pump_levels([2.7e-10, -1e-10], 0.33, 0.0)
    with pytest.raises(MeasurementError):
        modelfit.pump_levels([], 0.33, 1e-9)


@pytest.mark.parametrize("tau, dead", [(38e-9, 8e-9), (150e-9, 3e-9)])
def test_time_constant_with_a_dead_time(tau, dead):
    t = np.linspace(0, 8 * tau, 4000)
    y = 3.7 + 0.17 * (1 - np.exp(-np.maximum(t - dead, 0) / tau))
    assert modelfit.time_constant(t, y, 0.0, delay=True) == pytest.approx(tau, rel=0.01)


def test_a_long_dead_time_needs_the_delayed_fit():
    t = np.linspace(0, 300e-9, 4000)
    y = 3.7 + 0.17 * (1 - np.exp(-np.maximum(t - 8e-9, 0) / 38e-9))
    try:
        plain = modelfit.time_constant(t, y, 0.0)
    except MeasurementError:
        plain = None
    assert plain is None or abs(plain / 38e-9 - 1) > 0.05


def test_time_constant_with_a_dead_time_refuses_two_equal_poles_far_apart():
    t = np.linspace(0, 2e-6, 4000)
    y = 1 - 0.5 * np.exp(-t / 10e-9) - 0.5 * np.exp(-t / 400e-9)
    with pytest.raises(MeasurementError):
        modelfit.time_constant(t, y, 0.0, delay=True)
