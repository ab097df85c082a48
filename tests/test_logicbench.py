import pytest

from howl.logicbench import expected_cases, failed_cases, parse_cases, parse_unknowns, read_args
from howl.measure import MeasurementError

RUN = """case lock_n16_tt              pass  lock 3.5 us
  divider delay + 31 ps: lock 3.859 us, locked 1
case drift_tt                 FAIL  hops 0 before and 2 after
- Verilator: $finish at 1ms
failures = 1
"""


EXPECTED = ["lock_n16_tt", "drift_tt"]


def test_cases_read_with_their_verdicts():
    assert parse_cases(RUN, EXPECTED) == {"lock_n16_tt": True, "drift_tt": False}


def test_count_that_disagrees_with_the_lines_fails():
    with pytest.raises(MeasurementError):
        parse_cases(RUN.replace("failures = 1", "failures = 0"), EXPECTED)


def test_run_without_failures_line_fails():
    with pytest.raises(MeasurementError):
        parse_cases(RUN.replace("failures = 1\n", ""), EXPECTED)


def test_run_without_cases_fails():
    with pytest.raises(MeasurementError):
        parse_cases("failures = 0\n", EXPECTED)


def test_case_printed_twice_fails():
    with pytest.raises(MeasurementError):
        parse_cases("case a pass\ncase a pass\nfailures = 0\n", ["a"])


def test_missing_expected_case_fails():
    with pytest.raises(MeasurementError, match="drift_tt"):
        parse_cases(RUN.replace("case drift_tt", "x drift_tt").replace("failures = 1",
                                                                         "failures = 0"),
                    EXPECTED)


def test_unexpected_case_fails():
    with pytest.raises(MeasurementError, match="lock_n16_tt"):
        parse_cases(RUN, ["drift_tt"])


def test_expected_cases_of_each_corner():
    typical = expected_cases("tt")
    slow = expected_cases("ss")
    assert len(typical) == len(set(typical)) == 3 + 18 + 6 + 8
    assert len(slow) == 3 + 18 + 6
    assert "drift_n16_low_vhigh_ss" in slow and "drift_n20_high_vlow_ss" in slow
    assert "band_edge_ss" in slow and "release_early_70ps_ss" in slow
    assert "phase_jump" in typical and "phase_jump" not in slow
    assert "acquisition_timeout" in typical
    short = expected_cases("ff", every_drift=False)
    assert [name for name in short if name.startswith("drift")] == ["drift_n20_mid_vlow_ff",
                                                                    "drift_n20_mid_vhigh_ff"]


def test_failure_in_either_simulator_counts_once():
    good = {"a": True, "b": True}
    bad = {"a": False, "b": True}
    assert failed_cases({("verilator", "tt"): good, ("icarus", "tt"): bad}) == ["a"]
    assert failed_cases({("verilator", "tt"): bad, ("icarus", "tt"): good}) == ["a"]
    assert failed_cases({("verilator", "tt"): bad, ("icarus", "tt"): bad}) == ["a"]


def test_different_failures_add_up():
    first = {"a": False, "b": True}
    second = {"a": True, "b": False}
    assert failed_cases({("verilator", "tt"): first, ("icarus", "tt"): second}) == ["a", "b"]


def test_case_missing_from_one_simulator_fails():
    runs = {("verilator", "ss"): {"a": True, "b": True}, ("icarus", "ss"): {"a": True}}
    assert failed_cases(runs) == ["b"]


def test_case_one_simulator_alone_runs_is_judged_by_its_list():
    runs = {("verilator", "ss"): {"a": True, "b": True}, ("icarus", "ss"): {"a": True}}
    expected = {("verilator", "ss"): ["a", "b"], ("icarus", "ss"): ["a"]}
    assert failed_cases(runs, expected) == []
    expected[("icarus", "ss")] = ["a", "b"]
    assert failed_cases(runs, expected) == ["b"]


def test_no_run_fails():
    with pytest.raises(MeasurementError):
        failed_cases({})


def test_unknowns_read_once():
    assert parse_unknowns("x\nreset_unknowns = 3\n") == 3
    with pytest.raises(MeasurementError):
        parse_unknowns("reset_unknowns = 0\nreset_unknowns = 0\n")
    with pytest.raises(MeasurementError):
        parse_unknowns("nothing here\n")


def test_parameter_file(tmp_path):
    path = tmp_path / "p.args"
    path.write_text("# from a run\n\n+band_hz_00=3.69e+09\n+cp_up=3.1e-05\n")
    assert read_args(path) == ["+band_hz_00=3.69e+09", "+cp_up=3.1e-05"]
    path.write_text("+band_hz_00=3.69e+09\nband_hz_01 4e9\n")
    with pytest.raises(MeasurementError):
        read_args(path)
    with pytest.raises(MeasurementError):
        read_args(tmp_path / "missing.args")


def test_committed_parameter_sets_read():
    for corner in ("tt", "ss", "ff"):
        args = read_args("tests/cases/params_%s.args" % corner)
        # 32 band frequencies and 40 block parameters, the drift of both diagonals and the
        # bypass shift among them
        assert len(args) == 32 + 40
        assert any(arg.startswith("+drift_cross_rel=") for arg in args)
        assert any(arg.startswith("+fast_rel=") for arg in args)
