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
# START OF THE OSCILLATOR DECKS
def start_values(text, kind):
    values = {}
    for line in text.splitlines():
        if line.startswith(kind):
            for item in line.split()[1:]:
                name, value = item.split("=")
                values[name[2:-1]] = float(value)
    return values


def test_start_holds_the_ring_and_every_coupled_node():
    held = start_values(pllbench.starts(VDD)[0], ".ic")
    assert held["p0"] == pytest.approx(0.4) and held["n0"] == pytest.approx(0.0)
    mean = pllbench.RING_MEAN * VDD
    # buffer inputs follow their ring node through the coupling capacitor
    assert held["xq0.x"] - held["xq4.x"] == pytest.approx(pllbench.BUFFER_COUPLING * 0.4, abs=1e-3)
    assert held["xq0.x"] == pytest.approx(pllbench.BUFFER_BIAS["xq"] * VDD
                                          + pllbench.BUFFER_COUPLING * (0.4 - mean), abs=1e-3)
    assert held["xa0.x"] < held["xq0.x"]
    # a high input drives the first inverter's output low, and the other way round
    assert held["xq0.y"] == 0 and held["xq4.y"] == pytest.approx(VDD)
    assert held["xring.gip0"] > VDD > held["xring.gin0"]
    assert len([name for name in held if name.endswith(".x")]) == 16


def test_second_start_is_half_a_period_later():
    first = start_values(pllbench.starts(VDD)[0], ".ic")
    second = start_values(pllbench.starts(VDD)[1], ".ic")
    for k in range(4):
        assert second["p%d" % k] == first["n%d" % k]
        assert second["xq%d.y" % k] == first["xq%d.y" % (k + 4)]


def test_start_follows_the_instance_path_and_the_measured_mean():
    held = start_values(pllbench.starts(VDD, "xpll.", mean=0.2)[0], ".ic")
    assert held["xpll.xq0.x"] == pytest.approx(pllbench.BUFFER_BIAS["xq"] * VDD
                                               + pllbench.BUFFER_COUPLING * 0.2, abs=1e-3)
    assert not any(name.startswith("xq") for name in held)


def test_only_the_first_start_skips_gmin_stepping():
    first, second, third = pllbench.starts(VDD)
    assert "gminsteps=0" in first and "gminsteps=0" not in second + third
    assert start_values(first, ".ic") == start_values(third, ".ic")


def test_start_without_ring_holds_nothing():
    (only,) = pllbench.starts(VDD, ring=False)
    assert ".ic" not in only and "gmin=1e-9" in only
