import functools
import os
from pathlib import Path

import numpy as np
import pytest

from howl import junction, measure, rtl, spice
from howl.measure import MeasurementError, sample
from howl.spice import ROOT, SimulationError, measures, read_table

CASES = ROOT / "tests" / "cases"
VDD = 0.7
CASE_MEASURES = ["code_reset", "code_start", "code_rise", "code_fall", "code_before_up",
                 "code_up", "code_before_dn", "code_dn", "clear_time", "clamp_time",
                 "hold_first", "clear_first", "hold_release", "hold_time"]


def built(simulator):
    target = rtl.LIBRARY if simulator == "verilator" else rtl.IMAGE
    assert target.is_file(), "missing %s: run make cosim" % target


@functools.lru_cache(maxsize=None)
def case_results(simulator, folder):
    built(simulator)
    log = rtl.run_case(CASES / ("intpath_%s.sp" % simulator), folder / ("%s.log" % simulator))
    return measures(log, CASE_MEASURES)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("cosim")


# CO-SIMULATION CASES
@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_case_code_moves_the_right_way(simulator, folder):
    found = case_results(simulator, folder)
    assert found["code_reset"] == 256

    # ki of 0.5 code a cycle: 46 cycles up between the first windows, then 4.5 up and 45.5 down
    assert 20 <= found["code_rise"] - found["code_start"] <= 26
    assert -24 <= found["code_fall"] - found["code_rise"] <= -18

    # kp 8 and kf 2 codes on a ramp of -0.5 a cycle
    assert 7 <= found["code_up"] - found["code_before_up"] <= 12
    assert -12 <= found["code_dn"] - found["code_before_dn"] <= -7

    # one cycle of clear for each flag, no clamp
    assert found["clear_time"] / VDD == pytest.approx(8e-9, abs=0.5e-9)
    assert found["clamp_time"] == 0

    # hold and clear before the first clock edge; hold released on the falling edge at
    # 19 ns, the first after rst_n rises at 18 ns, and not raised again while not locked
    assert found["hold_first"] == pytest.approx(VDD, abs=0.01)
    assert found["clear_first"] == pytest.approx(VDD, abs=0.01)
    assert found["hold_release"] == pytest.approx(19.01e-9 + 50e-12 + 10e-12, abs=15e-12)
    assert found["hold_time"] == 0


def test_simulators_agree(folder):
    verilator = case_results("verilator", folder)
    icarus = case_results("icarus", folder)
    for name in CASE_MEASURES:
        assert verilator[name] == pytest.approx(icarus[name], abs=1e-3), name


# GENERATED INSTANCE
STIMULUS = """
vclk refclk 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vrst rst_n 0 pwl(0 0 18n 0 18.02n {vdd})
vcmp cmp 0 pwl(0 {vdd} 120n {vdd} 120.02n 0)
vup upflag 0 pwl(0 0 222n 0 222.02n {vdd} 230n {vdd} 230.02n 0)
vdn dnflag 0 0
"""


def generated_deck(folder, simulator, ki, kf, kp, preset, locked=0):
    code = ["code%d" % i for i in range(9)]
    text = "\n".join([
        "intpath placed by howl.rtl.instance",
        STIMULUS.format(vdd=VDD),
        rtl.instance("xint", "refclk", "rst_n", "cmp", "upflag", "dnflag", code, "clear",
                     "clamp_low", "clamp_high", ki=ki, kf=kf, kp=kp, preset=preset,
                     vdd=VDD, simulator=simulator, hold="hold", locked=locked),
        ".control",
        "set num_threads=1",
        "tran 10p 300n 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata %s %s" % (folder / ("generated_%s.txt" % simulator),
                          " ".join(code + ["clear", "clamp_high", "hold", "refclk"])),
        ".endc",
        ".end",
        ""])
    deck = folder / ("generated_%s.sp" % simulator)
    deck.write_text(text)
    return deck


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_generated_instance(simulator, folder):
    built(simulator)
    deck = generated_deck(folder, simulator, ki=255, kf=40, kp=60, preset=300 * 128)
    rtl.run_case(deck, folder / ("generated_%s.log" % simulator), cwd=folder)
    table = read_table(folder / ("generated_%s.txt" % simulator))

    # sampled mid-cycle, away from the output edges
    instants = 4e-9 * np.arange(2, 74) + 3e-9
    code = rtl.codes(table, instants, VDD)
    assert code[2] == 300

    # cmp 1 until 120 ns at 255/256 code a cycle, then cmp 0
    assert 20 <= code[29] - code[5] <= 28
    assert -28 <= code[54] - code[30] <= -20

    # up flag at 222 ns: a kick of 60 and a step of 5 codes at 237 ns, read once
    step = np.diff(code[50:65])
    assert 60 <= step.max() <= 68
    assert -65 <= step.min() <= -57
    assert 56 <= code[57] - code[55] <= 68
    # clear through reset and until hold falls, then once for the flag
    clear = sample(table["time"], table["clear"], instants) > VDD / 2
    assert np.all(clear[instants < 19e-9])
    assert np.count_nonzero(clear[instants > 20e-9]) == 1

    # hold from the bridge's first output, released on the falling edge after reset, and
    # not raised again
    hold = measure.crossings(table["time"], table["hold"], VDD / 2, "fall")
    rises = measure.crossings(table["time"], table["hold"], VDD / 2, "rise")
    assert hold.size == 1
    assert rises.size == 1 and rises[0] < 0.1e-9
    falls = measure.crossings(table["time"], table["refclk"], VDD / 2, "fall")
    assert hold[0] - falls[falls < hold[0]][-1] == pytest.approx(60e-12, abs=15e-12)
    assert 18e-9 < hold[0] < 20e-9


@pytest.mark.parametrize("simulator", rtl.SIMULATORS)
def test_generated_instance_holds_on_a_read_while_locked(simulator, folder):
    built(simulator)
    deck = generated_deck(folder, simulator, ki=255, kf=40, kp=60, preset=300 * 128, locked=1)
    rtl.run_case(deck, folder / ("locked_%s.log" % simulator), cwd=folder)
    table = read_table(folder / ("generated_%s.txt" % simulator))
    t = table["time"]

    # the up flag at 222 ns is read at 233 ns; hold follows on the next falling edge for
    # one reference period, and clear spans both
    rises = measure.crossings(t, table["hold"], VDD / 2, "rise")[1:]
    falls = measure.crossings(t, table["hold"], VDD / 2, "fall")
    assert rises.size == 1 and falls.size == 2
    assert rises[0] == pytest.approx(235.01e-9 + 60e-12, abs=15e-12)
    assert falls[1] - rises[0] == pytest.approx(4e-9, abs=10e-12)
    clear = measure.crossings(t, table["clear"], VDD / 2, "rise")
    cleared = measure.crossings(t, table["clear"], VDD / 2, "fall")
    assert clear[-1] == pytest.approx(233.01e-9 + 60e-12, abs=15e-12)
    assert cleared[-1] == pytest.approx(falls[1], abs=5e-12)


def test_instance_beside_the_kit(folder):
    # the benches' start-up file (OSDI models, hsa) and kit inverters on two code bits
    built("verilator")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"
    assert models.is_file(), "missing %s" % models
    place = folder / "kit"
    place.mkdir()
    spice.spiceinit(place)
    code = ["code%d" % i for i in range(9)]
    deck = place / "kit.sp"
    deck.write_text("\n".join([
        "intpath driving kit inverters",
        ".include %s" % models,
        ".options method=trap",
        "vdd vdd 0 %g" % VDD,
        STIMULUS.format(vdd=VDD),
        rtl.instance("xint", "refclk", "rst_n", "cmp", "upflag", "dnflag", code, "clear",
                     "clamp_low", "clamp_high", ki=255, kf=40, kp=60, preset=300 * 128,
                     vdd=VDD),
        ".subckt inverter a y vdd",
        "Nn y a 0 0 nmos_lvt nfin=2 l=20n " + junction.geometry(2),
        "Np y a vdd vdd pmos_lvt nfin=2 l=20n " + junction.geometry(2),
        "cy y 0 0.5f",
        ".ends",
        "x0 code0 y0 vdd inverter",
        "x1 code1 y1 vdd inverter",
        ".control",
        "tran 10p 80n 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata %s code0 code1 y0 y1" % (place / "kit.txt"),
        ".endc",
        ".end",
        ""]))
    rtl.run_case(deck, place / "kit.log", cwd=place)
    table = read_table(place / "kit.txt")
    instants = 4e-9 * np.arange(6, 19) + 3e-9
    for bit in ("0", "1"):
        code_bit = sample(table["time"], table["code" + bit], instants) > VDD / 2
        inverted = sample(table["time"], table["y" + bit], instants) < VDD / 2
        assert np.array_equal(code_bit, inverted)
        assert 0 < np.count_nonzero(code_bit) < instants.size


# FAILURES THAT MUST BE CAUGHT
def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl, "LIBRARY", tmp_path / "intpath.so")
    with pytest.raises(SimulationError, match="make cosim"):
        rtl.model_line("logic", "verilator")


def one_bit_deck(folder, model):
    deck = folder / "one_bit.sp"
    deck.write_text("\n".join([
        "d_cosim with one input and one output",
        ".model logic d_cosim %s delay=10p" % model,
        ".model to_logic adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p",
        "vclk clk 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)",
        "ain [clk] [dclk] to_logic",
        "alogic [dclk] [dout] logic",
        ".control",
        "tran 10p 20n",
        ".endc",
        ".end", ""]))
    return deck


@pytest.mark.parametrize("model", ['simulation="{folder}/absent.so"',
                                   'simulation="ivlng" sim_args=["{folder}/absent.vvp"]'])
def test_run_without_library_fails(tmp_path, model):
    deck = one_bit_deck(tmp_path, model.format(folder=tmp_path))
    with pytest.raises(SimulationError, match="absent"):
        rtl.run_case(deck, tmp_path / "missing.log", cwd=tmp_path)


def test_cosim_files():
    text = '.model a d_cosim simulation="build/x.so"\n.model b d_cosim simulation="ivlng" ' \
           'sim_args=["build/y.vvp"]\n'
    assert rtl.cosim_files(text) == ["build/x.so", "build/y.vvp"]


def test_wrong_bit_count_fails(tmp_path):
    built("verilator")
    deck = one_bit_deck(tmp_path, 'simulation="%s"' % rtl.LIBRARY)
    with pytest.raises(SimulationError, match="mismatched"):
        rtl.run_case(deck, tmp_path / "count.log", cwd=tmp_path)


def test_unknown_simulator_fails():
    with pytest.raises(ValueError):
        rtl.model_line("logic", "nosim")


# BUS ORDER
@pytest.mark.parametrize("locked", [0, 1])
def test_input_order(locked):
    nets = rtl.input_nets("c", "r", "m", "u", "d", ki=1, kf=2, kp=128, preset=0x8001,
                          one="1", zero="0", locked=locked)
    assert len(nets) == 46
    assert nets[0] == "1" and nets[15] == "1" and nets[1:15] == ["0"] * 14
    assert nets[16] == str(locked)
    assert nets[17:25] == list("10000000")
    assert nets[25:33] == list("00000010")
    assert nets[33:41] == list("00000001")
    assert nets[41:] == ["d", "u", "m", "r", "c"]


def test_input_order_keeps_locked_low_by_default():
    assert rtl.input_nets("c", "r", "m", "u", "d", ki=0, kf=0, kp=0, preset=0,
                          one="1", zero="0")[16] == "0"


def test_output_order():
    nets = rtl.output_nets("x")
    assert len(nets) == 13
    assert nets[0] == "x_hold" and nets[1] == "x_clamp_high" and nets[3] == "x_clear"
    assert nets[4] == "x_code8" and nets[-1] == "x_code0"


def test_instance_places_hold_on_a_net():
    code = ["code%d" % i for i in range(9)]
    arguments = ("xint", "refclk", "rst_n", "cmp", "upflag", "dnflag", code, "clear",
                 "clamp_low", "clamp_high")
    settings = dict(ki=1, kf=1, kp=1, preset=0, vdd=VDD)
    built("verilator")
    default = rtl.instance(*arguments, **settings)
    named = rtl.instance(*arguments, hold="pfd_hold", **settings)
    assert "clamp_high xint_hold] xint_out" in default.replace("\n+ ", " ")
    assert "clamp_high pfd_hold] xint_out" in named.replace("\n+ ", " ")


@pytest.mark.parametrize("field, value", [("ki", 256), ("kf", -1), ("kp", 1.5),
                                          ("preset", 1 << 16), ("preset", True),
                                          ("locked", 2), ("locked", True)])
def test_settings_out_of_range_fail(field, value):
    settings = dict(ki=1, kf=1, kp=1, preset=0, locked=0)
    settings[field] = value
    with pytest.raises(ValueError):
        rtl.input_nets("c", "r", "m", "u", "d", one="1", zero="0", **settings)


# CODE READ-BACK
def code_table(value, vdd=VDD, spoil=None):
    time = np.linspace(0, 10e-9, 11)
    table = {"time": time}
    for i in range(9):
        table["code%d" % i] = np.full(time.size, vdd * ((value >> i) & 1))
    if spoil is not None:
        table["code%d" % spoil][:] = vdd / 2
    return table


@pytest.mark.parametrize("value", [0, 1, 256, 0b101010101, 300, 511])
def test_codes_known_answer(value):
    assert list(rtl.codes(code_table(value), [2e-9, 5e-9], VDD)) == [value, value]


def test_codes_bit_order():
    # 300 with its bits reversed reads 105, so a swapped bus cannot pass
    assert rtl.codes(code_table(300), [1e-9], VDD)[0] == 300
    assert rtl.codes(code_table(int("{:09b}".format(300)[::-1], 2)), [1e-9], VDD)[0] == 105


def test_codes_scale_with_vdd():
    assert rtl.codes(code_table(300, vdd=0.665), [1e-9], 0.665)[0] == 300
    with pytest.raises(MeasurementError):
        rtl.codes(code_table(300, vdd=0.7), [1e-9], 1.4)


def test_codes_unknown_bit_fails():
    with pytest.raises(MeasurementError, match="code4"):
        rtl.codes(code_table(300, spoil=4), [1e-9], VDD)


def test_codes_missing_column_fails():
    table = code_table(300)
    del table["code8"]
    with pytest.raises(MeasurementError, match="code8"):
        rtl.codes(table, [1e-9], VDD)


def test_codes_outside_waveform_fails():
    with pytest.raises(MeasurementError):
        rtl.codes(code_table(300), [20e-9], VDD)


# LOG CHECK
@pytest.mark.parametrize("line", [
    "Instance: alogic   Message: d_cosim failed to load simulation binary absent.so.",
    "Cannot open shared library absent.so: cannot open shared object file",
    "absent.vvp: Unable to open input file.",
    "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 1/46.",
])
def test_cosim_log_failures(line):
    with pytest.raises(SimulationError):
        rtl.check_cosim_log("Circuit: intpath\n%s\nNo. of Data Rows : 2068\n" % line)


def test_cosim_log_clean():
    rtl.check_cosim_log("Circuit: intpath\nReducing trtol to 1 for xspice 'A' devices\n"
                        "No. of Data Rows : 2068\n")


@pytest.mark.parametrize("preset, held", [(300 * 128, 300), (500 * 128, 479), (10 * 128, 32)])
def test_code_holds_preset_from_first_instant(folder, preset, held):
    built("verilator")
    deck = generated_deck(folder, "verilator", ki=255, kf=40, kp=60, preset=preset)
    rtl.run_case(deck, folder / "preset.log", cwd=folder)
    table = read_table(folder / "generated_verilator.txt")
    # before the first clock edge at 1 ns, and through the reset
    code = rtl.codes(table, np.array([0.5e-9, 10e-9, 18e-9]), VDD)
    assert list(code) == [held] * 3
