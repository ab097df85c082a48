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
