from pathlib import Path

import numpy as np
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


def chain_table(path, strobe_rise, strobe_fall):
    """A chain deck's output with two reference cycles and the strobe at the given delays."""
    t = np.arange(0.0, 11.5e-9, 1e-12)
    references = np.array([3.5e-9, 7.5e-9])

    def pulse(start, stop):
        return np.where(np.any([(t >= r + start) & (t < r + stop) for r in references], axis=0),
                        0.7, 0.0)

    waves = {"v(refclk)": pulse(0.0, 2e-9), "v(inp)": np.where((t % 200e-12) < 100e-12, 0.7, 0.0),
             "v(pump)": pulse(0.33e-9, 1.33e-9), "v(strobe)": pulse(strobe_rise, strobe_fall)}
    columns = ["time"] + pumpchain.PROBES
    data = np.column_stack([t] + [waves.get(name, np.full(t.size, 0.3)) for name in columns[1:]])
    lines = [" ".join(columns)] + [" ".join("%.6e" % x for x in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_chain_takes_a_strobe_ahead_of_the_window(tmp_path):
    path = chain_table(tmp_path / "good.dat", 0.05e-9, 2.05e-9)
    run = pumpchain.read_chain(path, 0.7, 2, "good", 200e-12, 0)
    assert run["strobes"] - run["references"] == pytest.approx([0.05e-9] * 2, abs=2e-12)
    assert run["releases"] - run["references"] == pytest.approx([2.05e-9] * 2, abs=2e-12)


def test_read_chain_refuses_a_strobe_inside_the_window(tmp_path):
    with pytest.raises(SimulationError):
        pumpchain.read_chain(chain_table(tmp_path / "late.dat", 0.5e-9, 2.05e-9), 0.7, 2, "late",
                             200e-12, 0)
    with pytest.raises(SimulationError):
        pumpchain.read_chain(chain_table(tmp_path / "short.dat", 0.05e-9, 1.0e-9), 0.7, 2,
                             "short", 200e-12, 0)


# PUMP'S OWN ZERO

def test_zero_sigma_adds_each_device_by_its_fins():
    # 0.5 V/V on 100 fins and 2 V/V on 400 fins: 1.25 mV and 2.5 mV of 25 mV/sqrt(fins)
    sigma = pumpchain.zero_sigma({"Na": 0.5, "Nb": -2.0}, {"Na": 100, "Nb": 400})
    assert sigma == pytest.approx(np.hypot(1.25e-3, 2.5e-3), rel=1e-9)
    assert pumpchain.zero_sigma({"Na": 0.5}, {"Na": 25}) == pytest.approx(2.5e-3, rel=1e-9)


def test_zero_sigma_refuses_a_garbled_input():
    with pytest.raises(SimulationError):
        pumpchain.zero_sigma({"Na": 0.5}, {"Nb": 100})
    with pytest.raises(SimulationError):
        pumpchain.zero_sigma({}, {})
    with pytest.raises(SimulationError):
        pumpchain.zero_sigma({"Na": 0.5}, {"Na": 0})
    with pytest.raises(SimulationError):
        pumpchain.zero_sigma({"Na": np.nan}, {"Na": 100})


def test_zero_sensitivities_take_each_device_against_the_nominal(tmp_path, monkeypatch):
    # A pump whose zero moves by gain x shift for each shifted device, by code
    gains = {8: {"Nfa": 0.4, "Nso": -1.5}, 11: {"Nfa": 0.3, "Nso": -1.0}}

    def zeros(corner, netlist_text, common, codes, shifts, name, folder):
        return {code: 0.002 + sum(gains[code][device] * shift
                                  for device, shift in (shifts or {}).items())
                for code in codes}

    monkeypatch.setattr(pumpchain, "pump_zeros", zeros)
    moves = pumpchain.zero_sensitivities(None, "", 0.3, (8, 11), tmp_path, ("Nfa", "Nso"))
    for code in (8, 11):
        for device in ("Nfa", "Nso"):
            assert moves[code][device] == pytest.approx(gains[code][device], rel=1e-9)
