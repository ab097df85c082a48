import numpy as np
import pytest

from howl import spice, startup


def test_first_order_rise_settles_at_tau_ln_50():
    time = np.linspace(0, 20e-6, 20001)
    current = -4e-3 * (1 - np.exp(-time / 2e-6))
    settled, final, drift = startup.settled_at(time, current)
    tail = np.exp(-10)
    assert settled == pytest.approx(-2e-6 * np.log(0.02 * (1 - tail) + tail), abs=2e-9)
    assert final == pytest.approx(-4e-3 * (1 - np.exp(-10)))
    assert drift < 1e-3


def test_delay_before_the_rise_counts():
    time = np.linspace(0, 20e-6, 20001)
    current = np.where(time < 5e-6, 0.0, 4e-3 * (1 - np.exp(-(time - 5e-6) / 1e-6)))
    settled, _, _ = startup.settled_at(time, current)
    tail = np.exp(-15)
    assert settled == pytest.approx(5e-6 - 1e-6 * np.log(0.02 * (1 - tail) + tail), abs=2e-9)


def test_trace_out_of_order_or_empty_fails():
    with pytest.raises(spice.SimulationError):
        startup.settled_at([0, 2e-9, 1e-9], [1, 2, 3])
    with pytest.raises(spice.SimulationError):
        startup.settled_at([0, 1e-9, 2e-9], [0, 0, 0])


def test_missing_trace_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        startup.settling(tmp_path)
