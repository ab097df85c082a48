import numpy as np
import pytest

from howl import budget, plots
from howl.measure import MeasurementError
from howl.spice import SimulationError


# TUNING RUNS

def band_frequency(band, code):
    return 3.6e9 * (1 + 0.02 * band) * (1.1 if code == 479 else 1.0)


def write_band_runs(folder, frequency=band_frequency, table=True):
    folder.mkdir(parents=True, exist_ok=True)
    t = np.arange(0, 1.7e-9, 1e-12)
    for band in plots.BANDS:
        for code in plots.CLAMP_CODES:
            name = "b%02d_c%d" % (band, code)
            f = frequency(band, code)
            wave = 0.3 * np.sin(2 * np.pi * f * t + 0.4)
            rows = ["%.9e %.9e %.9e" % row for row in zip(t, 0.35 + wave, 0.35 - wave)]
            (folder / (name + ".dat")).write_text(" time v(p0) v(n0)\n" + "\n".join(rows) + "\n")
            (folder / (name + ".log")).write_text("Transient analysis time = 1\n")
    if table:
        lines = ["band,f_low_hz,f_high_hz"]
        lines += ["%d,%.6e,%.6e" % (b, band_frequency(b, 32), band_frequency(b, 479))
                  for b in plots.BANDS]
        (folder / "bands.csv").write_text("\n".join(lines) + "\n")


def test_clamp_frequencies_of_known_rings(tmp_path):
    write_band_runs(tmp_path / "vco")
    result = plots.clamp_frequencies(tmp_path / "vco")
    assert result[0, 0] == pytest.approx(3.6e9, rel=1e-5)
    assert result[31, 1] == pytest.approx(3.6e9 * 1.62 * 1.1, rel=1e-5)
    assert np.all(result[:, 1] > result[:, 0])


def test_clamp_frequencies_must_match_the_bench_table(tmp_path):
    swapped = lambda band, code: band_frequency(band, 479 if code == 32 else 32)
    write_band_runs(tmp_path / "vco", frequency=swapped)
    with pytest.raises(MeasurementError, match="bands.csv"):
        plots.clamp_frequencies(tmp_path / "vco")


def test_clamp_frequencies_fail_on_a_missing_or_aborted_run(tmp_path):
    write_band_runs(tmp_path / "vco", table=False)
    (tmp_path / "vco" / "b07_c479.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(SimulationError):
        plots.clamp_frequencies(tmp_path / "vco")
    (tmp_path / "vco" / "b07_c479.log").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        plots.clamp_frequencies(tmp_path / "vco")


# SETTLING DECK

DECK = """* loop
Btap0 tap0 0 V = 0.347129 + 0.34929*tanh(2.38079*sin(2*pi*(5e+09*time + v(theta) + -4.21)))
Vrun run 0 pwl(0 0 8.5e-09 0 8.501e-09 1)
"""


def test_loop_deck_gives_tap_level_frequency_and_release(tmp_path):
    (tmp_path / "loop.sp").write_text(DECK)
    middle, frequency, release = plots.loop_deck(tmp_path / "loop.sp")
    assert middle == pytest.approx(0.347129)
    assert frequency == pytest.approx(5e9)
    assert release == pytest.approx(9e-9)


def test_loop_deck_without_its_ring_fails(tmp_path):
    (tmp_path / "loop.sp").write_text(DECK.splitlines()[2] + "\n")
    with pytest.raises(MeasurementError):
        plots.loop_deck(tmp_path / "loop.sp")


# BUDGET SPECTRA

def flat_spectra(path, density, line="ring"):
    grid = np.union1d(budget.offsets(), budget.offsets(budget.RMS_LOW, budget.RMS_HIGH))
    lines = {name: np.zeros(grid.size) for name in budget.LINES}
    lines[line] = np.full(grid.size, density)
    budget.write_spectra(path, grid, lines)


def test_budget_plot_integrates_each_line_over_the_band(tmp_path, capsys):
    density = 1e-32                      # s^2/Hz
    flat_spectra(tmp_path / "spectra.csv", density, "tail_bias")
    plots.budget_plot(tmp_path / "spectra.csv", tmp_path / "budget.png")
    expected = np.sqrt(density * (budget.HIGH - budget.LOW)) * 1e12
    out = capsys.readouterr().out
    assert "plots: tail_bias %.4f ps" % expected in out
    assert "plots: ring 0.0000 ps" in out
    assert "plots: total %.4f ps" % expected in out
    assert (tmp_path / "budget.png").stat().st_size < 150e3


def test_spectra_round_trip(tmp_path):
    flat_spectra(tmp_path / "spectra.csv", 3e-33, "reference")
    frequency, lines = budget.read_spectra(tmp_path / "spectra.csv")
    assert frequency[0] == pytest.approx(budget.RMS_LOW)
    assert frequency[-1] == pytest.approx(budget.RMS_HIGH)
    assert np.all(lines["reference"] == pytest.approx(3e-33))
    assert np.all(lines["ring"] == 0)


@pytest.mark.parametrize("change", ["header", "text", "short", "negative", "order"])
def test_garbled_spectra_fail(tmp_path, change):
    path = tmp_path / "spectra.csv"
    flat_spectra(path, 1e-32)
    rows = path.read_text().splitlines()
    if change == "header":
        rows[0] = rows[0].replace("ring", "rings")
    elif change == "text":
        rows[5] = rows[5].replace(rows[5].split(",")[1], "x")
    elif change == "short":
        rows[5] = ",".join(rows[5].split(",")[:3])
    elif change == "negative":
        rows[5] = rows[5].replace(rows[5].split(",")[1], "-1e-32")
    else:
        rows[5], rows[6] = rows[6], rows[5]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError):
        budget.read_spectra(path)


def test_missing_spectra_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        budget.read_spectra(tmp_path / "spectra.csv")


# LOCK RUN

def test_lock_plot_needs_a_lock(tmp_path):
    trace = tmp_path / "lock20.txt"
    rows = ["cycle time_s error_s vp_v vi_v code band ptrim locked state"]
    rows += ["%d %.9e 1e-12 0.35 0.34 256 16 8 0 2" % (i, 4e-9 * i) for i in range(1, 60)]
    trace.write_text("\n".join(rows) + "\n")
    log = tmp_path / "lock20.log"
    log.write_text("lock_time_us = -1.0000\nlocked = 0\nband = 16\ncode = 256\n")
    with pytest.raises(MeasurementError, match="lock"):
        plots.lock_plot(trace, log, tmp_path / "lock.png")
