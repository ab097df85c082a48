import subprocess
import sys
from pathlib import Path

import pytest

from howl import junction, spice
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


# RUN STATISTICS

USAGE = """Total iterations = 10477
Transient iterations = 6020
Transient timepoints = 1511
Accepted timepoints = 1511
Rejected timepoints = 4
Total analysis time (seconds) = 141.591
Transient analysis time = 86.8515
"""


def test_statistics_of_a_known_log():
    stats = spice.statistics(USAGE)
    assert stats["points"] == 1511 and stats["rejected"] == 4
    assert stats["per_point"] == pytest.approx(6020 / 1511)
    assert stats["op_seconds"] == pytest.approx(141.591 - 86.8515)


def test_statistics_take_the_last_block_of_a_resumed_run():
    first = USAGE.replace("6020", "3000").replace("1511", "700")
    assert spice.statistics(first + USAGE)["points"] == 1511


def test_statistics_refuse_missing_or_garbled_lines():
    with pytest.raises(SimulationError):
        spice.statistics(USAGE.replace("Transient iterations = 6020\n", ""))
    with pytest.raises(SimulationError):
        spice.statistics(USAGE.replace("= 1511\nAccepted", "= many\nAccepted"))


# KIT CELLS FROM THE CDL

CDL = """.SUBCKT LATCHx1 CLK D QN VDD VSS
MM1 QN net1 VSS VSS nmos_lvt w=81.0n l=20n nfin=3
MM2 net1 CLK VDD VDD pmos_lvt w=27n l=20n nfin=1
.ENDS
"""
EXTRACTED = """.subckt LATCHx1 VSS VDD CLK D QN
M0 VSS N_M0_g N_M0_s VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3
.ends
"""


def test_cdl_cell_takes_the_extracted_port_order():
    text = spice.cdl_cell("LATCHx1", CDL, EXTRACTED)
    lines = text.splitlines()
    assert lines[0] == ".subckt LATCHx1 VSS VDD CLK D QN"
    assert lines[1] == ("NMM1 QN net1 VSS VSS nmos_lvt l=20n nfin=3 asej={3*1.755e-16} "
                        "adej={3*1.755e-16} psej={3*6.7e-08} pdej={3*6.7e-08}")
    assert "w=" not in text.lower().replace("wireload", "")
    assert "Cwnet1 net1 VSS {0.15f*wireload*cscale}" in lines
    assert not any(line.startswith("CwQN") or line.startswith("CwCLK") for line in lines)
    assert lines[-1] == ".ends LATCHx1"


def test_cdl_cell_refuses_a_missing_cell():
    with pytest.raises(SimulationError):
        spice.cdl_cell("FLOPx9", CDL, EXTRACTED)


def test_cdl_cell_refuses_other_ports_or_models():
    with pytest.raises(SimulationError):
        spice.cdl_cell("LATCHx1", CDL, EXTRACTED.replace(" QN\n", " Q\n", 1))
    with pytest.raises(SimulationError):
        spice.cdl_cell("LATCHx1", CDL.replace("pmos_lvt", "pmos_slvt"), EXTRACTED)


def test_kit_flops_convert(tmp_path):
    if not spice.KIT_CDL.is_file():
        pytest.fail("missing %s" % spice.KIT_CDL)
    path = spice.cdl_cells(["DFFHQNx1_ASAP7_75t_L"], tmp_path)
    text = path.read_text()
    assert text.startswith(".subckt DFFHQNx1_ASAP7_75t_L VSS VDD CLK D QN\n")
    assert text.count("nmos_lvt") + text.count("pmos_lvt") == 24


# CPU TIME
BURN = "import time\nwhile time.process_time() < %g:\n    pass\n"


def test_cpu_minutes_count_a_busy_child():
    watch = spice.Stopwatch()
    before = watch.cpu_minutes()
    subprocess.run([sys.executable, "-c", BURN % 0.6], check=True)
    spent = (watch.cpu_minutes() - before) * 60.0
    assert 0.6 <= spent < 1.1


def test_cpu_minutes_skip_a_sleeping_child():
    watch = spice.Stopwatch()
    before = watch.cpu_minutes()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(1.0)"], check=True)
    assert (watch.cpu_minutes() - before) * 60.0 < 0.4
    assert watch.minutes() * 60.0 >= 1.0


def test_preamble_includes_the_netlist_with_junctions(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("M0 VSS", "N0 VSS"))
    corner = spice.Corner(name="tt", process="tt", vdd=0.7, temp=25.0, rscale=1.0, cscale=1.0,
                          wireload=1.0, header=tmp_path / "header.spice", netlist=netlist,
                          folder=tmp_path / "not" / "made", seed="")
    text = corner.preamble("* title")
    included = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert str(netlist) not in included
    stamped = Path(included[-1]).read_text()
    assert "nfin=3 asej={3*1.755e-16}" in stamped
    assert junction.missing(stamped) == []


def test_close_prints_run_minutes_last(capsys):
    spice.Stopwatch().close("%.2f")
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["cpu_minutes", "run_minutes"]


# SPARSE SOLVER AFTER KLU

def _fake_runs(monkeypatch, failure):
    decks = []

    def fake(text, name, folder):
        decks.append(text)
        if spice.KLU in text and failure:
            raise SimulationError(failure)
        return "log of %s" % name

    monkeypatch.setattr(spice, "run", fake)
    return decks


def test_sparse_retry_drops_klu_after_a_missed_operating_point(monkeypatch):
    decks = _fake_runs(monkeypatch, "deck: Error: The operating point could not be simulated")
    assert spice.run_sparse_retry("* deck\n.options klu\n.end\n", "deck", ".", "test") == "log of deck"
    assert len(decks) == 2 and spice.KLU in decks[0] and spice.KLU not in decks[1]


def test_sparse_retry_keeps_other_failures(monkeypatch):
    decks = _fake_runs(monkeypatch, "deck: Error: timestep too small")
    with pytest.raises(SimulationError):
        spice.run_sparse_retry("* deck\n.options klu\n.end\n", "deck", ".", "test")
    assert len(decks) == 1


def test_sparse_retry_runs_once_without_klu(monkeypatch):
    decks = _fake_runs(monkeypatch, "deck: Error: The operating point could not be simulated")
    assert spice.run_sparse_retry("* deck\n.end\n", "deck", ".", "test") == "log of deck"
    assert len(decks) == 1
