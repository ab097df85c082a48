import pytest

from howl.logicbench import failed_cases, parse_cases, parse_unknowns, read_args
from howl.measure import MeasurementError

RUN = """case lock_n16_tt              pass  lock 3.5 us
  divider delay + 31 ps: lock 3.859 us, locked 1
case drift_tt                 FAIL  hops 0 before and 2 after
- Verilator: $finish at 1ms
failures = 1
"""


def test_cases_read_with_their_verdicts():
    assert parse_cases(RUN) == {"lock_n16_tt": True, "drift_tt": False}


def test_count_that_disagrees_with_the_lines_fails():
    with pytest.raises(MeasurementError):
        parse_cases(RUN.replace("failures = 1", "failures = 0"))


def test_run_without_failures_line_fails():
    with pytest.raises(MeasurementError):
        parse_cases(RUN.replace("failures = 1\n", ""))


def test_run_without_cases_fails():
    with pytest.raises(MeasurementError):
        parse_cases("failures = 0\n")


def test_case_printed_twice_fails():
    with pytest.raises(MeasurementError):
        parse_cases("case a pass\ncase a pass\nfailures = 0\n")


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
        assert len(args) == 32 + 36
