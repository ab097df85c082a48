import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from howl import quad
from howl.measure import MeasurementError

FREQUENCY = 5e9
PERIOD = 1 / FREQUENCY
LEVEL = 0.35


def clock(t, delay, duty=0.5, edge=15e-12, high=0.7):
    """Trapezoidal clock whose rising edge crosses mid-swing at delay, modulo a period."""
    phase = ((t - delay + edge / 2) / PERIOD) % 1.0
    rise = edge / PERIOD
    v = np.where(phase < rise, phase / rise,
                 np.where(phase < duty, 1.0,
                          np.where(phase < duty + rise, 1.0 - (phase - duty) / rise, 0.0)))
    return high * v


def pins(skews=(0, 0, 0, 0), duties=(0.5, 0.5, 0.5, 0.5), stop=2e-9, step=0.1e-12):
    """The four clock pins, each skewed from its ideal quadrature position by degrees."""
    t = np.arange(0.0, stop, step)
    waves = [clock(t, PERIOD * (k * 90 + skew) / 360, duty)
             for k, (skew, duty) in enumerate(zip(skews, duties))]
    return t, waves


# PHASE SPACING

def test_ideal_quadrature_gives_ninety_degrees():
    t, waves = pins()
    assert quad.spacings(t, waves, LEVEL) == pytest.approx([90, 90, 90, 90], abs=0.01)


def test_known_skew_on_ck90():
    t, waves = pins(skews=(0, 2.0, 0, 0))
    assert quad.spacings(t, waves, LEVEL) == pytest.approx([92, 88, 90, 90], abs=0.01)


def test_known_skew_on_ck270():
    t, waves = pins(skews=(0, 0, 0, -3.0))
    assert quad.spacings(t, waves, LEVEL) == pytest.approx([90, 90, 87, 93], abs=0.01)


@pytest.mark.parametrize("skews, expected", [((0, 2.0, 0, -3.0), 3.0), ((0, 3.0, 0, -2.0), 3.0),
                                              ((1.5, 0, 0, 0), 1.5), ((0, 0, 0, 1.5), 1.5)])
def test_worst_is_picked_whichever_pin_carries_it(skews, expected):
    t, waves = pins(skews=skews)
    spacing = quad.spacings(t, waves, LEVEL)
    duty = quad.pin_duties(t, waves, LEVEL)
    assert quad.worst([spacing], [duty])["phase_error_deg"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 3), (0, 2), (2, 3)])
def test_two_pins_exchanged_are_caught(first, second):
    t, waves = pins(skews=(0, 1.0, 0, 0))
    waves[first], waves[second] = waves[second], waves[first]
    with pytest.raises(MeasurementError):
        quad.spacings(t, waves, LEVEL)


def test_inverted_pin_is_caught():
    t, waves = pins()
    waves[1] = 0.7 - waves[1]
    with pytest.raises(MeasurementError):
        quad.spacings(t, waves, LEVEL)


def test_truncated_pin_fails():
    t, waves = pins()
    waves[2] = np.where(t > 1.2e-9, 0.0, waves[2])
    with pytest.raises(MeasurementError):
        quad.spacings(t, waves, LEVEL)


def test_truncated_run_fails():
    t, waves = pins(stop=0.7e-9)
    with pytest.raises(MeasurementError):
        quad.spacings(t, waves, LEVEL)


def test_pins_of_unequal_length_fail():
    t, waves = pins()
    waves[3] = waves[3][:-100]
    with pytest.raises(MeasurementError):
        quad.spacings(t, waves, LEVEL)


def test_three_pins_fail():
    t, waves = pins()
    with pytest.raises(MeasurementError):
        quad.spacings(t, waves[:3], LEVEL)


def test_even_count_cancels_alternate_periods():
    t, waves = pins(stop=1.25e-9)
    # ck90 one degree late in every other period, as a divide-by-2 load makes it
    late = (np.floor((t - PERIOD / 8) / PERIOD) % 2) * PERIOD / 360
    waves[1] = clock(t - late, PERIOD / 4)
    assert quad.spacings(t, waves, LEVEL, even=True)[0] == pytest.approx(90.5, abs=0.01)
    assert quad.spacings(t, waves, LEVEL, even=False)[0] == pytest.approx(90.6, abs=0.01)


# DUTY

def test_known_duties():
    t, waves = pins(duties=(0.48, 0.5, 0.53, 0.5))
    assert quad.pin_duties(t, waves, LEVEL) == pytest.approx([48, 50, 53, 50], abs=0.02)
    assert quad.pin_duties(t, waves, LEVEL, even=True) == pytest.approx([48, 50, 53, 50], abs=0.02)


def test_inverted_pin_gives_the_complement():
    t, waves = pins(duties=(0.48, 0.5, 0.5, 0.5))
    waves[0] = 0.7 - waves[0]
    assert quad.pin_duties(t, waves, LEVEL)[0] == pytest.approx(52, abs=0.02)


def test_duty_of_a_truncated_pin_fails():
    t, waves = pins()
    waves[3] = np.where(t > 0.5e-9, 0.7, waves[3])
    with pytest.raises(MeasurementError):
        quad.pin_duties(t, waves, LEVEL)


# SETTLING

def test_settled_run_gives_its_last_two_windows():
    t, waves = pins(skews=(0, 1.0, 0, 0), stop=3e-9)
    spacing, duty = quad.settled(t, waves, LEVEL, 1e-9)
    assert spacing == pytest.approx([91, 89, 90, 90], abs=0.01)
    assert duty == pytest.approx([50, 50, 50, 50], abs=0.02)


def test_moving_pin_is_refused():
    t, waves = pins(stop=3e-9)
    # ck90 slides by 1 degree over the run
    waves[1] = clock(t, PERIOD * (90 + 1.0 * t / 3e-9) / 360)
    with pytest.raises(MeasurementError):
        quad.settled(t, waves, LEVEL, 1e-9)


def test_short_run_is_refused():
    t, waves = pins(stop=1.5e-9)
    with pytest.raises(MeasurementError):
        quad.settled(t, waves, LEVEL, 1e-9)


# WORST OF THE RUN

def test_worst_over_runs_in_both_orders():
    small = [90.5, 89.5, 90, 90]
    large = [90, 90, 88.0, 92.0]
    duty_low = [49, 50, 50, 50]
    duty_high = [50, 51.5, 50, 50]
    for spacing_runs, duty_runs in (([small, large], [duty_low, duty_high]),
                                    ([large, small], [duty_high, duty_low])):
        result = quad.worst(spacing_runs, duty_runs)
        assert result["phase_error_deg"] == pytest.approx(2.0)
        assert result["phase_error_rms_deg"] == pytest.approx(np.sqrt((0.5 + 8) / 8))
        assert result["duty_min_pct"] == pytest.approx(49)
        assert result["duty_max_pct"] == pytest.approx(51.5)


def test_worst_refuses_garbled_runs():
    with pytest.raises(MeasurementError):
        quad.worst([], [])
    with pytest.raises(MeasurementError):
        quad.worst([[90, 90, 90]], [[50, 50, 50]])
    with pytest.raises(MeasurementError):
        quad.worst([[90, 90, 90, 91]], [[50, 50, 50, 50]])
    with pytest.raises(MeasurementError):
        quad.worst([[90, 90, 90, np.nan]], [[50, 50, 50, 50]])


# MISMATCH

NETLIST = """.subckt qbuf vdd vss in out
Cc in x 40f
N1p y x vdd vdd pmos_lvt l=20n nfin=11
N1n y x vss vss nmos_lvt l=20n
+ nfin=12
.ends qbuf
.subckt other a b
N9 a b a a nmos_lvt l=20n nfin=1
.ends other
.subckt bank vdd tail g
Nb tail g vdd vdd pmos_lvt l=40n nfin=280
Nm g g vdd vdd pmos_lvt l=40n nfin=4
.ends bank
"""


def test_devices_of_one_subcircuit():
    assert quad.subcircuit_devices(NETLIST, "qbuf") == [("n1p", 11, "y", "vdd"),
                                                        ("n1n", 12, "y", "vss")]


def test_devices_on_a_net():
    assert [d[0] for d in quad.subcircuit_devices(NETLIST, "bank", "tail")] == ["nb"]


def test_missing_subcircuit_fails():
    with pytest.raises(MeasurementError):
        quad.subcircuit_devices(NETLIST, "ring")


def test_device_without_fins_fails():
    with pytest.raises(MeasurementError):
        quad.subcircuit_devices(".subckt qbuf a b\nN1 a b a a nmos_lvt l=20n\n.ends\n", "qbuf")


def test_offsets_scale_with_fins_and_repeat_with_seed():
    devices = [("n.x%d.n1" % k, 1 if k % 2 else 100) for k in range(4000)]
    first = quad.threshold_offsets(devices, 7)
    again = quad.threshold_offsets(devices, 7)
    other = quad.threshold_offsets(devices, 8)
    assert first == again
    assert first != other
    one = np.array([first[path] for path, fins in devices if fins == 1])
    hundred = np.array([first[path] for path, fins in devices if fins == 100])
    assert np.std(one) == pytest.approx(25e-3, rel=0.06)
    assert np.std(hundred) == pytest.approx(2.5e-3, rel=0.06)


def test_alter_lines():
    assert quad.alter_lines({"n.xq0.n1p": 1.5e-3}) == ["alter @n.xq0.n1p[delvtrand]=0.0015"]


# OPERATING POINT OF A LOG

LOG = """Using KLU as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vddr                                       0.7
xbank.pa                              0.412345
n.xbank.nt1#di                          0.5
vvp#branch                            -1.2e-06
tail                                  0.291

 Reference value :  0.00000e+00
"""


def test_initial_solution_reads_node_voltages():
    assert quad.initial_solution(LOG) == {"vddr": 0.7, "xbank.pa": 0.412345, "tail": 0.291}


@pytest.mark.parametrize("log", ["Using KLU as Direct Linear Solver\n",
                                 LOG.split("vddr")[0]])
def test_log_without_a_solution_fails(log):
    with pytest.raises(MeasurementError):
        quad.initial_solution(log)


# SEED RUNS THAT MISS THE OPERATING POINT WITH KLU

def quad_bench(monkeypatch, tmp_path, failures):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from benches import quad as quad_bench_module
    from howl import spice
    bodies = []

    def run_started(corner, folder, name, body, **options):
        bodies.append(body)
        if failures:
            raise spice.SimulationError(failures.pop(0))
        return "log"

    monkeypatch.setattr(quad_bench_module.pllbench, "run_started", run_started)
    monkeypatch.setattr(quad_bench_module.spice, "describe", lambda *arguments: "")
    monkeypatch.setattr(quad_bench_module.spice, "read_table", lambda *arguments: {})
    monkeypatch.setattr(quad_bench_module, "oscillator",
                        lambda *arguments: "deck\n.options klu\nlines\n")
    corner = type("Corner", (), {"vdd": 0.7})()
    return quad_bench_module.Bench(corner, tmp_path), bodies, spice.SimulationError


def test_a_missed_operating_point_runs_again_without_klu(monkeypatch, tmp_path):
    bench, bodies, _ = quad_bench(monkeypatch, tmp_path, [
        "seed09: Error: The operating point could not be simulated successfully."])
    bench.run("seed09", 27, 304, 1e-9, [])
    assert len(bodies) == 2
    assert ".options klu" in bodies[0] and ".options klu" not in bodies[1]


def test_other_failures_and_a_second_miss_stand(monkeypatch, tmp_path):
    bench, bodies, error = quad_bench(monkeypatch, tmp_path, ["seed01: timestep too small"])
    with pytest.raises(error, match="timestep"):
        bench.run("seed01", 27, 304, 1e-9, [])
    assert len(bodies) == 1
    bench, bodies, error = quad_bench(monkeypatch, tmp_path, [
        "seed02: operating point could not", "seed02: operating point could not"])
    with pytest.raises(error):
        bench.run("seed02", 27, 304, 1e-9, [])
    assert len(bodies) == 2


def test_a_seed_tries_its_starts_in_turn_before_the_sparse_solver(monkeypatch, tmp_path):
    missed = "Error: The operating point could not be simulated successfully."
    bench, bodies, _ = quad_bench(monkeypatch, tmp_path, [missed, missed])
    module = sys.modules["benches.quad"]
    monkeypatch.setattr(module, "oscillator", lambda *arguments: "deck\n.options klu\n"
                        + "\n".join(arguments[-1]) + "\n")
    chosen = []
    stub = module.pllbench.run_started
    monkeypatch.setattr(module.pllbench, "run_started", lambda *arguments, **options:
                        chosen.append(options.get("only")) or stub(*arguments, **options))
    bench.run("seed07", 23, 264, 1e-9, [], presets=[".ic v(p0)=0.3"],
              tries=(({0}, ()), ({2}, [".nodeset v(tail)=0.29"])))
    assert chosen == [{0}, {2}, None]
    assert ".nodeset" not in bodies[0] and ".nodeset v(tail)=0.29" in bodies[1]
    assert ".options klu" not in bodies[2] and ".nodeset" not in bodies[2]
    assert all(".ic v(p0)=0.3" in body for body in bodies)
