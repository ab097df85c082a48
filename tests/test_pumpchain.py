from pathlib import Path

import pytest

from howl import pumpchain, spice
from howl.spice import SimulationError


def corner(folder):
    (folder / "cells.sp").write_text("* no cells\n")
    return spice.Corner(name="ff", process="ff", vdd=0.735, temp=0.0, rscale=1.0, cscale=1.0,
                        wireload=1.0, header=Path("header.spice"), netlist=folder / "cells.sp",
                        folder=folder, seed="")


def fake_runs(monkeypatch, failures):
    """spice.run raises the given messages in turn, then passes; returns the decks it saw."""
    decks = []

    def run(text, name, folder):
        decks.append(text)
        if len(decks) <= len(failures):
            raise SimulationError("%s: %s" % (name, failures[len(decks) - 1]))
        return ""

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(pumpchain, "read_chain", lambda *args: {"read": True})
    return decks


COLLAPSE = "doAnalyses: TRAN:  Timestep too small; time = 3.95e-08: trouble with node \"refclk\""


def test_collapsed_trap_reruns_with_gear_quietly(tmp_path, monkeypatch, capsys):
    decks = fake_runs(monkeypatch, [COLLAPSE])
    result = pumpchain.run_chain(corner(tmp_path), "", [-2e-12, 2e-12], "pump20", 0.3)
    assert result == {"read": True}
    assert len(decks) == 2
    assert ".options method=gear" not in decks[0]
    assert ".options method=gear" in decks[1]
    printed = capsys.readouterr().out
    assert "pump20" in printed and "gear" in printed
    for words in ("timestep too small", "simulation(s) aborted", "error:"):
        assert words not in printed.lower()


def test_trap_that_runs_is_not_repeated(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, [])
    pumpchain.run_chain(corner(tmp_path), "", [-2e-12, 2e-12], "pump20", 0.3)
    assert len(decks) == 1
    assert ".options method=gear" not in decks[0]


def test_other_failures_and_a_collapsed_gear_run_fail(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["Error: no such vector v(cmp)"])
    with pytest.raises(SimulationError, match="no such vector"):
        pumpchain.run_chain(corner(tmp_path), "", [-2e-12, 2e-12], "pump20", 0.3)
    assert len(decks) == 1
    decks = fake_runs(monkeypatch, [COLLAPSE, COLLAPSE])
    with pytest.raises(SimulationError, match="Timestep too small"):
        pumpchain.run_chain(corner(tmp_path), "", [-2e-12, 2e-12], "pump20", 0.3)
    assert len(decks) == 2


CELL = """.subckt cellx vdd vss a b
Nina da a tl vss nmos_lvt nfin=64 l=20n $ pair
Ninb db b tl vss nmos_lvt nfin=64 l=20n
Ntl tl ck vss vss nmos_lvt nfin=8 l=20n
Cwa da vss {0.15f*wireload*cscale}
.ends cellx
"""


def test_shifted_cell_writes_each_shift_once_and_renames():
    text = pumpchain.shifted_cell(CELL, "cellx", {"Nina": 2e-3, "Ntl": -1e-3}, "cellx_s1")
    assert text.startswith(".subckt cellx_s1 ") and text.rstrip().endswith(".ends cellx_s1")
    assert "nfin=64 l=20n delvtrand=0.002" in text and "nfin=8 l=20n delvtrand=-0.001" in text
    assert text.count("delvtrand") == 2


def test_shifted_cell_missing_device_fails():
    with pytest.raises(SimulationError):
        pumpchain.shifted_cell(CELL, "cellx", {"Nlna": 2e-3}, "cellx_s1")
    with pytest.raises(SimulationError):
        pumpchain.shifted_cell(CELL, "celly", {"Nina": 2e-3}, "celly_s1")


def test_device_fins_reads_every_finfet():
    assert pumpchain.device_fins(CELL) == {"Nina": 64, "Ninb": 64, "Ntl": 8}
    with pytest.raises(SimulationError):
        pumpchain.device_fins(".subckt empty a\nR1 a 0 1k\n.ends empty\n")
