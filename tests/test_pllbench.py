import numpy as np
import pytest

from howl import pllbench
from howl.measure import MeasurementError


def trapezoid(t, frequency, edge, low, high, delay=0.0):
    """Clock with linear 0-100% edges of the given time."""
    phase = ((t - delay) * frequency) % 1.0
    rise = edge * frequency
    shape = np.where(phase < rise, phase / rise,
                     np.where(phase < 0.5, 1.0,
                              np.where(phase < 0.5 + rise, 1 - (phase - 0.5) / rise, 0.0)))
    return low + (high - low) * shape


T = np.arange(0, 9e-9, 0.1e-12)
VDD = 0.7


def core(ring_edge=20e-12, divider_delay=60e-12, ratio=20):
    tap = trapezoid(T, 5e9, ring_edge, 0.05, 0.65)
    # both mid-swing crossings fall half an edge after the ramps start, so fdiv crosses
    # divider_delay after tap0 does
    fdiv = trapezoid(T, 5e9 / ratio, 10e-12, 0.0, VDD,
                     delay=divider_delay + ring_edge / 2 - 5e-12)
    supply = np.full_like(T, -3e-3)
    return tap, fdiv, supply


def test_known_oscillation():
    tap, fdiv, supply = core()
    result = pllbench.oscillation_figures(T, tap, fdiv, supply, VDD, 1e-9)
    assert result.frequency == pytest.approx(5e9, rel=1e-5)
    assert result.slope == pytest.approx(0.6 / 20e-12, rel=1e-3)
    assert result.low == pytest.approx(0.05) and result.high == pytest.approx(0.65)
    assert result.divider_delay == pytest.approx(60e-12, abs=0.2e-12)
    assert result.divider_edge == pytest.approx(10e-12, rel=1e-3)
    assert result.supply_current == pytest.approx(3e-3)


def test_slope_tells_fast_from_slow_edges():
    fast = pllbench.oscillation_figures(T, *core(ring_edge=10e-12), VDD, 1e-9)
    slow = pllbench.oscillation_figures(T, *core(ring_edge=20e-12), VDD, 1e-9)
    assert fast.slope == pytest.approx(2 * slow.slope, rel=1e-3)


def test_delay_keeps_its_sign_against_the_ring_edge():
    late = pllbench.oscillation_figures(T, *core(divider_delay=150e-12), VDD, 1e-9)
    assert late.divider_delay == pytest.approx(150e-12, abs=0.2e-12)


def test_missing_divided_edge_fails():
    tap, fdiv, supply = core()
    with pytest.raises(MeasurementError):
        pllbench.oscillation_figures(T, tap, np.zeros_like(fdiv), supply, VDD, 1e-9)


def test_stalled_ring_fails():
    tap, fdiv, supply = core()
    with pytest.raises(MeasurementError):
        pllbench.oscillation_figures(T, np.full_like(tap, 0.3), fdiv, supply, VDD, 1e-9)


def test_static_inputs_are_lsb_first():
    lines = pllbench.static_inputs("band", 0b00101, 5, VDD)
    assert lines[0] == "Vband0 band0_src 0 0.7"
    assert lines[2] == "Vband1 band1_src 0 0"
    assert lines[4] == "Vband2 band2_src 0 0.7"


def test_solve_vi_inverts_the_fit():
    from howl import behave
    fit = behave.RingFit(f0=5.0e9, kp=40e6, ki=700e6, vp0=0.35, vi0=0.32, kii=-100e6)
    vi = pllbench.solve_vi(fit, 0.35, 5.05e9, 0.15, 0.50)
    assert fit.frequency(0.35, vi) == pytest.approx(5.05e9, rel=1e-9)
    with pytest.raises(MeasurementError):
        pllbench.solve_vi(fit, 0.35, 6e9, 0.15, 0.50)


def test_trim_brings_gain_to_target():
    assert pllbench.trim_for(0.25, 0.25) == 8
    # twice the gain needs the smallest tail; half the gain the largest
    assert pllbench.trim_for(0.25, 0.50) == 0
    assert pllbench.trim_for(0.25, 0.125) == 15
    assert pllbench.trim_for(0.25, 0.2) == 14
    with pytest.raises(MeasurementError):
        pllbench.trim_for(0.25, 0.0)


@pytest.mark.parametrize("locked, level", [(0, "logic_zero"), (1, "logic_one")])
def test_logic_places_hold_and_ties_locked(locked, level):
    text = "\n".join(pllbench.logic(8, 16, 8, 256 * 128, VDD, locked=locked)).replace("\n+ ", " ")
    assert "Rhold hold_d hold 200" in text and "Rclear clear_d clear 200" in text
    bridge = [line for line in text.splitlines() if line.startswith("alogic_out ")][0]
    assert bridge.split("] [")[1].split("]")[0].split()[-4:] == [
        "clear_d", "clamp_low", "clamp_high", "hold_d"]
    cosim = [line for line in text.splitlines() if line.startswith("alogic [")][0]
    assert cosim.split("[")[1].split()[16] == level
