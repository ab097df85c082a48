"""Figures of the datasheet, each drawn from a simulation's saved output."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from howl import budget, measure, spice, transfer, vco
from howl.measure import MeasurementError
from howl.spice import SimulationError

CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
DPI = 110
SIZE = (6.4, 3.6)

# TUNING
BANDS = range(32)
CLAMP_CODES = (32, 479)
RING_SETTLE = 0.6e-9          # as the vco bench: first counted edge, least periods, drift
RING_LEAST = 3
RING_DRIFT = 2e-3
TABLE_AGREEMENT = 1e-5        # relative, against the bench's own bands.csv

# SETTLING RUN
LOOP_VECTORS = ["v(refclk)", "v(tap0)", "v(holdp)", "v(holdn)", "v(rst_n)"]
LINEAR = 0.15                 # V, the settling bench's linear range of the held difference
LAST = 40
FIGURE_AGREEMENT = 0.01e-12   # s, against the figures that the bench printed


def figure_lines(path):
    """name = number lines of a bench's command.log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing %s" % path)
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    print("plots: wrote %s (%d bytes)" % (path, path.stat().st_size))


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# TUNING CURVES

def clamp_frequencies(folder):
    """Ring frequency at each band and clamp code, from the vco bench's saved runs of one corner.

    The frequencies are measured as the bench measures them, and must match its bands.csv.
    """
    folder = Path(folder)
    result = np.zeros((len(BANDS), len(CLAMP_CODES)))
    for band in BANDS:
        for column, code in enumerate(CLAMP_CODES):
            name = "b%02d_c%d" % (band, code)
            log = folder / (name + ".log")
            if not log.is_file():
                raise MeasurementError("missing %s" % log)
            spice.check_log(log.read_text(errors="replace"), name)
            table = spice.read_table(folder / (name + ".dat"), ["v(p0)", "v(n0)"])
            result[band, column] = vco.settled_frequency(
                table["time"], table["v(p0)"] - table["v(n0)"], RING_SETTLE, least=RING_LEAST,
                tolerance=RING_DRIFT)
    bands = folder / "bands.csv"
    if bands.is_file():
        saved = np.loadtxt(bands, delimiter=",", skiprows=1)
        if saved.shape != (len(BANDS), 3) or np.any(
                np.abs(saved[:, 1:] / result - 1) > TABLE_AGREEMENT):
            raise MeasurementError("%s differs from the frequencies of the saved runs" % bands)
    return result


def tuning_plot(runs, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folder in runs:
        frequency = clamp_frequencies(folder) / 1e9
        colour = CORNER_COLOURS.get(corner, "black")
        axes.fill_between(list(BANDS), frequency[:, 0], frequency[:, 1], color=colour, alpha=0.18)
        axes.plot(list(BANDS), frequency[:, 0], color=colour, lw=1.2, label="%s, code 32" % corner)
        axes.plot(list(BANDS), frequency[:, 1], color=colour, lw=1.2, ls="--",
                  label="%s, code 479" % corner)
        print("plots: %s bands 0 to 31 span %.3f to %.3f GHz"
              % (corner, frequency[0, 0], frequency[-1, 1]))
    for target in (4.0, 4.5, 5.0):
        axes.axhline(target, color="grey", lw=0.6, ls=":")
    axes.set_xlabel("band")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_xlim(0, 31)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper left")
    save(figure, out)


# LOCK TRANSIENT OF THE MODEL

STATES = ("IDLE", "START", "SEARCH", "HOP", "FREQ", "SETTLE", "PHASE", "LOCK", "FAIL")
LOCK_RATIO = 20
LOCK_SEED = 1                 # the model bench's seed, to which it adds the ratio
CODE_MEAN = 16                # cycles, the running mean that shows the DAC's mean code


def lock_run(parameters, folder, ratio=LOCK_RATIO, binary=None):
    """The model's lock run with seeded noise, as the model bench makes it at the ratio, with a
    trace; returns the trace and the log."""
    from howl import modelbench
    from howl.logicbench import read_args

    folder = Path(folder)
    name = "lock%d" % ratio
    arguments = read_args(parameters) + [
        "+mode=lock", "+ratio=%d" % ratio, "+noise=1", "+seed=%d" % (LOCK_SEED + ratio),
        "+cycles=%d" % modelbench.LOCK_CYCLES, "+trace=%s.txt" % name]
    modelbench.run_model(arguments, folder, name, binary or modelbench.MODEL)
    return folder / (name + ".txt"), folder / (name + ".log")


def lock_plot(trace_path, log_path, out):
    trace = transfer.read_trace(trace_path)
    figures = figure_lines(log_path)
    if figures.get("locked") != 1 or "lock_time_us" not in figures:
        raise MeasurementError("%s: the model did not report a lock" % log_path)
    # The harness reads other registers after its last cycle, so the last row's state is not one.
    trace = {name: column[:-1] for name, column in trace.items()}
    locked = np.nonzero(trace["locked"] == 1)[0]
    if locked.size == 0 or trace["time_s"].size < 2 * CODE_MEAN:
        raise MeasurementError("%s: no locked cycle in the trace" % trace_path)
    t = trace["time_s"] * 1e6
    code_mean = np.convolve(trace["code"], np.ones(CODE_MEAN) / CODE_MEAN, mode="valid")
    mean_time = t[CODE_MEAN // 2:CODE_MEAN // 2 + code_mean.size]

    plt = pyplot()
    figure, axes = plt.subplots(4, 1, figsize=(6.4, 6.0), sharex=True,
                                gridspec_kw={"height_ratios": (1.3, 1, 1, 1.2)})
    axes[0].step(t, trace["state"], where="post", color="tab:grey")
    axes[0].set_yticks(range(len(STATES) - 1), STATES[:-1], fontsize=7)
    axes[0].set_ylabel("state")
    axes[1].step(t, trace["band"], where="post", color="tab:blue")
    axes[1].set_ylabel("band")
    axes[1].yaxis.get_major_locator().set_params(integer=True)
    axes[2].plot(t, trace["code"], color="tab:green", lw=0.4, alpha=0.35)
    axes[2].plot(mean_time, code_mean, color="tab:green", lw=1.0)
    axes[2].set_ylabel("DAC code")
    axes[3].plot(t, np.clip(trace["error_s"] * 1e12, -100, 100), color="tab:red", lw=0.6)
    axes[3].set_ylabel("phase error (ps)")
    axes[3].set_ylim(-100, 100)
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.axvline(t[locked[0]], color="black", lw=0.8, ls="--")
        axis.grid(alpha=0.3)
    axes[0].set_title("lock flag %.2f us after reset release, band %d, code %d"
                      % (figures["lock_time_us"], figures["band"], figures["code"]), fontsize=9)
    save(figure, out)


# SETTLING RUN AGAINST THE MODEL

def loop_deck(path):
    """The fitted ring's mid-level and frequency, and the release instant, from a settling deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing %s" % path)
    text = path.read_text(errors="replace")
    tap = re.search(r"^Btap0 .*V = ([-+0-9.eE]+) \+ [-+0-9.eE]+\*tanh\(.*2\*pi\*\(([-+0-9.eE]+)\*time",
                    text, re.MULTILINE)
    run = re.search(r"^Vrun run 0 pwl\(0 0 ([-+0-9.eE]+) ", text, re.MULTILINE)
    if not tap or not run:
        raise MeasurementError("%s: no fitted tap or no run switch" % path)
    return float(tap.group(1)), float(tap.group(2)), float(run.group(1)) + 0.5e-9


def settling_errors(folder):
    """Phase error of every reference cycle of the settling run, as the loop bench takes it."""
    folder = Path(folder)
    middle, frequency, release = loop_deck(folder / "loop.sp")
    log = folder / "loop.log"
    if not log.is_file():
        raise MeasurementError("missing %s" % log)
    spice.check_log(log.read_text(errors="replace"), "loop")
    table = spice.read_table(folder / "loop.txt", LOOP_VECTORS)
    t = table["time"]
    level = 0.5 * (np.max(table["v(refclk)"]) + np.min(table["v(refclk)"]))
    edges = measure.crossings(t, table["v(refclk)"], level, "rise")
    edges = edges[(edges > release - 0.5e-9) & (edges < t[-1] - 0.6e-9)]
    taps = measure.crossings(t, table["v(tap0)"], middle, "rise")
    offset = measure.offsets(edges, taps, 1 / frequency)
    held = measure.sample(t, table["v(holdp)"] - table["v(holdn)"], edges + 0.5e-9)
    return measure.phase_errors(offset, held, LINEAR)


def settling_plot(folder, log_path, out):
    folder = Path(folder)
    errors = settling_errors(folder)
    printed = figure_lines(log_path)
    for name, value in (("lock_error_ps", np.max(np.abs(errors[-LAST:]))),
                        ("start_error_ps", abs(errors[0]))):
        if name not in printed:
            raise MeasurementError("%s printed no %s" % (log_path, name))
        if abs(printed[name] * 1e-12 - value) > FIGURE_AGREEMENT:
            raise MeasurementError("%s: %.4f ps here against %.4f ps printed"
                                   % (name, value * 1e12, printed[name]))
    model = transfer.read_trace(folder / "model" / "runs" / "step.txt")
    firsts = np.nonzero(model["cycle"] == 1)[0]
    if firsts.size == 0:
        raise MeasurementError("the model's step trace has no first cycle")
    model_errors = model["error_s"][firsts[-1]:]

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(np.arange(errors.size), errors * 1e12, "o-", ms=3, lw=0.8, color="tab:blue",
              label="settling run (transistors, behavioural ring)")
    axes.plot(np.arange(model_errors.size), model_errors * 1e12, lw=1.0, color="tab:orange",
              label="model from the same state")
    axes.axhspan(-5, 5, color="grey", alpha=0.15, lw=0)
    axes.axvline(errors.size - LAST, color="black", lw=0.6, ls=":")
    axes.set_xlim(0, errors.size)
    axes.set_xlabel("reference cycle after the first counted sample")
    axes.set_ylabel("phase error (ps)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    print("plots: settling run, %d cycles, start %.2f ps, peak over the last %d %.3f ps"
          % (errors.size, errors[0] * 1e12, LAST, np.max(np.abs(errors[-LAST:])) * 1e12))
    save(figure, out)


# PHASE NOISE BY SOURCE

LINE_LABELS = {"ring": "ring", "reference": "reference", "tail_bias": "tail and bias",
               "sampler_pump": "sampler and pump", "dac_modulator": "DAC and modulator",
               "bang_bang": "bang-bang"}


def budget_plot(spectra_path, out, carrier=budget.F_OUT):
    frequency, lines = budget.read_spectra(spectra_path)
    band = (frequency >= budget.LOW * (1 - 1e-9)) & (frequency <= budget.HIGH * (1 + 1e-9))
    if np.count_nonzero(band) < 10:
        raise MeasurementError("%s: too few offsets in the integration band" % spectra_path)
    to_dbc = lambda density: budget.phase_to_dbc((2 * np.pi * carrier) ** 2
                                                 * np.maximum(density, 1e-60))
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7.6, 3.6))
    total = np.zeros_like(frequency)
    for name in budget.LINES:
        density = lines[name]
        total += density
        jitter = np.sqrt(np.trapezoid(density[band], frequency[band]))
        axes.semilogx(frequency[band], to_dbc(density[band]), lw=1.0,
                      label="%s, %.3f ps" % (LINE_LABELS[name], jitter * 1e12))
        print("plots: %s %.4f ps" % (name, jitter * 1e12))
    jitter = np.sqrt(np.trapezoid(total[band], frequency[band]))
    axes.semilogx(frequency[band], to_dbc(total[band]), color="black", lw=1.6,
                  label="total, %.3f ps" % (jitter * 1e12))
    print("plots: total %.4f ps" % (jitter * 1e12))
    axes.set_xlabel("offset from 5.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -180))
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    tuning = commands.add_parser("tuning", help="ring frequency at the clamp codes over the bands")
    tuning.add_argument("runs", nargs="+", metavar="CORNER=FOLDER",
                        help="vco bench folder holding the band runs, for each corner")
    lock = commands.add_parser("lock", help="the model's lock run at N = 20, run and traced")
    lock.add_argument("parameters", help="parameters.args of a model bench run")
    lock.add_argument("--folder", required=True, help="run folder of the model")
    lock.add_argument("--model", help="the model binary (default build/model/verilator/loopmodel)")
    settling = commands.add_parser("settling", help="phase error of the settling run per cycle")
    settling.add_argument("folder", help="the loop bench's loop folder")
    settling.add_argument("log", help="the loop bench's command.log")
    noise = commands.add_parser("budget", help="phase noise of each line of the jitter budget")
    noise.add_argument("spectra")
    for command in (tuning, lock, settling, noise):
        command.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        if options.plot == "tuning":
            runs = []
            for entry in options.runs:
                corner, _, folder = entry.partition("=")
                if not folder:
                    raise MeasurementError("%r is not CORNER=FOLDER" % entry)
                runs.append((corner, folder))
            tuning_plot(runs, options.out)
        elif options.plot == "lock":
            lock_plot(*lock_run(options.parameters, options.folder, binary=options.model),
                      options.out)
        elif options.plot == "settling":
            settling_plot(options.folder, options.log, options.out)
        else:
            budget_plot(options.spectra, options.out)
    except (MeasurementError, SimulationError) as error:
        sys.exit("plots: %s" % error)


if __name__ == "__main__":
    main()
