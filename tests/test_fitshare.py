import dataclasses
import threading
import time
from pathlib import Path

import pytest

from howl import fitshare, spice
from howl.measure import MeasurementError


def corner_at(tmp_path, bench="loop", name="ss", netlist="x1 a b cell\n"):
    project = tmp_path / "project"
    (project / "rtl").mkdir(parents=True, exist_ok=True)
    (project / "rtl" / "pllctl_pkg.sv").write_text("localparam TRIM20_RESET = 16'h1234;\n")
    (tmp_path / "netlist.sp").write_text(netlist)
    (tmp_path / "header.sp").write_text(".lib kit " + name + "\n")
    folder = tmp_path / "out" / "spec" / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.Corner(name=name, process=name, vdd=0.665, temp=100.0, rscale=1.0, cscale=1.0,
                          wireload=1.0, header=tmp_path / "header.sp",
                          netlist=tmp_path / "netlist.sp", folder=folder, seed="")
    return corner, project


def test_two_benches_share_one_store(tmp_path):
    loop, project = corner_at(tmp_path, "loop")
    model = dataclasses.replace(loop, folder=tmp_path / "out" / "spec" / "model" / "ss")
    assert fitshare.store(loop, project) == fitshare.store(model, project)
    assert fitshare.store(loop, project).parent == tmp_path / "out" / "spec" / "shared-fits"


def test_key_follows_netlist_corner_and_package(tmp_path):
    corner, project = corner_at(tmp_path)
    first = fitshare.key(corner, project)
    (tmp_path / "netlist.sp").write_text("x1 a b cell2\n")
    second = fitshare.key(corner, project)
    assert second != first
    assert fitshare.key(dataclasses.replace(corner, name="ff"), project) != second
    assert fitshare.key(dataclasses.replace(corner, wireload=2.0), project) != second
    (project / "rtl" / "pllctl_pkg.sv").write_text("localparam TRIM20_RESET = 16'h4321;\n")
    assert fitshare.key(corner, project) != second


def test_key_passes_over_comment_lines_only(tmp_path):
    corner, project = corner_at(tmp_path, netlist="* The cells of bench loop\nx1 a b cell\n")
    first = fitshare.key(corner, project)
    (tmp_path / "netlist.sp").write_text("* The cells of bench model\nx1 a b cell\n")
    assert fitshare.key(corner, project) == first
    (tmp_path / "netlist.sp").write_text("* The cells of bench model\nx1 a c cell\n")
    assert fitshare.key(corner, project) != first


def test_key_refuses_missing_netlist(tmp_path):
    corner, project = corner_at(tmp_path)
    (tmp_path / "netlist.sp").unlink()
    with pytest.raises(MeasurementError):
        fitshare.key(corner, project)


def test_job_runs_once_for_two_callers(tmp_path):
    calls, results = [], []

    def job():
        calls.append(1)
        time.sleep(0.3)
        return {"hold_slope": 2.5e9, "pump_area": -1.25e-12}, {"ktc_mv": 0.75}

    def caller():
        results.append(fitshare.once(tmp_path / "store", "detector", job))

    threads = [threading.Thread(target=caller) for _ in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert sorted(fitted for _, _, fitted in results) == [False, True]
    for found, log, _ in results:
        assert found == {"hold_slope": 2.5e9, "pump_area": -1.25e-12}
        assert log == {"ktc_mv": 0.75}


def test_failed_job_stores_nothing(tmp_path):
    def broken():
        raise MeasurementError("deck stopped")

    with pytest.raises(MeasurementError):
        fitshare.once(tmp_path, "pfd", broken)
    assert not (tmp_path / "pfd.json").exists()
    found, _, fitted = fitshare.once(tmp_path, "pfd", lambda: ({"window": 3e-11}, {}))
    assert fitted and found == {"window": 3e-11}


def test_job_with_no_number_fails(tmp_path):
    with pytest.raises(MeasurementError):
        fitshare.once(tmp_path, "pfd", lambda: ({"window": "wide"}, {}))
    with pytest.raises(MeasurementError):
        fitshare.once(tmp_path, "pfd", lambda: ({"window": float("nan")}, {}))
    assert not (tmp_path / "pfd.json").exists()


def test_garbled_store_fails(tmp_path):
    (tmp_path / "detector.json").write_text('{"found": {"hold_slope": 2.5e9}')
    with pytest.raises(MeasurementError):
        fitshare.once(tmp_path, "detector", lambda: ({}, {}))
    (tmp_path / "detector.json").write_text('{"found": {"hold_slope": 2.5e9}}')
    with pytest.raises(MeasurementError):
        fitshare.read(tmp_path / "detector.json")
    with pytest.raises(MeasurementError):
        fitshare.read(tmp_path / "none.json")
