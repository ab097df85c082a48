import pytest

from howl import spice
from howl.spice import SimulationError


def test_read_table_reads_named_columns(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a) v(b)\n0 0.1 0.2\n1e-12 0.3 0.4\n2e-12 0.5 0.6\n")
    table = spice.read_table(path, ["time", "v(b)"])
    assert list(table["v(b)"]) == [0.2, 0.4, 0.6]


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_table(tmp_path / "none.txt")


def test_read_table_refuses_garbled_line(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a)\n0 0.1\n1e-12 x\n2e-12 0.5\n")
    with pytest.raises(SimulationError):
        spice.read_table(path)


def test_read_table_refuses_short_row(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a)\n0 0.1\n1e-12\n2e-12 0.5\n")
    with pytest.raises(SimulationError):
        spice.read_table(path)


def test_read_table_refuses_absent_column(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a)\n0 0.1\n1e-12 0.2\n2e-12 0.5\n")
    with pytest.raises(SimulationError):
        spice.read_table(path, ["v(b)"])


def test_check_log_catches_aborted_transient():
    with pytest.raises(SimulationError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n")


def test_check_log_passes_clean_log():
    spice.check_log("Circuit: ring\nNo. of Data Rows : 508\n")


def test_measures_refuses_failed_measure():
    with pytest.raises(SimulationError):
        spice.measures("tdelay = failed\n", ["tdelay"])
    assert spice.measures("tdelay = 1.5e-11\n", ["tdelay"]) == {"tdelay": 1.5e-11}


def test_figure_refuses_nan():
    with pytest.raises(SimulationError):
        spice.figure("f_low_ghz", float("nan"))


def test_corner_refuses_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError):
        spice.Corner.from_env()
