import shutil
import subprocess

import numpy as np
import pytest

from howl import behave, measure, spice


def grid_fit(kp=40e6, ki=700e6, kii=-200e6):
    vp = np.array([0.35, 0.30, 0.40, 0.35, 0.35])
    vi = np.array([0.32, 0.32, 0.32, 0.22, 0.42])
    freq = 5.0e9 + kp * (vp - 0.35) + ki * (vi - 0.32) + kii * (vi - 0.32) ** 2
    return behave.fit_ring(vp, vi, freq, 0.35, 0.32)


def run_model(folder, lines, vectors):
    """Runs a deck of the ring model in ngspice and returns the vectors' table."""
    deck = "\n".join(list(lines) + [".control", "run", spice.wrdata("model.txt", vectors),
                                     ".endc", ".end", ""])
    (folder / "model.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True,
                            text=True)
    spice.check_log(result.stdout + result.stderr)
    return spice.read_table(folder / "model.txt")


def test_fit_recovers_known_gains():
    fit = grid_fit()
    assert fit.f0 == pytest.approx(5.0e9, rel=1e-9)
    assert fit.kp == pytest.approx(40e6, rel=1e-6)
    assert fit.ki == pytest.approx(700e6, rel=1e-6)
    assert fit.kii == pytest.approx(-200e6, rel=1e-6)


def test_fit_refuses_falling_gain():
    with pytest.raises(ValueError):
        grid_fit(kp=-40e6)


def test_fit_refuses_too_few_points():
    with pytest.raises(ValueError):
        behave.fit_ring([0.3, 0.4], [0.3, 0.3], [5e9, 5.1e9], 0.35, 0.32)


def test_ring_model_runs_at_its_fitted_frequency(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    fit = grid_fit()
    fit.divider_delay = 50e-12
    fit.ratio = 4
    # vi 10 mV up gives 7 MHz above 5.0 GHz, less the curvature
    expected = fit.frequency(0.35, 0.33)
    table = run_model(tmp_path, [
        "ring model alone",
        behave.ring_subckt(fit, 5.0e9, 0.7),
        "Vvp vp 0 0.35", "Vvi vi 0 0.33", "Vrun run 0 1",
        "x1 vp vi run tap0 tap180 fdiv theta ringmodel",
        ".ic v(theta)=0",
        ".tran 0.5p 20n"], ["v(tap0)", "v(tap180)", "v(fdiv)"])
    t = table["time"]
    assert measure.frequency(t, table["v(tap0)"], 0.35) == pytest.approx(expected, rel=2e-6)
    assert measure.frequency(t, table["v(fdiv)"], 0.35) == pytest.approx(expected / 4, rel=2e-5)
    # the divided edge follows a tap0 edge by the divider's delay
    taps = measure.crossings(t, table["v(tap0)"], 0.35, "rise")
    divided = measure.crossings(t, table["v(fdiv)"], 0.35, "rise")
    lag = divided[-1] - taps[taps < divided[-1]][-1]
    assert lag == pytest.approx(50e-12, abs=0.5e-12)
    # tap180 is the inverse of tap0
    opposite = measure.crossings(t, table["v(tap180)"], 0.35, "fall")
    assert measure.offsets(taps[2:7], opposite, 1 / expected) == pytest.approx(np.zeros(5), abs=1e-14)


def test_ring_model_starts_at_its_phase(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    fit = grid_fit()
    fit.ratio = 4
    table = run_model(tmp_path, [
        "ring model at two starting phases",
        behave.ring_subckt(fit, 5.0e9, 0.7, name="plain"),
        behave.ring_subckt(fit, 5.0e9, 0.7, name="late", phase=-0.25),
        "Vvp vp 0 0.35", "Vvi vi 0 0.32", "Vrun run 0 1",
        "x1 vp vi run tap0 tap180 fdiv theta plain",
        "x2 vp vi run late0 late180 latediv latetheta late",
        ".tran 0.5p 2n"], ["v(tap0)", "v(late0)", "v(latetheta)"])
    t = table["time"]
    plain = measure.crossings(t, table["v(tap0)"], 0.35, "rise")
    late = measure.crossings(t, table["v(late0)"], 0.35, "rise")
    # a quarter cycle behind at 5 GHz, and theta itself starts at zero
    assert measure.offsets(plain[1:6], late, 200e-12) == pytest.approx(np.full(5, 50e-12), abs=0.1e-12)
    assert abs(table["v(latetheta)"][0]) < 1e-9
