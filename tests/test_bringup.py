import functools
import stat

import pytest

from howl import bringup, logicbench, modelbench
from howl.measure import MeasurementError
from howl.spice import ROOT

CASES = ROOT / "tests" / "cases"

LOCKED = {"result": 0, "locked": 1, "error_seen": 0, "band": 19, "band_seen": 19, "ptrim": 9,
          "ptrim_seen": 9, "code": 281, "waited_cycles": 1328}
FAILED = {"result": 1, "locked": 0, "error_seen": 1, "band_seen": 31, "ptrim_seen": 9,
          "waited_cycles": 464}


# READING ONE RUN
def test_lock_is_read():
    assert bringup.read_result(LOCKED, "run") == 0


def test_lock_with_the_flag_low_fails():
    with pytest.raises(MeasurementError):
        bringup.read_result(dict(LOCKED, locked=0), "run")


@pytest.mark.parametrize("key", ["band", "ptrim"])
def test_lock_with_another_code_than_the_logic_drives_fails(key):
    with pytest.raises(MeasurementError):
        bringup.read_result(dict(LOCKED, **{key: LOCKED[key] + 1}), "run")


def test_lock_without_its_codes_fails():
    figures = dict(LOCKED)
    del figures["code"]
    with pytest.raises(MeasurementError):
        bringup.read_result(figures, "run")


def test_failure_code_is_the_logic_error_code():
    assert bringup.read_result(FAILED, "run") == 1
    with pytest.raises(MeasurementError):
        bringup.read_result(dict(FAILED, error_seen=3), "run")


def test_timeout_is_a_result():
    assert bringup.read_result(dict(FAILED, result=8, error_seen=0), "run") == 8


@pytest.mark.parametrize("result", [9, 10, 7, -1])
def test_result_of_no_run_fails(result):
    with pytest.raises(MeasurementError):
        bringup.read_result(dict(FAILED, result=result, error_seen=0), "run")


def test_missing_line_fails():
    figures = dict(FAILED)
    del figures["error_seen"]
    with pytest.raises(MeasurementError):
        bringup.read_result(figures, "run")


# THE RUNS OF ONE CORNER, ON A STAND-IN HARNESS
def stand_in(tmp_path, ratio18="0", unreachable="1", status=0):
    """A script that prints what the harness prints: lock at every ratio, or `ratio18` as the
    result at N = 18, and `unreachable` when every band is made slow."""
    lock = ('echo "band = 19"; echo "ptrim = 9"; echo "code = 281"; echo "result = 0"; '
            'echo "locked = 1"; echo "error_seen = 0"')
    other = 'echo "result = %s"; echo "locked = 0"; echo "error_seen = %s"'
    script = tmp_path / "harness"
    script.write_text("""#!/bin/sh
case "$*" in
  *trim_rel=*) %s ;;
  *ratio=18*) %s ;;
  *) %s ;;
esac
echo "band_seen = 19"; echo "ptrim_seen = 9"; echo "waited_cycles = 1000"
exit %d
""" % (other % (unreachable, "0" if unreachable == "8" else unreachable),
       lock if ratio18 == "0" else other % (ratio18, "0"), lock, status))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


def test_every_ratio_locked_and_unreachable_reported(tmp_path):
    figures = bringup.bringup_runs(["+x=1"], tmp_path / "runs", stand_in(tmp_path))
    assert figures["bringup_locked"] == 1
    assert figures["bringup_unreachable"] == 1
    assert figures["bringup_lock_us_n20"] == pytest.approx(4.0)
    assert figures["bringup_band_n16"] == 19


def test_one_ratio_timed_out_is_not_locked(tmp_path):
    figures = bringup.bringup_runs(["+x=1"], tmp_path / "runs", stand_in(tmp_path, "8"))
    assert figures["bringup_locked"] == 0
    assert figures["bringup_result_n18"] == 8
    assert figures["bringup_unreachable"] == 1


@pytest.mark.parametrize("unreachable", ["8", "2", "4"])
def test_unreachable_timed_out_or_wrong_way_is_not_reported(tmp_path, unreachable):
    figures = bringup.bringup_runs(["+x=1"], tmp_path / "runs", stand_in(tmp_path, "0",
                                                                         unreachable))
    assert figures["bringup_locked"] == 1
    assert figures["bringup_unreachable"] == 0


def test_crashed_harness_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bringup.bringup_runs(["+x=1"], tmp_path / "runs", stand_in(tmp_path, status=1))


def test_missing_harness_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bringup.bringup_runs(["+x=1"], tmp_path / "runs", tmp_path / "nothing")


# KNOWN ANSWERS OF THE C CODE THROUGH THE VERILATOR HARNESS
@functools.lru_cache(maxsize=None)
def arguments(corner):
    assert bringup.BRINGUP.is_file(), "missing %s: run make model" % bringup.BRINGUP
    return tuple(logicbench.read_args(CASES / ("params_%s.args" % corner))) + ("+noise=1",
                                                                               "+seed=7")


def harness(tmp_path, name, *controls, corner="tt"):
    return modelbench.run_model(list(arguments(corner)) + list(controls), tmp_path, name,
                                bringup.BRINGUP)


LOCKS = [(ratio, corner) for corner in ("tt", "ss", "ff") for ratio in bringup.RATIOS]


@pytest.mark.parametrize("ratio, corner", LOCKS)
def test_code_locks_and_reports_the_trim_of_its_band(tmp_path, ratio, corner):
    printed = harness(tmp_path, "lock", "+job=bringup", "+ratio=%d" % ratio, "+limit=5000",
                      corner=corner)
    assert bringup.read_result(printed, "lock") == 0
    settings = modelbench.logic_settings()
    assert printed["ptrim"] == modelbench.trim_code(settings, ratio, int(printed["band"]))
    assert 32 <= printed["code"] <= 479
    assert printed["waited_cycles"] <= 2500


@pytest.mark.parametrize("shift, codes", [(-0.35, (1, 3)), (0.5, (2, 4))])
def test_code_returns_the_logic_failure_code(tmp_path, shift, codes):
    printed = harness(tmp_path, "fail", "+job=bringup", "+ratio=20", "+limit=5000",
                      "+trim_rel=%g" % shift)
    assert bringup.read_result(printed, "fail") in codes
    assert printed["locked"] == 0


def test_code_times_out_with_its_own_code(tmp_path):
    printed = harness(tmp_path, "short", "+job=bringup", "+ratio=20", "+limit=100")
    assert printed["result"] == bringup.TIMEOUT
    assert printed["waited_cycles"] == 100


def test_code_refuses_a_ratio_it_cannot_set(tmp_path):
    printed = harness(tmp_path, "ratio", "+job=bringup", "+ratio=17", "+limit=5000")
    assert printed["result"] == 9
    assert printed["waited_cycles"] == 0


@pytest.mark.parametrize("address, value", [(1, 2), (8, 256), (13, 0), (15, 0)])
def test_register_reads_reset_values_and_zero_beyond_the_map(tmp_path, address, value):
    printed = harness(tmp_path, "read", "+job=read", "+address=%d" % address)
    assert printed["result"] == 0
    assert printed["value"] == value


def test_write_keeps_only_the_listed_bits(tmp_path):
    printed = harness(tmp_path, "write", "+job=write", "+address=7", "+value=65535")
    assert printed["result"] == 0
    assert printed["value"] == 0x0F1F


@pytest.mark.parametrize("job", ["read", "write"])
def test_address_beyond_four_bits_is_refused_before_the_bus(tmp_path, job):
    printed = harness(tmp_path, job, "+job=%s" % job, "+address=16", "+value=1")
    assert printed["result"] == 10
    assert "value" not in printed
