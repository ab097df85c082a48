import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from howl import counter
from howl.measure import MeasurementError

VDD = 0.7


def square(frequency, stop, step=1e-12, delay=0.0):
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < 0.5, VDD, 0.0)


# COUNT READ FROM THE BITS
def test_count_value_known_word():
    levels = [VDD if (613 >> k) & 1 else 0.0 for k in range(10)]
    assert counter.count_value(levels, VDD) == 613


def test_count_value_bit_order():
    levels = [VDD] + [0.0] * 9
    assert counter.count_value(levels, VDD) == 1
    assert counter.count_value(levels[::-1], VDD) == 512


def test_count_value_unsettled_bit_fails():
    levels = [0.0] * 10
    levels[4] = 0.35
    with pytest.raises(MeasurementError):
        counter.count_value(levels, VDD)


def test_count_value_missing_bits_fail():
    with pytest.raises(MeasurementError):
        counter.count_value([], VDD)
    with pytest.raises(MeasurementError):
        counter.count_value([0.0, np.nan], VDD)


# EDGES INSIDE THE GATE
def test_edges_in_window_known_count():
    edges = np.arange(0, 100) * 0.4e-9 + 0.05e-9
    assert counter.edges_in_window(edges, 1.0e-9, 9.0e-9, 20e-12) == 20


def test_edges_in_window_edge_at_gate_fails():
    edges = np.arange(0, 100) * 0.4e-9
    with pytest.raises(MeasurementError):
        counter.edges_in_window(edges, 1.2e-9, 9.0e-9, 20e-12)


def test_edges_in_window_short_record_fails():
    edges = np.arange(0, 10) * 0.4e-9 + 0.05e-9
    with pytest.raises(MeasurementError):
        counter.edges_in_window(edges, 1.0e-9, 9.0e-9, 20e-12)
    with pytest.raises(MeasurementError):
        counter.edges_in_window(edges, 2.0e-9, 1.0e-9, 20e-12)


# DIVIDE RATIO
def test_interval_ratio_known_ratio():
    inputs = np.arange(0, 400) * 0.2e-9
    divided = inputs[3::20] + 60e-12
    assert counter.interval_ratio(inputs, divided, 0.0, inputs[-1]) == 20


def test_interval_ratio_half_rate_is_caught():
    inputs = np.arange(0, 400) * 0.2e-9
    divided = inputs[3::10] + 60e-12
    assert counter.interval_ratio(inputs, divided, 0.0, inputs[-1]) == 10


def test_interval_ratio_uses_last_period():
    inputs = np.arange(0, 400) * 0.2e-9
    divided = np.concatenate([inputs[[3, 16]], inputs[36:200:18]]) + 60e-12
    assert counter.interval_ratio(inputs, divided, 0.0, inputs[-1]) == 18


def test_interval_ratio_too_few_edges_fails():
    inputs = np.arange(0, 400) * 0.2e-9
    with pytest.raises(MeasurementError):
        counter.interval_ratio(inputs, inputs[[3, 23]], 0.0, inputs[-1])
    with pytest.raises(MeasurementError):
        counter.interval_ratio(inputs, np.array([]), 0.0, inputs[-1])


def test_ratio_error_worst_in_both_orders():
    wanted = {16: 16, 18: 18, 20: 20}
    assert counter.ratio_error({16: 16, 18: 17, 20: 22}, wanted) == (2, 20)
    assert counter.ratio_error({16: 14, 18: 19, 20: 20}, wanted) == (2, 16)
    assert counter.ratio_error({16: 16, 18: 18, 20: 20}, wanted) == (0, 16)


def test_ratio_error_missing_ratio_fails():
    with pytest.raises(MeasurementError):
        counter.ratio_error({16: 16, 20: 20}, {16: 16, 18: 18, 20: 20})


# DELAY AND EDGE
def test_chain_delay_known_delay():
    t, first = square(5e9, 20e-9)
    _, second = square(2.5e9, 20e-9, delay=30e-12)
    _, third = square(0.25e9, 20e-9, delay=30e-12 + 55e-12)
    delays = counter.chain_delay(t, [first, second, third], VDD, after=1e-9)
    assert np.allclose(delays, 85e-12, atol=2e-12)


def test_chain_delay_swapped_stages_differ():
    t, first = square(5e9, 20e-9)
    _, second = square(2.5e9, 20e-9, delay=30e-12)
    delays = counter.chain_delay(t, [second, first], VDD, after=1e-9)
    assert not np.allclose(delays, 30e-12, atol=5e-12)


def test_preceding_delay_effect_first_fails():
    with pytest.raises(MeasurementError):
        counter.preceding_delay([1e-9, 2e-9], [0.5e-9])


def test_rise_time_known_ramp():
    t = np.linspace(0, 100e-12, 1001)
    v = np.clip((t - 20e-12) / 50e-12, 0, 1) * VDD
    assert counter.rise_time(t, v, VDD) == pytest.approx(30e-12, rel=0.02)


def test_rise_time_falling_only_fails():
    t = np.linspace(0, 100e-12, 101)
    with pytest.raises(MeasurementError):
        counter.rise_time(t, VDD - t / 100e-12 * VDD, VDD)


def test_mean_over_known_value():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([2.0, 2.0, 4.0, 4.0])
    assert counter.mean_over(t, v, 0.0, 4.0) == pytest.approx((2 + 6 + 4) / 4)
    with pytest.raises(MeasurementError):
        counter.mean_over(t, v, 5.0, 6.0)


# EVERY BIT TOGGLED
def ripple_bits(counts, stuck=None):
    """Outputs of a counter clocked once a nanosecond, each sampled every 10 ps."""
    t = np.arange(0.0, counts + 2.0, 0.01) * 1e-9
    value = np.clip(np.floor(t / 1e-9), 0, counts).astype(int)
    bits = [np.where((value >> k) & 1, VDD, 0.0) for k in range(10)]
    if stuck is not None:
        bits[stuck] = np.zeros_like(t)
    return t, bits


def test_bits_toggled_full_count():
    t, bits = ripple_bits(640)
    assert counter.bits_toggled(t, bits, VDD, 0.0, t[-1]) == 10


def test_bits_toggled_short_count_leaves_upper_bits():
    t, bits = ripple_bits(20)
    assert counter.bits_toggled(t, bits, VDD, 0.0, t[-1]) == 5


def test_bits_toggled_stuck_bit_is_caught():
    for stuck in (0, 9):
        t, bits = ripple_bits(640, stuck=stuck)
        assert counter.bits_toggled(t, bits, VDD, 0.0, t[-1]) == 9


def test_bits_toggled_counts_only_inside_window():
    t, bits = ripple_bits(640)
    assert counter.bits_toggled(t, bits, VDD, 0.0, 511.5e-9) == 9


def test_bits_toggled_missing_input_fails():
    t, bits = ripple_bits(640)
    with pytest.raises(MeasurementError):
        counter.bits_toggled(t, [], VDD, 0.0, t[-1])
    with pytest.raises(MeasurementError):
        counter.bits_toggled(t, bits[:9] + [bits[9][:-5]], VDD, 0.0, t[-1])
    with pytest.raises(MeasurementError):
        counter.bits_toggled(t[:100], [b[:100] for b in bits], VDD, 0.0, t[-1])
    garbled = [b.copy() for b in bits]
    garbled[3][50] = np.nan
    with pytest.raises(MeasurementError):
        counter.bits_toggled(t, garbled, VDD, 0.0, t[-1])


# NETLIST BASIS OF THE KIT CELLS
STAMP = "asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}"
EXTRACTED = """.subckt FLOP VSS VDD CLK QN
NM0 QN CLK VSS VSS nmos_lvt l=2e-08 nfin=2 %s $x=0.071
NM1 QN CLK VDD VDD pmos_lvt l=2e-08 nfin=2
+ %s
R0 QN N_1 10
.ends FLOP
""" % (STAMP, STAMP)
SCHEMATIC = """.subckt FLOP VSS VDD CLK QN
NMM0 QN CLK VSS VSS nmos_lvt l=20n nfin=2 %s
NMM1 QN CLK VDD VDD pmos_lvt l=20n nfin=2
NMM2 QN CLK VDD VDD pmos_lvt l=20n nfin=2 asej={2*1.755e-16}
.ends FLOP
""" % STAMP


def test_kit_basis_counts_stamped_devices():
    basis = counter.kit_basis([("extracted", EXTRACTED)], ["FLOP"])
    assert basis == {"FLOP": ("extracted", 2, 2)}
    basis = counter.kit_basis([("cdl", SCHEMATIC)], ["FLOP"])
    assert basis == {"FLOP": ("cdl", 3, 1)}


def test_kit_basis_first_definition_wins_in_both_orders():
    sources = [("cdl", SCHEMATIC), ("extracted", EXTRACTED)]
    assert counter.kit_basis(sources, ["FLOP"])["FLOP"] == ("cdl", 3, 1)
    assert counter.kit_basis(sources[::-1], ["FLOP"])["FLOP"] == ("extracted", 2, 2)


def test_kit_basis_missing_or_empty_cell_fails():
    with pytest.raises(MeasurementError):
        counter.kit_basis([("extracted", EXTRACTED)], ["FLOP", "OTHER"])
    with pytest.raises(MeasurementError):
        counter.kit_basis([("empty", ".subckt FLOP A B\nR0 A B 1\n.ends FLOP\n")], ["FLOP"])
    with pytest.raises(MeasurementError):
        counter.kit_basis([], ["FLOP"])


# TIME STEP
def test_max_step_default_and_fixed():
    assert counter.max_step(200e-12, 50) == pytest.approx(4e-12)
    assert counter.max_step(200e-12, 50, "2") == pytest.approx(2e-12)
    assert counter.max_step(1 / 9.36e9, 50, "4") == pytest.approx(4e-12)


def test_max_step_bad_value_fails():
    with pytest.raises(MeasurementError):
        counter.max_step(200e-12, 50, "four")
    with pytest.raises(MeasurementError):
        counter.max_step(1 / 9.36e9, 50, "6")
    with pytest.raises(MeasurementError):
        counter.max_step(200e-12, 50, "-2")


# STEPS OF THE BENCH'S DECKS

def test_bench_steps(monkeypatch):
    from benches import counter as bench
    monkeypatch.delenv("HOWL_COUNTER_STEP_PS", raising=False)
    period = 1 / 5.0e9
    assert bench.time_step(period, False) == pytest.approx(4e-12)
    assert bench.time_step(1 / 7.8e9, False) == pytest.approx(period / 50 * 5.0 / 7.8)
    assert bench.time_step(1 / 7.8e9, True) == pytest.approx(4e-12)
    assert bench.time_step(period, True, bench.FULL_COUNT_STEP_PS) == pytest.approx(6e-12)


def test_bench_step_fixed_for_a_comparison(monkeypatch):
    from benches import counter as bench
    monkeypatch.setenv("HOWL_COUNTER_STEP_PS", "2")
    assert bench.time_step(1 / 5.0e9, True, bench.FULL_COUNT_STEP_PS) == pytest.approx(2e-12)
    assert bench.time_step(1 / 5.0e9, False) == pytest.approx(2e-12)
