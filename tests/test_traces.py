import pytest

from howl import traces
from howl.measure import MeasurementError

HEADER = "cycle time_s error_s code band\n"


def write(path, rows):
    path.write_text(HEADER + "".join(rows))
    return path


def test_a_last_digit_apart_agrees(tmp_path):
    first = write(tmp_path / "a", ["1 8.0e-09 -5.759968e-14 301 22\n"])
    second = write(tmp_path / "b", ["1 8.0e-09 -5.759967e-14 301 22\n"])
    assert traces.differences(first, second) == []


@pytest.mark.parametrize("row", ["1 8.0e-09 -5.759968e-14 302 22\n", "1 8.0e-09 -5.7600e-14 301 22\n",
                                 "1 8.0e-09 5.759968e-14 301 22\n", "2 8.0e-09 -5.759968e-14 301 22\n"])
def test_a_code_a_real_or_a_sign_apart_differs_in_both_orders(tmp_path, row):
    first = write(tmp_path / "a", ["1 8.0e-09 -5.759968e-14 301 22\n"])
    second = write(tmp_path / "b", [row])
    assert len(traces.differences(first, second)) == 1
    assert len(traces.differences(second, first)) == 1


def test_missing_short_or_garbled_traces_fail(tmp_path):
    first = write(tmp_path / "a", ["1 8.0e-09 -5.759968e-14 301 22\n"])
    with pytest.raises(MeasurementError):
        traces.differences(first, tmp_path / "absent")
    with pytest.raises(MeasurementError):
        traces.differences(first, write(tmp_path / "b", []))
    with pytest.raises(MeasurementError):
        traces.differences(first, write(tmp_path / "c", ["1 8.0e-09 x 301 22\n"]))
    with pytest.raises(MeasurementError):
        traces.differences(first, write(tmp_path / "d", ["1 8.0e-09 301 22\n"]))
