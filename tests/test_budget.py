import dataclasses

import numpy as np
import pytest

from howl import budget, spice
from howl.measure import MeasurementError
from howl.spice import SimulationError


# INTEGRATION

def test_flat_phase_noise_integrates_to_hand_figure():
    # L = -100 dBc/Hz flat, so S_phi = 2 * 10^-10 rad^2/Hz. From 10 kHz to 100 MHz the band is
    # 99.99 MHz, so the phase variance is 2e-10 * 9.999e7 = 1.9998e-2 rad^2 and the rms phase
    # is 0.141414 rad. At 5 GHz one radian is 1 / (2 pi 5e9) = 31.831 ps, so the jitter is
    # 0.141414 * 31.831 ps = 4.5014 ps.
    grid = budget.offsets()
    phase = budget.dbc_to_phase(np.full(grid.size, -100.0))
    assert budget.jitter_from_phase_noise(grid, phase, 5e9) == pytest.approx(4.5014e-12, rel=1e-4)


def test_grid_spans_the_band_exactly():
    grid = budget.offsets()
    assert grid[0] == pytest.approx(10e3) and grid[-1] == pytest.approx(100e6)


def test_jitter_refuses_garbled_spectrum():
    grid = budget.offsets()
    with pytest.raises(MeasurementError):
        budget.jitter_from_phase_noise(grid, np.full(grid.size - 1, 1e-10))
    with pytest.raises(MeasurementError):
        budget.jitter_from_phase_noise(grid[::-1], np.full(grid.size, 1e-10))
    bad = np.full(grid.size, 1e-10)
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        budget.jitter_from_phase_noise(grid, bad)


# TRANSFER FUNCTIONS

def test_bandwidth_of_sampled_loop():
    assert budget.bandwidth(0.25) == pytest.approx(11.5e6, rel=0.01)
    assert budget.bandwidth(0.12) == pytest.approx(5.1e6, rel=0.02)
    assert budget.bandwidth(0.40) == pytest.approx(20.8e6, rel=0.01)


def test_proportional_path_with_vref_shares():
    assert budget.proportional(1e6, 0.25) == pytest.approx(0.25)
    assert budget.proportional(1e6, 0.25, budget.Paths((0.5,))) == pytest.approx(0.375)
    # a share one cycle late turns by a quarter turn at a quarter of the reference
    late = budget.Paths((0.0, 0.5))
    assert budget.proportional(budget.FREF / 4, 0.2, late) == pytest.approx(0.2 - 0.1j)
    values = budget.proportional(np.array([1e6, budget.FREF / 4]), 0.2, late)
    assert values[1] == pytest.approx(0.2 - 0.1j)


def test_bandwidth_with_vref_shares():
    # a share of 1 in the pulse's own cycle doubles G at every frequency
    assert (budget.bandwidth(0.25, paths=budget.Paths((1.0,)))
            == pytest.approx(budget.bandwidth(0.5), rel=1e-6))
    # an excursion a cycle later still widens the loop
    assert budget.bandwidth(0.25) < budget.bandwidth(0.25, paths=budget.Paths((0.0, 1.0)))
    with pytest.raises(MeasurementError):
        budget.Loop(gain=0.25, integral_step=1e5, dac_lsb=1e-3, hold_slope=2e10, band=20,
                    code=300, vref_shares=(np.nan,)).check()


def test_dac_response_known_answers():
    # one cycle of latency is a quarter turn back at a quarter of the reference
    assert budget.dac_response(budget.FREF / 4, budget.Paths(integral_latency=1)) \
        == pytest.approx(-1j)
    assert budget.dac_response(budget.FREF / 4) == pytest.approx(1.0)
    # the DAC's lag keeps unit gain at low frequency and costs phase, more with a longer tau
    slow = budget.dac_response(1e3, budget.Paths(dac_tau=7.4e-9))
    assert abs(slow) == pytest.approx(1.0, abs=1e-4)
    phases = [np.angle(budget.dac_response(10e6, budget.Paths(dac_tau=tau)))
              for tau in (1e-9, 4e-9, 16e-9)]
    assert 0 > phases[0] > phases[1] > phases[2]
    # a lagging integral path narrows the loop
    plain = budget.bandwidth(0.25, 2e16)
    assert budget.bandwidth(0.25, 2e16, paths=budget.Paths(dac_tau=7.4e-9,
                                                           integral_latency=1)) < plain
    for bad in (budget.Paths(dac_tau=-1e-9), budget.Paths(integral_latency=-1),
                budget.Paths(integral_latency=1.5), budget.Paths(vref_shares=(np.inf,))):
        with pytest.raises(MeasurementError):
            bad.check()


def test_reference_and_ring_transfers_sum_to_one():
    f = np.array([1e4, 1e6, 3e7])
    integral = budget.integral_gain(30e3, 1e-12)
    total = budget.reference_transfer(f, 0.25, integral) + budget.ring_transfer(f, 0.25, integral)
    assert np.allclose(total, 1.0)


def test_ring_transfer_is_high_pass_and_reference_low_pass():
    low, high = 1e4, 1e8
    assert abs(budget.ring_transfer(low, 0.25)) < 0.01
    assert abs(budget.reference_transfer(low, 0.25)) == pytest.approx(1.0, abs=1e-3)
    assert abs(budget.ring_transfer(high, 0.25)) > 0.9


def test_linearised_bang_bang_gain():
    assert budget.integral_gain(30e3, 1e-12) == pytest.approx(30e3 * 0.797885 / 1e-12, rel=1e-5)
    with pytest.raises(MeasurementError):
        budget.integral_gain(30e3, 0.0)


def test_decision_transfer_low_frequency_limit():
    # Well inside the integral path's bandwidth the quantisation reaches the output as
    # step / K, which is the rms times sqrt(pi / 2).
    rms = 0.8e-12
    integral = budget.integral_gain(30e3, rms)
    value = abs(budget.decision_transfer(100.0, 0.25, integral, 30e3))
    assert value == pytest.approx(rms * np.sqrt(np.pi / 2), rel=0.01)


def white_sources(grid, reference=0.0, ring=0.0):
    zero = np.zeros(grid.size)
    return budget.Sources(frequency=grid, ring=zero + ring, tail=zero, pump=zero, dac=zero,
                          modulator=zero, reference=zero + reference, detector=zero)


def quiet_loop(gain):
    return budget.Loop(gain=gain, integral_step=1.0, dac_lsb=1e-3, hold_slope=27e9, band=21,
                       code=249, phase_error_rms=1e-12)


def test_reference_line_through_first_order_transfer():
    # With a small G the sampled loop is first order with its pole at fc = -ln(1 - G) fref / 2 pi,
    # 398.9 kHz at G = 0.01, far below fref. A white timing density S through it from f1 to f2
    # integrates to S fc (atan(f2 / fc) - atan(f1 / fc)).
    grid = budget.offsets(100.0, 10e6, 400)
    density = 1e-30
    jitter, total, _, _, _ = budget.combine(white_sources(grid, reference=density), quiet_loop(0.01),
                                         50e6, 1.5e9, low=100.0, high=10e6)
    fc = -np.log(1 - 0.01) * budget.FREF / (2 * np.pi)
    expected = np.sqrt(density * fc * (np.arctan(10e6 / fc) - np.arctan(100.0 / fc)))
    assert jitter["reference"] == pytest.approx(expected, rel=0.01)
    assert total == pytest.approx(expected, rel=0.01)
    assert jitter["ring"] == 0.0


def test_ring_line_through_high_pass():
    # White fractional frequency S_y gives S_x = S_y / (2 pi f)^2 free; through a first-order
    # high pass at fc the output is S_y / (2 pi)^2 / (f^2 + fc^2), which integrates to
    # S_y / (2 pi)^2 / fc (atan(f2 / fc) - atan(f1 / fc)).
    grid = budget.offsets(100.0, 10e6, 400)
    white = 1e-17
    jitter, _, _, _, _ = budget.combine(white_sources(grid, ring=white), quiet_loop(0.01), 50e6,
                                     1.5e9, low=100.0, high=10e6)
    fc = -np.log(1 - 0.01) * budget.FREF / (2 * np.pi)
    expected = np.sqrt(white / (2 * np.pi) ** 2 / fc
                       * (np.arctan(10e6 / fc) - np.arctan(100.0 / fc)))
    assert jitter["ring"] == pytest.approx(expected, rel=0.01)


def test_solved_rms_reproduces_its_own_gain():
    grid = np.union1d(budget.offsets(), budget.offsets(budget.RMS_LOW, budget.RMS_HIGH))
    sources = white_sources(grid, ring=8e-17)
    loop = budget.Loop(gain=0.25, integral_step=30e3, dac_lsb=1e-3, hold_slope=27e9, band=21,
                       code=249)
    rms = budget.solve_rms(sources, loop, 50e6, 1.5e9)
    again = budget.comparator_error(sources, loop, budget.integral_gain(30e3, rms), 50e6, 1.5e9)
    assert again == pytest.approx(rms, rel=1e-3)
    # a white random walk of sigma a cycle through 1 - G alone gives sigma / sqrt(G (2 - G))
    walk = budget.random_walk(8e-17)
    assert 0.9 * walk / np.sqrt(0.25 * 1.75) < rms < 2 * walk / np.sqrt(0.25 * 1.75)



# DECKS REUSED AT ANOTHER RMS

def nominal_corner(tmp_path):
    return spice.Corner(name="tt", process="tt", vdd=0.7, temp=25.0, rscale=1.0, cscale=1.0,
                        wireload=1.0, header=tmp_path / "header.spice",
                        netlist=tmp_path / "netlist.spice", folder=tmp_path, seed="")


def reuse_loop(rms):
    return budget.Loop(gain=0.25, integral_step=30e3, dac_lsb=1e-3, hold_slope=27e9, band=21,
                       code=249, phase_error_rms=rms)


def stored_decks(corner, loop):
    grid = budget.offset_grid()
    run = budget.RingRun(frequency=5e9, period=0.2e-9, phases=np.arange(20) / 20,
                         sensitivity=np.full(20, 1e-3), bias_phases=np.arange(12) / 12,
                         levels={}, tail_gain=0.75e12, kvco_p=50e6, kvco_i=1.5e9,
                         vi_load=400e-15)
    details = {"white": 8e-17, "flicker": np.zeros(grid.size), "hold_rms": 2.6e-4,
               "share_rms": 5e-4, "hold_noise": 0.7e-3, "duty": 0.05}
    return budget.Decks(budget.deck_setting(corner, loop),
                        white_sources(grid, reference=1e-30, ring=8e-17), run, details)


def test_estimate_reuses_its_decks_at_another_rms(tmp_path, monkeypatch):
    corner = nominal_corner(tmp_path)
    decks = stored_decks(corner, reuse_loop(None))

    def no_deck(*arguments):
        raise AssertionError("a deck ran again")

    monkeypatch.setattr(budget, "gather", no_deck)
    solved = budget.estimate(corner, tmp_path, reuse_loop(None), decks)
    given = budget.estimate(corner, tmp_path, reuse_loop(2e-12), decks)
    rms = budget.solve_rms(decks.sources, reuse_loop(None), 50e6, 1.5e9)
    assert solved["phase_error_rms_ps"] == pytest.approx(rms * 1e12, rel=1e-12)
    assert given["phase_error_rms_ps"] == pytest.approx(2.0, rel=1e-12)
    _, total, _, _, _ = budget.combine(decks.sources, reuse_loop(2e-12), 50e6, 1.5e9)
    assert given["total_ps"] == pytest.approx(total * 1e12, rel=1e-12)
    # 8e-17 /Hz over a 4 ns cycle walks sqrt(8e-17 * 4e-9 / 2) = 0.4 ps
    assert given["ring_jitter"] == pytest.approx(0.4e-12, rel=1e-9)
    assert given["hold_noise"] == solved["hold_noise"] == 0.7e-3


def test_estimate_refuses_missing_or_garbled_decks(tmp_path):
    corner = nominal_corner(tmp_path)
    loop = reuse_loop(1e-12)
    good = stored_decks(corner, loop)
    budget.estimate(corner, tmp_path, loop, good)

    def broken(part, **changes):
        return dataclasses.replace(good, **{part: dataclasses.replace(getattr(good, part),
                                                                      **changes)})

    tail = good.sources.tail.copy()
    tail[5] = np.nan
    details = dict(good.details)
    del details["white"]
    garbled = [
        {"sources": good.sources, "run": good.run},
        dataclasses.replace(good, setting=budget.deck_setting(
            corner, dataclasses.replace(loop, band=22))),
        dataclasses.replace(good, setting=budget.deck_setting(
            dataclasses.replace(corner, name="ss"), loop)),
        broken("sources", tail=tail),
        broken("sources", ring=good.sources.ring[:-1]),
        broken("sources", dac=None),
        broken("sources", frequency=good.sources.frequency * 1.01),
        broken("run", kvco_p=np.inf),
        dataclasses.replace(good, details=details),
    ]
    for decks in garbled:
        with pytest.raises(MeasurementError):
            budget.estimate(corner, tmp_path, loop, decks)

def test_loop_refuses_bad_settings():
    with pytest.raises(MeasurementError):
        budget.Loop(gain=2.5, integral_step=30e3, dac_lsb=1e-3, hold_slope=27e9, band=21,
                    code=249).check()
    with pytest.raises(MeasurementError):
        budget.Loop(gain=0.25, integral_step=30e3, dac_lsb=1e-3, hold_slope=27e9, band=21,
                    code=249, ratio=17).check()


def test_modulator_noise_total():
    # (1 - z^-1)^2 has taps 1, -2, 1, so the shaped error's variance is 6 lsb^2 / 12; the
    # hold's sinc only lowers it, and at low offsets the shaping rises as f^4.
    f = np.linspace(1.0, budget.FREF / 2, 200001)
    density = budget.modulator_noise(f, 1.0) / np.sinc(f / budget.FREF) ** 2
    assert np.trapezoid(density, f) == pytest.approx(0.5, rel=1e-3)
    ratio = budget.modulator_noise(2e5, 1.0) / budget.modulator_noise(1e5, 1.0)
    assert ratio == pytest.approx(16.0, rel=0.01)


# RING

def test_ring_noise_of_constant_sensitivity():
    # h constant and a device's noise S_w (1 + fc / f) at every phase: the white level is
    # nodes h^2 S_w and the flicker part nodes h^2 S_w fc / f.
    run = budget.RingRun(frequency=5e9, period=200e-12, phases=np.arange(20) / 20,
                         sensitivity=np.full(20, 2e-10), bias_phases=np.arange(12) / 12,
                         levels={}, tail_gain=1e12, kvco_p=5e7, kvco_i=1.5e9, vi_load=5e-13)
    frequency = np.logspace(3, 10, 36)
    white, corner = 1e-22, 1e5
    spectrum = np.tile(white * (1 + corner / frequency), (12, 1))
    grid = np.array([1e4, 1e6])
    total_white, flicker = budget.ring_frequency_noise(run, frequency, {"N1": spectrum}, grid, nodes=8)
    assert total_white == pytest.approx(8 * 4e-20 * white * (1 + corner / 1e9), rel=1e-3)
    assert flicker == pytest.approx(8 * 4e-20 * white * corner / grid, rel=0.01)


def test_ring_noise_follows_sensitivity_where_noise_lives():
    # Noise only in the first half of the cycle: a sensitivity that lives there too gives
    # the white level, one in the other half gives almost nothing.
    phases = np.arange(40) / 40
    first = np.where(phases < 0.5, 1e-10, 0.0)
    second = np.where(phases >= 0.5, 1e-10, 0.0)
    bias = np.arange(40) / 40
    frequency = np.logspace(3, 10, 36)
    spectrum = np.outer(np.where(bias < 0.5, 1e-22, 0.0), np.ones(frequency.size))

    def level(sensitivity):
        run = budget.RingRun(5e9, 200e-12, phases, sensitivity, bias, {}, 1e12, 5e7, 1.5e9, 5e-13)
        return budget.ring_frequency_noise(run, frequency, {"N1": spectrum}, [1e6], nodes=1)[0]

    assert level(first) > 20 * level(second)
    assert level(first) == pytest.approx(0.5 * 1e-20 * 1e-22, rel=0.1)


def test_random_walk_of_white_frequency_noise():
    assert budget.random_walk(8e-17) == pytest.approx(np.sqrt(8e-17 * 4e-9 / 2))


def synthetic_crossings(period, steps, kicks, stop, fall_offset=3e-12, drift=0.0):
    times, falling = [], []
    n = 0
    while True:
        t = n * period / 2 + (fall_offset if n % 2 else 0.0) + drift * (n * period / 2) ** 2
        t += sum(step for kick, step in zip(kicks, steps) if t > kick)
        if t > stop:
            break
        times.append(t)
        falling.append(n % 2)
        n += 1
    return np.array(times), np.array(falling, dtype=float)


def test_kick_delays_recover_known_steps_of_both_signs():
    period = 200e-12
    kicks = 1.0e-9 + (3 + 1 / 5) * period * np.arange(5)
    steps = np.array([0.3e-12, -0.5e-12, 0.1e-12, -0.05e-12, 0.4e-12])
    times, falling = synthetic_crossings(period, steps, kicks, 5e-9, drift=2e4)
    found = budget.kick_delays(times, falling, kicks, period, start=kicks[0] - 3 * period,
                               end=kicks[-1] + 3 * period)
    assert np.allclose(found, steps, atol=1e-14)


def test_kick_delays_refuse_crowded_kicks():
    period = 200e-12
    kicks = 1.0e-9 + 0.5 * period * np.arange(4)
    times, falling = synthetic_crossings(period, np.zeros(4), kicks, 3e-9)
    with pytest.raises(MeasurementError):
        budget.kick_delays(times, falling, kicks, period, start=0.4e-9, end=3e-9)


def test_kick_phases_from_rising_crossings():
    rises = np.array([0.0, 200e-12, 400e-12])
    kicks = np.array([50e-12, 350e-12]) - budget.KICK_WIDTH / 2
    assert np.allclose(budget.kick_phases(kicks, rises), [0.25, 0.75])
    with pytest.raises(MeasurementError):
        budget.kick_phases(np.array([500e-12]), rises)


def test_half_crossings_of_a_sine():
    t = np.linspace(0, 1e-9, 5001)
    times, falling = budget.half_crossings(t, np.sin(2 * np.pi * 5e9 * t + 0.1))
    assert np.allclose(np.diff(times), 100e-12, atol=1e-14)
    assert set(np.diff(falling)) <= {-1.0, 1.0}


# NOISE OUTPUT

def test_read_noise_reads_spectrum(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text(" frequency onoise_spectrum\n1e3 2e-9\n1e4 1e-9\n1e5 5e-10\n")
    frequency, density = budget.read_noise(path)
    assert list(frequency) == [1e3, 1e4, 1e5] and density[1] == 1e-9


def test_read_noise_refuses_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        budget.read_noise(tmp_path / "none.txt")


def test_read_noise_refuses_garbled_output(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text(" frequency onoise_spectrum\n1e3 2e-9\n1e4 nan\n1e5 5e-10\n")
    with pytest.raises(SimulationError):
        budget.read_noise(path)
    path.write_text(" frequency onoise_spectrum\n1e3 2e-9\n1e4 x\n1e5 5e-10\n")
    with pytest.raises(SimulationError):
        budget.read_noise(path)
    path.write_text(" frequency onoise_spectrum\n1e3 2e-9\n1e2 1e-9\n1e5 5e-10\n")
    with pytest.raises(SimulationError):
        budget.read_noise(path)
    path.write_text(" frequency inoise_spectrum\n1e3 2e-9\n1e4 1e-9\n1e5 5e-10\n")
    with pytest.raises(SimulationError):
        budget.read_noise(path)


def test_noise_deck_never_takes_klu(tmp_path):
    class Fake:
        def preamble(self, title):
            return title + "\n.options klu\n"

    with pytest.raises(SimulationError):
        budget.run_noise(Fake(), tmp_path, "n", [], [("a", "v(o)", "V1", 1e3, 1e6, 5)])


def test_log_interp_refuses_offsets_outside_the_run():
    with pytest.raises(MeasurementError):
        budget.log_interp([1e3, 1e6], [1.0, 2.0], [1e2])
    assert budget.log_interp([1e3, 1e5], [1.0, 100.0], [1e4])[0] == pytest.approx(10.0)


def test_held_noise_adds_share_reset():
    # Equal kT/C levels mean equal capacitors, so the share reset refers one to one.
    assert budget.held_noise(0.3e-3, 0.3e-3) == pytest.approx(0.3e-3 * np.sqrt(2))
    assert budget.held_noise(0.3e-3, 0.6e-3) == pytest.approx(0.3e-3 * np.sqrt(1.25))
    with pytest.raises(MeasurementError):
        budget.held_noise(0.0, 0.3e-3)


def test_ring_devices_from_netlist():
    text = (".subckt ring vdd vss tail vp vi p0 n0 n3\n"
            "Nmpp0 p0 n3 tail vdd pmos_lvt l=40n nfin=800 $ main\n"
            "Nmnp0 p0 n3 vss vss nmos_lvt l=40n nfin=800\n"
            "Nmpp1 p1 p0 tail vdd pmos_lvt l=40n nfin=800\n"
            "Cw1 p0 vss {0.15f*wireload*cscale}\n"
            ".ends ring\n")
    devices = budget.ring_devices(text)
    assert [d[0] for d in devices] == ["Nmpp0", "Nmnp0"]
    assert devices[0][1:6] == ("p0", "n3", "tail", "vdd", "pmos_lvt")
    with pytest.raises(SimulationError):
        budget.ring_devices(text.replace("ring", "other"))


# REFERENCE SPUR

def sine_ripple(amplitude, phase=0.0, cycles=4, harmonic=None):
    t = np.linspace(0, cycles / budget.FREF, 4001)
    vp = 0.35 + amplitude * np.sin(2 * np.pi * budget.FREF * t + phase)
    if harmonic:
        vp += harmonic * np.sin(4 * np.pi * budget.FREF * t)
    return t, vp


def test_spur_of_sinusoidal_ripple():
    # 1 mV at fref through 50 MHz/V is a peak deviation of 50 kHz, so beta = 50e3 / 250e6 = 2e-4
    # and each sideband is beta / 2 = 1e-4 of the carrier, -80 dBc.
    t, vp = sine_ripple(1e-3)
    assert budget.spur_dbc(t, vp, 50e6) == pytest.approx(-80.0, abs=0.05)
    t, vp = sine_ripple(2e-3, phase=1.0)
    assert budget.spur_dbc(t, vp, 50e6) == pytest.approx(-80.0 + 6.02, abs=0.05)


def test_spur_ignores_second_harmonic_and_offset():
    t, vp = sine_ripple(1e-3, harmonic=5e-3)
    assert budget.spur_dbc(t, vp + 0.1, 50e6) == pytest.approx(-80.0, abs=0.05)


def test_spur_worst_ratio_and_scaling():
    t, vp = sine_ripple(1e-3)
    spurs, worst = budget.spur_over_ratios(t, vp, 50e6)
    assert worst == 20
    assert spurs[16] == pytest.approx(-80.0 + 20 * np.log10(0.8), abs=0.05)
    assert spurs[18] < spurs[20]


def test_spur_worst_ratio_from_either_end():
    t, vp = sine_ripple(1e-3)
    spurs, worst = budget.spur_over_ratios(t, vp, 40e6, ratio=16)
    assert worst == 20
    assert spurs[20] - spurs[16] == pytest.approx(20 * np.log10(1.25), abs=1e-6)
    assert spurs[16] == pytest.approx(-80.0 + 20 * np.log10(0.8), abs=0.05)
    with pytest.raises(MeasurementError):
        budget.spur_over_ratios(t, vp, 40e6, ratio=17)


def test_spur_refuses_short_or_garbled_ripple():
    t, vp = sine_ripple(1e-3, cycles=1)
    with pytest.raises(MeasurementError):
        budget.spur_dbc(t, vp, 50e6, cycles=2)
    t, vp = sine_ripple(1e-3)
    vp[100] = np.nan
    with pytest.raises(MeasurementError):
        budget.spur_dbc(t, vp, 50e6)
    with pytest.raises(MeasurementError):
        budget.spur_dbc(t, np.full(t.size, 0.35), 50e6)
    with pytest.raises(MeasurementError):
        budget.spur_dbc(t[::-1], vp, 50e6)


def test_spur_of_stored_pump_ripple_matches_its_spectrum():
    # vp from a short deck of the gm pump, filter and bias at tt, pulsing at 250 MHz on a 2 mV
    # held differential (tests/cases/spur_ripple.sp), last two reference cycles. The spur is
    # checked against the spectrum of exp(j phi) over the same two cycles, where the first
    # sideband is bin 2 and the carrier bin 0.
    from pathlib import Path
    from scipy.integrate import cumulative_trapezoid

    table = spice.read_table(Path(__file__).parent / "cases" / "spur_ripple.txt", ["time", "v(vp)"])
    t, vp = table["time"], table["v(vp)"]
    kvco = 60e6
    spur = budget.spur_dbc(t, vp, kvco)

    uniform = np.linspace(t[-1] - 2 / budget.FREF, t[-1], 4096, endpoint=False)
    level = np.interp(uniform, t, vp)
    phase = 2 * np.pi * kvco * cumulative_trapezoid(level - level.mean(), uniform, initial=0.0)
    spectrum = np.abs(np.fft.fft(np.exp(1j * phase)))
    assert spur == pytest.approx(20 * np.log10(spectrum[2] / spectrum[0]), abs=0.3)
    assert -90 < spur < -30


def test_ring_run_figures_of_a_synthetic_ring():
    # A ring at 5 GHz whose edges move by known delays at the kicks, then whose frequency steps
    # by known amounts at the tail, vp and vi steps, while vi's source delivers a known charge.
    f0, gain_tail, gain_p, gain_i, load = 5e9, 0.75e12, 60e6, 1.5e9, 400e-15
    plan = budget.kick_plan(1 / f0)
    _, (vp_time, vi_time), stop = budget.ring_deck_lines(21, 0.35, 0.3, 0.7, plan)
    delays = 0.5e-12 * np.sin(2 * np.pi * np.arange(plan.times.size) / plan.times.size + 0.3)
    t = np.arange(0.0, stop, 0.25e-12)
    frequency = np.full(t.size, f0)
    frequency += np.where(t > plan.tail_step, gain_tail * budget.TAIL_STEP, 0.0)
    frequency += np.where(t > vp_time, gain_p * budget.VP_STEP, 0.0)
    frequency += np.where(t > vi_time, gain_i * budget.VI_STEP, 0.0)
    cycles = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t))])
    for kick, delay in zip(plan.times, delays):
        cycles -= np.where(t > kick + budget.KICK_WIDTH / 2, delay * f0, 0.0)
    wave = np.sin(2 * np.pi * cycles)
    current = np.where((t >= vi_time) & (t < vi_time + 20e-12), -load * budget.VI_STEP / 20e-12, 0.0)
    table = {"time": t, "v(p0)": 0.35 + 0.3 * wave, "v(n0)": 0.35 - 0.3 * wave,
             "v(n3)": np.full(t.size, 0.2), "v(tail)": np.full(t.size, 0.38),
             "v(tap0)": 0.35 + 0.35 * wave, "i(vvi)": current}
    run = budget.ring_run_figures(table, plan, (vp_time, vi_time), 12)
    assert np.allclose(run.sensitivity * budget.KICK_CHARGE, delays, atol=0.01e-12)
    assert run.frequency == pytest.approx(f0, rel=1e-5)
    assert run.tail_gain == pytest.approx(gain_tail, rel=0.01)
    assert run.kvco_p == pytest.approx(gain_p, rel=0.01)
    assert run.kvco_i == pytest.approx(gain_i, rel=0.01)
    assert run.vi_load == pytest.approx(load, rel=0.02)
    steps = np.diff(np.sort(run.phases))
    assert np.allclose(steps, 1 / plan.times.size, atol=0.01)
    assert run.levels["tail"] == pytest.approx(np.full(12, 0.38))
