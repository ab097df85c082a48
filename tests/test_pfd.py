import numpy as np
import pytest

from howl import pfd
from howl.measure import MeasurementError

PS = 1e-12


def pulses(widths, period=4e-9, start=1e-9, step=1e-12, edge=10e-12, high=0.7):
    """Trapezoid pulses of the given widths at the half level, one a period."""
    t = np.arange(0.0, start + period * len(widths), step)
    v = np.zeros_like(t)
    for k, width in enumerate(widths):
        if width <= 0:
            continue
        middle = start + k * period
        rise, fall = middle - edge / 2, middle + width - edge / 2
        v = np.maximum(v, np.clip(np.minimum((t - rise) / edge, (fall + edge - t) / edge), 0, 1))
    return t, high * v, start + period * np.arange(len(widths))


# PULSES IN EACH CYCLE

def test_cycle_pulses_measures_known_widths():
    t, v, instants = pulses([0, 30 * PS, 120 * PS])
    widths = pfd.cycle_pulses(t, v, 0.35, instants, 1e-9, 1e-9)
    assert widths == pytest.approx([0, 30 * PS, 120 * PS], abs=0.2 * PS)


def test_cycle_pulses_keeps_cycles_apart():
    t, v, instants = pulses([200 * PS, 0])
    widths = pfd.cycle_pulses(t, v, 0.35, instants, 1e-9, 1e-9)
    assert widths[0] == pytest.approx(200 * PS, abs=0.2 * PS)
    assert widths[1] == 0


def test_cycle_pulses_ignores_runt():
    t, v, instants = pulses([100 * PS])
    widths = pfd.cycle_pulses(t, 0.3 * v, 0.35, instants, 1e-9, 1e-9)
    assert widths[0] == 0


def test_cycle_pulses_rejects_window_past_the_end():
    t, v, instants = pulses([100 * PS])
    with pytest.raises(MeasurementError):
        pfd.cycle_pulses(t, v, 0.35, instants + 3e-9, 1e-9, 1e-9)


def test_cycle_pulses_rejects_truncated_waveform():
    t, v, instants = pulses([100 * PS, 100 * PS])
    with pytest.raises(MeasurementError):
        pfd.cycle_pulses(t[:2], v[:2], 0.35, instants, 1e-9, 1e-9)


# EFFECTIVE WINDOW

def dead_zone(skews, late, early):
    """Ideal filtered pulses: up beyond +late, dn beyond -early."""
    skews = np.asarray(skews, dtype=float)
    up = np.where(skews > late, skews - late, 0.0)
    dn = np.where(-skews > early, -skews - early, 0.0)
    return up, dn


def test_window_of_known_dead_zone():
    skews = np.arange(-300, 301, 1) * PS
    up, dn = dead_zone(skews, 120 * PS, 120 * PS)
    assert pfd.effective_window(skews, up, dn, 1, 1.5 * PS) == pytest.approx(120 * PS)
    assert pfd.effective_window(skews, up, dn, -1, 1.5 * PS) == pytest.approx(120 * PS)


@pytest.mark.parametrize("late,early", [(60, 130), (130, 60)])
def test_window_keeps_the_sides_apart(late, early):
    skews = np.arange(-300, 301, 1) * PS
    up, dn = dead_zone(skews, late * PS, early * PS)
    assert pfd.effective_window(skews, up, dn, 1, 1.5 * PS) == pytest.approx(late * PS)
    assert pfd.effective_window(skews, up, dn, -1, 1.5 * PS) == pytest.approx(early * PS)


def test_window_catches_swapped_sign():
    skews = np.arange(-300, 301, 10) * PS
    up, dn = dead_zone(skews, 100 * PS, 100 * PS)
    with pytest.raises(MeasurementError):
        pfd.effective_window(skews, dn, up, 1, 15 * PS)


def test_window_rejects_pulse_at_zero_error():
    skews = np.arange(0, 301, 10) * PS
    up = np.full(skews.shape, 20 * PS)
    with pytest.raises(MeasurementError):
        pfd.effective_window(skews, up, np.zeros_like(up), 1, 15 * PS)


def test_window_rejects_coarse_bracket():
    skews = np.array([0, 100, 200]) * PS
    up, dn = dead_zone(skews, 150 * PS, 150 * PS)
    with pytest.raises(MeasurementError):
        pfd.effective_window(skews, up, dn, 1, 10 * PS)


def test_window_rejects_silence_above_a_pulse():
    skews = np.array([0, 50, 60, 70]) * PS
    up = np.array([0, 10, 0, 10]) * PS
    with pytest.raises(MeasurementError):
        pfd.effective_window(skews, up, np.zeros_like(up), 1, 15 * PS)


def test_bracket_is_open_when_nothing_pulses():
    skews = np.array([0, 100, 200]) * PS
    silent, pulsing = pfd.window_bracket(skews, np.zeros(3), np.zeros(3), 1)
    assert silent == pytest.approx(200 * PS)
    assert np.isinf(pulsing)


def test_window_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        pfd.effective_window([0, 1e-10], [0], [0, 0], 1, 1e-10)
    with pytest.raises(MeasurementError):
        pfd.effective_window([0, np.nan], [0, 0], [0, 0], 1, 1e-10)
    with pytest.raises(MeasurementError):
        pfd.effective_window([], [], [], 1, 1e-10)


def test_window_counts_a_near_zero_error_on_both_sides():
    skews = np.array([-0.2, 30, 31, -30, -31]) * PS
    up, dn = dead_zone(skews, 30 * PS, 30 * PS)
    assert pfd.effective_window(skews, up, dn, 1, 1.5 * PS) == pytest.approx(30 * PS)
    assert pfd.effective_window(skews, up, dn, -1, 1.5 * PS) == pytest.approx(30 * PS)
