import numpy as np
import pytest

from howl import acquisition
from howl.measure import MeasurementError


def table(start=4.0e9, step=1.02):
    return {"band_hz_%02d" % band: start * step ** band for band in range(32)}


def test_starts_pick_the_nearest_band_and_both_offsets():
    parameters = table()
    band, offsets = acquisition.starts(parameters)
    frequencies = [parameters["band_hz_%02d" % b] for b in range(32)]
    assert band == int(np.argmin(np.abs(np.array(frequencies) - 5.0e9)))
    f = frequencies[band]
    assert offsets["slow"] == pytest.approx(4.9e9 / f - 1.0)
    assert offsets["fast"] == pytest.approx(5.1e9 / f - 1.0)
    assert offsets["slow"] < offsets["fast"]


def test_band_table_must_be_whole_and_rising():
    parameters = table()
    del parameters["band_hz_07"]
    with pytest.raises(MeasurementError):
        acquisition.band_table(parameters)
    parameters = table()
    parameters["band_hz_10"] = parameters["band_hz_09"]
    with pytest.raises(MeasurementError):
        acquisition.band_table(parameters)


def fake_model(results):
    calls = []

    def run(arguments, folder, name):
        calls.append((name, arguments))
        return dict(results[name])

    return run, calls


def arguments(parameters, **controls):
    return controls


def test_offset_locks_report_each_side(tmp_path):
    run, calls = fake_model({"offset_slow": {"locked": 1, "lock_time_us": 6.5},
                             "offset_fast": {"locked": 1, "lock_time_us": 3.25}})
    band, times = acquisition.offset_locks(table(), tmp_path, run, arguments)
    assert times == {"slow": 6.5, "fast": 3.25}
    sent = dict(calls)
    assert sent["offset_slow"]["band_override"] == band
    assert float(sent["offset_slow"]["trim_rel"]) < float(sent["offset_fast"]["trim_rel"])


@pytest.mark.parametrize("result", [{"locked": 0, "lock_time_us": -1},
                                    {"locked": 1},
                                    {"lock_time_us": 4.0}])
def test_offset_locks_fail_without_a_lock(tmp_path, result):
    run, _ = fake_model({"offset_slow": result,
                         "offset_fast": {"locked": 1, "lock_time_us": 3.0}})
    with pytest.raises(MeasurementError):
        acquisition.offset_locks(table(), tmp_path, run, arguments)
