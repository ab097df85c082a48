import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from howl import dac


# STEP STATISTICS

def test_ideal_ramp():
    result = dac.steps(np.arange(512) * 1e-3, codes=512)
    assert result.lsb == pytest.approx(1e-3, rel=1e-9)
    assert (result.dead, result.nonmonotonic) == (0, 0)
    assert result.dnl_max == pytest.approx(0.0, abs=1e-9)


def test_missing_code_is_dead():
    levels = np.arange(16, dtype=float)
    levels[8:] += 0.8          # step 7 to 8 is 1.8 LSB wide
    levels[9:] -= 0.8          # step 8 to 9 is 0.2 LSB
    result = dac.steps(levels)
    assert result.dead == 1
    assert result.nonmonotonic == 0
    assert result.dnl_max == pytest.approx(0.8, abs=1e-9)


def test_quarter_lsb_threshold():
    for narrow, dead in ((0.3, 0), (0.2, 1)):
        levels = np.arange(16, dtype=float)
        levels[8:] -= 1.0 - narrow      # step 7 to 8 is `narrow` LSB wide
        levels[9:] += 1.0 - narrow      # step 8 to 9 takes up the rest
        assert dac.steps(levels).dead == dead


def test_negative_step_counted_both_ways():
    levels = np.arange(16, dtype=float)
    levels[[5, 6]] = levels[[6, 5]]
    result = dac.steps(levels)
    assert result.nonmonotonic == 1
    assert result.dead == 1
    assert result.dnl_max == pytest.approx(2.0, abs=1e-9)
    levels = np.arange(16, dtype=float)
    levels[[10, 11]] = levels[[11, 10]]
    assert dac.steps(levels).nonmonotonic == 1


def test_falling_output_fails():
    with pytest.raises(dac.DacError):
        dac.steps(np.arange(512)[::-1] * 1e-3)


def test_garbled_levels_fail():
    levels = np.arange(512) * 1e-3
    levels[100] = np.nan
    with pytest.raises(dac.DacError):
        dac.steps(levels)
    with pytest.raises(dac.DacError):
        dac.steps(np.arange(511) * 1e-3, codes=512)
    with pytest.raises(dac.DacError):
        dac.steps([0.1, 0.2])


def test_bits_lsb_first():
    assert dac.bits(1) == [1, 0, 0, 0, 0, 0, 0, 0, 0]
    assert dac.bits(256) == [0, 0, 0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(dac.DacError):
        dac.bits(512)


# SETTLING

def exponential(start, low, high, tau, stop, rise=True):
    t = np.linspace(0, stop, 20001)
    first, final = (low, high) if rise else (high, low)
    v = np.where(t < start, first, final + (first - final) * np.exp(-(t - start) / tau))
    return t, v


def test_settle_known_answer():
    t, v = exponential(10e-9, 0.0, 32e-3, 5e-9, 100e-9)
    found = dac.settle_time(t, v, 10e-9, 100e-9, 32e-3, 1e-3)
    assert found == pytest.approx(5e-9 * np.log(32), rel=0.01)
    t, v = exponential(10e-9, 0.0, 32e-3, 5e-9, 100e-9, rise=False)
    found = dac.settle_time(t, v, 10e-9, 100e-9, 0.0, 1e-3)
    assert found == pytest.approx(5e-9 * np.log(32), rel=0.01)


def test_slowest_of_two_steps_in_both_orders():
    t = np.linspace(0, 200e-9, 40001)
    def wave(tau_rise, tau_fall):
        v = np.zeros_like(t)
        up = (t >= 20e-9) & (t < 110e-9)
        v[up] = 32e-3 * (1 - np.exp(-(t[up] - 20e-9) / tau_rise))
        top = 32e-3 * (1 - np.exp(-90e-9 / tau_rise))
        down = t >= 110e-9
        v[down] = top * np.exp(-(t[down] - 110e-9) / tau_fall)
        return v
    slow, fast = 8e-9, 3e-9
    for rise, fall in ((slow, fast), (fast, slow)):
        found = dac.slowest_settle(t, wave(rise, fall), [20e-9, 110e-9], [32e-3, 0.0], 1e-3)
        assert found == pytest.approx(slow * np.log(32), rel=0.02)


def test_wrong_direction_never_settles():
    t, v = exponential(10e-9, 0.0, 32e-3, 5e-9, 100e-9)
    with pytest.raises(dac.DacError):
        dac.settle_time(t, v, 10e-9, 100e-9, -32e-3, 1e-3)


def test_unsettled_or_truncated_fails():
    t, v = exponential(10e-9, 0.0, 32e-3, 50e-9, 100e-9)
    with pytest.raises(dac.DacError):
        dac.settle_time(t, v, 10e-9, 100e-9, 32e-3, 1e-3)
    t, v = exponential(10e-9, 0.0, 32e-3, 5e-9, 100e-9)
    with pytest.raises(dac.DacError):
        dac.settle_time(t[:5000], v[:5000], 10e-9, 100e-9, 32e-3, 1e-3)
    with pytest.raises(dac.DacError):
        dac.settle_time(t, v, 10e-9, 100e-9, 0.0, 40e-3)   # no step seen


# REFERENCE SETTLING

def glitch(final, kick, tau, start=20e-9, end=120e-9, points=20001):
    """A reference that jumps by kick at start and decays back to final with tau."""
    t = np.linspace(0, end + 10e-9, points)
    v = np.where(t < start, final, final + kick * np.exp(-(t - start) / tau))
    return t, v


def test_hold_settle_known_answer():
    t, v = glitch(0.16, 1e-3, 1e-9)
    found = dac.hold_settle(t, v, 20e-9, 120e-9, 72e-6, 10e-9)
    assert found == pytest.approx(1e-9 * np.log(1e-3 / 72e-6), rel=0.01)
    t, v = glitch(0.52, -1e-3, 1e-9)
    found = dac.hold_settle(t, v, 20e-9, 120e-9, 72e-6, 10e-9)
    assert found == pytest.approx(1e-9 * np.log(1e-3 / 72e-6), rel=0.01)


def test_hold_settle_tolerance_by_a_factor_of_two():
    t, v = glitch(0.16, 1e-3, 2e-9)
    tight = dac.hold_settle(t, v, 20e-9, 120e-9, 36e-6, 10e-9)
    loose = dac.hold_settle(t, v, 20e-9, 120e-9, 72e-6, 10e-9)
    assert tight - loose == pytest.approx(2e-9 * np.log(2), rel=0.02)


def test_hold_settle_inside_the_band_is_zero():
    t, v = glitch(0.16, 50e-6, 1e-9)
    assert dac.hold_settle(t, v, 20e-9, 120e-9, 72e-6, 10e-9) == 0.0


def test_slowest_hold_settle_in_both_orders():
    t = np.linspace(0, 230e-9, 46001)
    def wave(tau_first, tau_second, final=0.16):
        v = np.full_like(t, final)
        for start, tau in ((20e-9, tau_first), (120e-9, tau_second)):
            after = t >= start
            v[after] += 1e-3 * np.exp(-(t[after] - start) / tau)
        return v
    slow, fast = 1.5e-9, 0.5e-9
    for first, second in ((slow, fast), (fast, slow)):
        found = dac.slowest_hold_settle(t, [wave(first, second), wave(fast, fast, 0.52)],
                                        [20e-9, 120e-9], 220e-9, 72e-6, 10e-9)
        assert found == pytest.approx(slow * np.log(1e-3 / 72e-6), rel=0.01)


def test_hold_settle_slow_tail_fails():
    # the level at the end of the hold is still moving, so it is no final value
    t, v = glitch(0.16, 1e-3, 50e-9)
    with pytest.raises(dac.DacError):
        dac.hold_settle(t, v, 20e-9, 120e-9, 72e-6, 10e-9)
    t, v = glitch(0.16, 1e-3, 1e-9)
    v = v + 30e-6 * np.sin(2 * np.pi * t / 7e-9)     # rings for ever
    with pytest.raises(dac.DacError):
        dac.hold_settle(t, v, 20e-9, 120e-9, 72e-6, 10e-9)


def test_hold_settle_missing_or_garbled_fails():
    t, v = glitch(0.16, 1e-3, 1e-9)
    with pytest.raises(dac.DacError):
        dac.hold_settle(t[:10000], v[:10000], 20e-9, 120e-9, 72e-6, 10e-9)
    with pytest.raises(dac.DacError):
        dac.hold_settle(t, v[:-1], 20e-9, 120e-9, 72e-6, 10e-9)
    broken = v.copy()
    broken[5000] = np.nan
    with pytest.raises(dac.DacError):
        dac.hold_settle(t, broken, 20e-9, 120e-9, 72e-6, 10e-9)
    with pytest.raises(dac.DacError):
        dac.hold_settle(t, v, 20e-9, 120e-9, 0.0, 10e-9)
    with pytest.raises(dac.DacError):
        dac.slowest_hold_settle(t, [], [20e-9], 120e-9, 72e-6, 10e-9)
    with pytest.raises(dac.DacError):
        dac.slowest_hold_settle(t, [v], [120e-9, 20e-9], 125e-9, 72e-6, 10e-9)


# HELD LEVELS

def staircase(levels, hold, tau, points=200):
    t = np.linspace(0, hold * len(levels), points * len(levels) + 1)
    v = np.full_like(t, levels[0])
    for code in range(1, len(levels)):
        after = t >= code * hold
        step = levels[code] - levels[code - 1]
        v[after] += step * (1 - np.exp(-(t[after] - code * hold) / tau))
    return t, v


def test_held_levels_known_answer():
    levels = np.array([0.15, 0.16, 0.18, 0.17])
    t, v = staircase(levels, 60e-9, 5e-9)
    found = dac.held_levels(t, v, 60e-9, 4, 10e-9, 1e-6)
    assert np.allclose(found, levels, atol=1e-6)


def test_held_levels_catches_slow_settling():
    t, v = staircase(np.array([0.15, 0.16, 0.18]), 60e-9, 20e-9)
    with pytest.raises(dac.DacError):
        dac.held_levels(t, v, 60e-9, 3, 10e-9, 1e-6)


def test_held_levels_short_or_garbled_fails():
    t, v = staircase(np.array([0.15, 0.16, 0.18]), 60e-9, 5e-9)
    with pytest.raises(dac.DacError):
        dac.held_levels(t, v, 60e-9, 4, 10e-9, 1e-6)
    v[10] = np.inf
    with pytest.raises(dac.DacError):
        dac.held_levels(t, v, 60e-9, 3, 10e-9, 1e-6)


# REFERENCE IMPEDANCE AND NOISE

FREQ = np.logspace(3, 11, 161)


def lowpass(corner, gain=0.5):
    return gain / np.abs(1 + 1j * FREQ / corner)


def test_bandwidth_known_answer():
    assert dac.bandwidth(FREQ, lowpass(2e9)) == pytest.approx(2e9, rel=0.02)
    assert dac.bandwidth(FREQ, lowpass(4e9, gain=0.25)) == pytest.approx(4e9, rel=0.02)


def test_flat_or_garbled_transfer_fails():
    with pytest.raises(dac.DacError):
        dac.bandwidth(FREQ, np.full_like(FREQ, 0.5))
    broken = lowpass(2e9)
    broken[40] = np.nan
    with pytest.raises(dac.DacError):
        dac.bandwidth(FREQ, broken)
    with pytest.raises(dac.DacError):
        dac.bandwidth(FREQ[::-1], lowpass(2e9))
    with pytest.raises(dac.DacError):
        dac.bandwidth(FREQ[:100], lowpass(2e9))


def test_worst_impedance_in_both_orders():
    # 30 ohm flat with a 60 ohm bump near 10 MHz or 1 GHz; a 500 ohm bump lies above the limit
    base = np.full_like(FREQ, 30.0)
    for bump in (1e7, 1e9):
        z = base + 30.0 * np.exp(-np.log(FREQ / bump) ** 2 / 0.1) \
            + 470.0 * np.exp(-np.log(FREQ / 5e10) ** 2 / 0.1)
        ohms, where = dac.worst_below(FREQ, z, 2e10)
        assert ohms == pytest.approx(60.0, rel=0.02)
        assert where == pytest.approx(bump, rel=0.15)
    assert dac.worst_below(FREQ, z, 1e12)[0] == pytest.approx(500.0, rel=0.02)


def test_worst_impedance_needs_the_band():
    with pytest.raises(dac.DacError):
        dac.worst_below(FREQ, np.full_like(FREQ, 30.0), 100.0)
    with pytest.raises(dac.DacError):
        dac.worst_below(FREQ, -np.full_like(FREQ, 30.0), 1e9)


def test_worst_density_at_either_edge():
    falling = 16e-9 * np.sqrt(1 + 1e6 / FREQ)     # flicker corner at 1 MHz
    rising = 16e-9 * np.sqrt(1 + FREQ / 1e8)       # rises past 100 MHz
    assert dac.worst_within(FREQ, falling, 1e6, 1e8) == pytest.approx(16e-9 * np.sqrt(2), rel=0.01)
    assert dac.worst_within(FREQ, rising, 1e6, 1e8) == pytest.approx(16e-9 * np.sqrt(2), rel=0.01)
    assert dac.worst_within(FREQ, falling, 1e7, 1e8) == pytest.approx(16e-9 * np.sqrt(1.1), rel=0.01)


def test_worst_density_needs_the_band():
    density = np.full_like(FREQ, 16e-9)
    with pytest.raises(dac.DacError):
        dac.worst_within(FREQ[60:], density[60:], 1e5, 1e8)
    with pytest.raises(dac.DacError):
        dac.worst_within(FREQ, density, 1e8, 1e6)
