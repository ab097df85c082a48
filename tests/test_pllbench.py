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


def test_share_start_holds_every_share_node():
    line = pllbench.share_start("ss", "xpll.xgm.")
    assert line == ".ic v(xpll.xgm.xp)=0.299 v(xpll.xgm.xn)=0.299 v(xpll.xgm.xpe)=0.299 v(xpll.xgm.xne)=0.299"
    assert "v(xgm.xne)=0.35 " in pllbench.share_start("tt", "xgm.", 0.35) + " "
    with pytest.raises(MeasurementError):
        pllbench.share_start("sf", "xgm.")


def test_integral_gain_follows_the_step_per_code():
    # 30 kHz at 0.96 MHz a code is 4/128 code, 8 in 1/256 code
    assert pllbench.integral_gain(0.96e6) == 8
    assert pllbench.integral_gain(1.28e6) == 6
    assert pllbench.integral_gain(0.48e6) == 16
    # whole 1/128 codes: 30 kHz at 1.1 MHz a code is 3.49/128 code
    assert pllbench.integral_gain(1.1e6) == 6
    with pytest.raises(MeasurementError):
        pllbench.integral_gain(0.0)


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
def stepped_source(capacitance, time=2.2e-9, size=0.01, leak=1e-6):
    """tap0 of a 5 GHz ring and the current of a source that steps by size at time."""
    t = np.arange(0, 4e-9, 0.2e-12)
    tap = 0.35 + 0.3 * np.sin(2 * np.pi * 5e9 * t)
    ring = 20e-6 * np.sin(2 * np.pi * 5e9 * t + 0.3)
    tau = 0.1e-9
    step = np.where(t >= time, capacitance * size / tau * np.exp(-(t - time) / tau), 0.0)
    # ngspice gives a source's current into its positive node as negative
    return t, tap, -(ring + leak + step)


def test_step_capacitance_of_a_known_load():
    t, tap, current = stepped_source(50e-15)
    assert pllbench.step_capacitance(t, tap, current, 2.2e-9, 0.01, 0.35) == pytest.approx(50e-15, rel=0.02)
    t, tap, current = stepped_source(100e-15)
    assert pllbench.step_capacitance(t, tap, current, 2.2e-9, 0.01, 0.35) == pytest.approx(100e-15, rel=0.02)


def test_step_capacitance_refuses_a_short_run():
    t, tap, current = stepped_source(50e-15)
    keep = t < 3.0e-9
    with pytest.raises(MeasurementError):
        pllbench.step_capacitance(t[keep], tap[keep], current[keep], 2.2e-9, 0.01, 0.35)
    with pytest.raises(MeasurementError):
        pllbench.step_capacitance(t, tap, current, 0.5e-9, 0.01, 0.35)
    with pytest.raises(MeasurementError):
        pllbench.step_capacitance(t, tap, -current, 2.2e-9, 0.01, 0.35)


def test_frequency_window_ends_at_until():
    tap, fdiv, supply = core()
    slow = trapezoid(T, 4e9, 20e-12, 0.05, 0.65)
    tap = np.where(T < 5e-9, tap, slow)
    result = pllbench.oscillation_figures(T, tap, fdiv, supply, VDD, 1e-9, until=4.9e-9)
    assert result.frequency == pytest.approx(5e9, rel=1e-4)
    assert result.divider_delay == pytest.approx(60e-12, abs=0.2e-12)
    with pytest.raises(MeasurementError):
        pllbench.oscillation_figures(T, tap, fdiv, supply, VDD, 1e-9, until=1.0005e-9)


class Run:
    def __init__(self, frequency):
        self.frequency = frequency


def fake_bands(monkeypatch, per_band=60e6, at_zero=3.9e9):
    runs = []

    def run_points(corner, folder, jobs):
        runs.extend(arguments["band"] for _, arguments in jobs)
        return [(Run(at_zero + per_band * arguments["band"]), [], "") for _, arguments in jobs]

    monkeypatch.setattr(pllbench, "run_points", run_points)
    return runs


def test_band_search_brackets_the_target(monkeypatch):
    runs = fake_bands(monkeypatch)
    # 5.0 GHz lies between band 18 (4.98) and 19 (5.04), nearer 18
    band, seen = pllbench.search_band(None, None, 0.35, 0.34, 5.0e9, 20)
    assert band == 18
    assert {18, 19} <= set(seen)
    assert len(runs) <= 4
    # and the upper band of the bracket when it is the nearer
    fake_bands(monkeypatch)
    assert pllbench.search_band(None, None, 0.35, 0.34, 5.03e9, 20)[0] == 19


def test_band_search_stops_at_an_end_band(monkeypatch):
    fake_bands(monkeypatch, at_zero=2.0e9)
    band, _ = pllbench.search_band(None, None, 0.35, 0.34, 5.0e9, 20)
    assert band == 31


def test_band_search_refuses_a_falling_band(monkeypatch):
    fake_bands(monkeypatch, per_band=-60e6, at_zero=6.5e9)
    with pytest.raises(MeasurementError):
        pllbench.search_band(None, None, 0.35, 0.34, 5.0e9, 20)


def fake_dac(monkeypatch, offset=0.16, slope=0.7e-3, bow=0.0):
    def dac_levels(corner, folder, codes):
        codes = np.asarray(codes, dtype=float)
        return offset + slope * codes + bow * (codes - 256) ** 2, 0.35

    monkeypatch.setattr(pllbench, "dac_levels", dac_levels)


def test_code_for_reads_the_simulated_codes(monkeypatch):
    fake_dac(monkeypatch)
    code, levels = pllbench.code_for(None, None, 0.16 + 0.7e-3 * 300.25, 300.6)
    assert code == pytest.approx(300.25, abs=1e-6)
    assert set(levels) == {300, 301}


def test_code_for_follows_a_bowed_transfer(monkeypatch):
    # 2e-8 V per code squared puts code 456 about 0.8 mV (more than an LSB) above the line
    fake_dac(monkeypatch, bow=2e-8)
    target = 0.16 + 0.7e-3 * 456 + 2e-8 * 200 ** 2
    code, levels = pllbench.code_for(None, None, target, 457.5)
    assert code == pytest.approx(456, abs=1e-3)
    assert 456 in levels


def test_code_for_refuses_a_falling_dac(monkeypatch):
    fake_dac(monkeypatch, slope=-0.7e-3)
    with pytest.raises(MeasurementError):
        pllbench.code_for(None, None, 0.3, 200)


def test_mean_start_holds_every_ring_node():
    line = pllbench.mean_start(0.7, "xpll.")
    assert line.startswith(".ic ")
    level = "=%.4g" % (pllbench.RING_MEAN * 0.7)
    assert line.count(level) == 8 and "v(xpll.n3)" in line


def test_transient_falls_back_to_the_mean_start(monkeypatch, tmp_path):
    calls = []

    def run_started(corner, folder, name, body, path="", ring=True, gates="held", only=None,
                    used=None, shunt=True):
        calls.append((ring, "gminsteps=0" in body))
        if len(calls) == 1:
            raise pllbench.spice.SimulationError("x: Warning: source stepping failed")
        (tmp_path / (name + ".txt")).write_text(" time v(a)\n0 0\n1e-12 0.1\n2e-12 0.2\n")
        return "log"

    class Corner:
        vdd = 0.7

    monkeypatch.setattr(pllbench, "run_started", run_started)
    log, table = pllbench.transient(Corner, tmp_path, "t", ["R1 a 0 1k"], 2e-12, ["v(a)"])
    assert calls == [(True, False), (False, True)]
    assert list(table["v(a)"]) == [0, 0.1, 0.2]


def test_transient_does_not_hide_other_failures(monkeypatch, tmp_path):
    def run_started(corner, folder, name, body, path="", ring=True, gates="held", only=None,
                    used=None, shunt=True):
        raise pllbench.spice.SimulationError("x: timestep too small")

    class Corner:
        vdd = 0.7

    monkeypatch.setattr(pllbench, "run_started", run_started)
    with pytest.raises(pllbench.spice.SimulationError):
        pllbench.transient(Corner, tmp_path, "t", ["R1 a 0 1k"], 2e-12, ["v(a)"])


def test_logic_starts_at_the_clamped_preset_in_hold():
    line = pllbench.logic_start(300 * 128 + 77, VDD)
    levels = {item.split("=")[0][2:-1]: float(item.split("=")[1]) for item in line.split()[1:]}
    assert sum(1 << i for i in range(9) if levels["code%d" % i] == pytest.approx(VDD)) == 300
    assert levels["hold"] == pytest.approx(VDD) and levels["clear"] == pytest.approx(VDD)
    # the logic clamps the preset, and so does its start
    high = pllbench.logic_start(511 * 128, VDD)
    assert sum(1 << i for i in range(9) if "v(code%d)=0.7" % i in high.split()) == 479
    low = pllbench.logic_start(3 * 128, VDD)
    assert sum(1 << i for i in range(9) if "v(code%d)=0.7" % i in low.split()) == 32
    assert line in "\n".join(pllbench.logic(8, 16, 8, 300 * 128 + 77, VDD))


def test_varactor_gates_start_with_their_running_charge():
    # the gates' swings about vdd cancel over the ring, so vi and vp take no charge at the start
    for start in pllbench.starts(VDD)[:2]:
        held = start_values(start, ".ic")
        for kind in ("gi", "gp"):
            gates = [held["xring.%s%s%d" % (kind, side, k)] for side in "pn" for k in range(4)]
            assert np.mean(gates) == pytest.approx(VDD, abs=1e-3)
            assert max(gates) - min(gates) > 0.2


def test_varactor_gates_about_the_running_mean():
    # with gates "running" the gates' mean sits off vdd by the coupling times the held levels'
    # excess over the running mean; with "held" it sits at vdd
    mean = 0.2 * VDD
    excess = float(np.mean(list(pllbench.RING_INSTANT.values()))) - mean
    assert abs(excess) > 0.02
    for gates, expected in (("running", VDD + pllbench.INTEGRAL_COUPLING * excess), ("held", VDD)):
        held = start_values(pllbench.starts(VDD, mean=mean, gates=gates)[0], ".ic")
        gi = [held["xring.gi%s%d" % (side, k)] for side in "pn" for k in range(4)]
        assert np.mean(gi) == pytest.approx(expected, abs=1e-3)
    with pytest.raises(MeasurementError):
        pllbench.starts(VDD, gates="free")


def fake_oscillator_run(monkeypatch):
    """Captures the deck lines and start of run_oscillator and answers with a 5 GHz tap."""
    seen = {}

    def transient(corner, folder, name, lines, stop, vectors, gates="held", shunt=True):
        seen.update(lines=lines, vectors=vectors, gates=gates, shunt=shunt)
        tap, fdiv, supply = core()
        table = {"time": T, "v(tap0)": tap, "v(fdiv)": fdiv, "i(vdd)": supply,
                 "i(vvp)": np.zeros_like(T), "i(vvi)": np.zeros_like(T)}
        return "log", {key: table[key] for key in ["time"] + vectors}

    class Corner:
        vdd = VDD

    monkeypatch.setattr(pllbench, "transient", transient)
    return Corner, seen


def test_oscillator_takes_vi_from_the_dac_at_a_code(monkeypatch, tmp_path):
    corner, seen = fake_oscillator_run(monkeypatch)
    result, loads, _ = pllbench.run_oscillator(corner, tmp_path, "o", band=17, vp=0.35, vi=None,
                                               code=332)
    assert result.frequency == pytest.approx(5e9, rel=1e-4) and loads == []
    lines = seen["lines"]
    assert not any(line.startswith("Vvi ") for line in lines)
    assert any(line.startswith("xdbuf ") and line.split()[-2] == "vi" for line in lines)
    levels = {line.split()[0][5:]: float(line.split()[3]) for line in lines
              if line.startswith("Vcode")}
    assert sum(1 << int(i) for i, level in levels.items() if level == VDD) == 332
    assert "i(vvi)" not in seen["vectors"] and seen["gates"] == "running"


def test_oscillator_with_vi_keeps_its_source(monkeypatch, tmp_path):
    corner, seen = fake_oscillator_run(monkeypatch)
    pllbench.run_oscillator(corner, tmp_path, "o", band=17, vp=0.35, vi=0.34)
    assert "Vvi vi 0 pwl(0 0.34)" in seen["lines"]
    assert not any(line.startswith(("xdac", "Vcode")) for line in seen["lines"])
    assert seen["gates"] == "held"


def test_oscillator_takes_vi_or_code_but_not_both(monkeypatch, tmp_path):
    corner, _ = fake_oscillator_run(monkeypatch)
    for vi, code in ((0.34, 332), (None, None)):
        with pytest.raises(MeasurementError):
            pllbench.run_oscillator(corner, tmp_path, "o", band=17, vp=0.35, vi=vi, code=code)
    with pytest.raises(MeasurementError):
        pllbench.run_oscillator(corner, tmp_path, "o", band=17, vp=0.35, vi=None, code=332,
                                steps=(("vi", 1.5e-9),))


# PINNED STARTS

class FakeCorner:
    vdd = 0.7

    def preamble(self, name):
        return ""


def failing_runs(monkeypatch, failing):
    """spice.run that fails the starts whose text marks them as one of the failing indices."""
    texts = pllbench.starts(0.7)
    tried = []

    def run(text, name, folder):
        index = next(k for k, start in enumerate(texts) if text.startswith(start))
        tried.append(index)
        if index in failing:
            raise pllbench.spice.SimulationError("%s: timestep too small" % name)
        return "log"

    monkeypatch.setattr(pllbench.spice, "run", run)
    return tried


def test_the_start_that_completed_is_reported(monkeypatch):
    tried = failing_runs(monkeypatch, {0})
    used = []
    assert pllbench.run_started(FakeCorner(), ".", "edge", "", used=used) == "log"
    assert tried == [0, 1] and used == [1]


def test_a_pinned_start_keeps_the_same_instant(monkeypatch):
    tried = failing_runs(monkeypatch, {0})
    used = []
    pllbench.run_started(FakeCorner(), ".", "probe", "", only=pllbench.same_instant(0, True),
                         used=used)
    assert tried == [0, 2] and used == [2]


def test_a_pinned_start_that_fails_is_not_swapped_for_another(monkeypatch):
    tried = failing_runs(monkeypatch, {1})
    with pytest.raises(pllbench.spice.SimulationError):
        pllbench.run_started(FakeCorner(), ".", "probe", "", only=pllbench.same_instant(1, True))
    assert tried == [1]


def test_same_instant_pairs_the_held_starts_only():
    assert pllbench.same_instant(0, True) == {0, 2}
    assert pllbench.same_instant(2, True) == {0, 2}
    assert pllbench.same_instant(1, True) == {1}
    assert pllbench.same_instant(0, False) == {0}


def test_starts_leave_out_the_shunts_on_request():
    assert all("rshunt=1e9" in start for start in pllbench.starts(0.7))
    assert not any("rshunt" in start for start in pllbench.starts(0.7, shunt=False))
    assert all("gmin=1e-9" in start for start in pllbench.starts(0.7, shunt=False))


def test_oscillator_closes_the_bypass_with_fast():
    def bank(lines):
        return [line for line in lines if line.endswith("bandbank")]
    assert bank(pllbench.oscillator(16, 20, 0.7)) == [
        "xbank vdd 0 itail band0 band1 band2 band3 band4 0 tail bandbank"]
    assert bank(pllbench.oscillator(16, 20, 0.7, fast=True)) == [
        "xbank vdd 0 itail band0 band1 band2 band3 band4 vdd tail bandbank"]
