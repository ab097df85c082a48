"""Jitter budget of the loop at 5.0 GHz, an estimate from simulated sensitivities and device noise."""

import dataclasses
from pathlib import Path

import numpy as np

from howl import measure, pllbench, pumpchain, spice
from howl.measure import MeasurementError

FREF = pllbench.FREF
F_OUT = 5.0e9
LOW, HIGH = 10e3, 100e6            # integration band, Hz
POINTS_PER_DECADE = 200


# INTEGRATION

def offsets(low=LOW, high=HIGH, per_decade=POINTS_PER_DECADE):
    """Logarithmic offset grid from low to high, both included."""
    if not 0 < low < high:
        raise MeasurementError("offsets need 0 < low < high")
    count = int(np.ceil(np.log10(high / low) * per_decade)) + 1
    return np.logspace(np.log10(low), np.log10(high), count)


def jitter_from_phase_noise(frequency, phase_noise, carrier=F_OUT):
    """rms jitter in seconds of a one-sided phase spectrum S_phi (rad^2/Hz) over its grid.

    The spectrum is integrated by the trapezoid rule on the grid given, so the grid sets the band.
    """
    frequency = np.asarray(frequency, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase_noise.shape or frequency.size < 2:
        raise MeasurementError("phase noise needs one value at each of two or more offsets")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(phase_noise))):
        raise MeasurementError("phase noise holds a non-finite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("offsets must be positive and rising")
    if np.any(phase_noise < 0):
        raise MeasurementError("a phase spectrum cannot be negative")
    variance = np.trapezoid(phase_noise, frequency)
    return float(np.sqrt(variance) / (2 * np.pi * carrier))


def dbc_to_phase(dbc_per_hz):
    """One-sided S_phi in rad^2/Hz from L(f) in dBc/Hz (S_phi = 2 L)."""
    return 2 * 10 ** (np.asarray(dbc_per_hz, dtype=float) / 10)


def phase_to_dbc(phase_noise):
    return 10 * np.log10(np.asarray(phase_noise, dtype=float) / 2)


# RING: IMPULSE SENSITIVITY
# Charge kicks into p0 at phases spread over the cycle, each followed by enough ring periods for
# the swing to recover, then a small step of tail current for the ring's df/dI.
KICK_CHARGE = 2e-15           # C, a few percent of the node's swing charge, so the response is linear
KICK_WIDTH = 4e-12            # triangle, base width
KICKS = 20
KICK_SPACING = 3              # ring periods from one kick to the next
KICK_SETTLE = 1.2             # ring periods after a kick before its crossings count
RING_START = 1.0e-9           # s before the bias points and the first kick
TAIL_STEP = 40e-6             # A into the tail node
TAIL_SETTLE = 0.3e-9
TAIL_WINDOW = 0.8e-9
VP_STEP = 0.02                # V, for the proportional gain
VI_STEP = 0.005               # V, for the integral gain
CONTROL_SETTLE = 0.3e-9
CONTROL_WINDOW = 0.8e-9
VI_WINDOW = 1.1e-9            # the varactor charge after the vi step is counted over 1.2 ns
RING_VECTORS = ["v(p0)", "v(n0)", "v(n3)", "v(tail)", "v(tap0)", "i(vvi)"]
KIT_FLOPS = ["DFFHQNx1_ASAP7_75t_L"]


@dataclasses.dataclass
class KickPlan:
    times: np.ndarray         # start of each kick, s
    tail_step: float          # time of the tail step, s
    stop: float


def kick_plan(period, kicks=KICKS, spacing=KICK_SPACING, start=RING_START):
    """Kick times that walk through the cycle by 1/kicks of a period from one to the next."""
    step = (spacing + 1.0 / kicks) * period
    times = start + 2.5 * period + step * np.arange(kicks)
    tail_step = times[-1] + (spacing + 2) * period
    return KickPlan(times, tail_step, tail_step + TAIL_SETTLE + TAIL_WINDOW)


def kick_pwl(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    """PWL points of triangular current pulses, each carrying charge."""
    peak = 2 * charge / width
    points = ["0 0"]
    for t in times:
        points.append("%.6g 0 %.6g %.6g %.6g 0" % (t, t + width / 2, peak, t + width))
    return " ".join(points)


def ring_steps(plan, vp, vi):
    """PWL sources of vp and vi, each stepped after the tail step has been measured."""
    vp_time = plan.stop
    vi_time = vp_time + CONTROL_SETTLE + CONTROL_WINDOW
    stop = vi_time + CONTROL_SETTLE + VI_WINDOW
    lines = ["Vvp vp 0 pwl(0 %.6g %.6g %.6g %.6g %.6g)" % (vp, vp_time, vp, vp_time + 20e-12,
                                                        vp + VP_STEP),
             "Vvi vi 0 pwl(0 %.6g %.6g %.6g %.6g %.6g)" % (vi, vi_time, vi, vi_time + 20e-12,
                                                        vi + VI_STEP)]
    return lines, (vp_time, vi_time), stop


def ring_deck_lines(band, vp, vi, vdd, plan):
    """Oscillator with its real loads, kicks into p0, then steps of tail current, vp and vi."""
    lines = pllbench.oscillator(band, 20, vdd, divider=False)
    steps, times, stop = ring_steps(plan, vp, vi)
    lines += steps
    lines.append("Ikick 0 p0 pwl(%s)" % kick_pwl(plan.times))
    lines.append("Itail 0 tail pwl(0 0 %.6g 0 %.6g %.6g)" % (plan.tail_step, plan.tail_step + 20e-12,
                                                           TAIL_STEP))
    return lines, times, stop


def half_crossings(t, differential):
    """Rising and falling zero crossings of a differential, merged in time order, with a flag
    that is 1 for falling."""
    rises = measure.crossings(t, differential, 0.0, "rise")
    falls = measure.crossings(t, differential, 0.0, "fall")
    times = np.concatenate([rises, falls])
    falling = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])
    order = np.argsort(times)
    times, falling = times[order], falling[order]
    if times.size < 4 or np.any(np.diff(falling) == 0):
        raise MeasurementError("crossings of the ring do not alternate")
    return times, falling


def kick_delays(times, falling, kicks, period, settle=KICK_SETTLE, start=RING_START, end=None):
    """Delay of the ring's crossings caused by each kick, in seconds, by local least squares.

    Around each kick the crossings from the previous kick (or start) to the next kick (or end)
    are fitted with a straight line in the half-period index, an offset of the falling
    crossings and a step at the kick. Crossings within settle ring periods after a kick are
    left out, since the swing is still recovering there.
    """
    times = np.asarray(times, dtype=float)
    falling = np.asarray(falling, dtype=float)
    kicks = np.sort(np.asarray(kicks, dtype=float))
    if kicks.size == 0:
        raise MeasurementError("no kick to measure")
    end = times[-1] if end is None else end
    bounds = np.concatenate([[start], kicks, [end]])
    delays = []
    for k, kick in enumerate(kicks):
        low = bounds[k] + (settle * period if k > 0 else 0.0)
        if k == 0 and kicks.size > 1:
            # as short as the others, so the ring's early settling stays out of the fit
            low = max(low, kick - (kicks[1] - kicks[0]) + settle * period)
        high = bounds[k + 2]
        before = (times >= low) & (times < kick)
        after = (times > kick + settle * period) & (times <= high)
        if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
            raise MeasurementError("kick at %.4g s has too few crossings around it" % kick)
        keep = before | after
        t = times[keep]
        index = np.round((t - t[0]) / (period / 2))
        if np.any(np.diff(index) < 1):
            raise MeasurementError("two crossings fall within one half period")
        matrix = np.column_stack([np.ones(t.size), index, falling[keep], after[keep].astype(float)])
        solution, _, rank, _ = np.linalg.lstsq(matrix, t, rcond=None)
        if rank < matrix.shape[1]:
            raise MeasurementError("kick at %.4g s cannot be told from the drift" % kick)
        delays.append(solution[3])
    return np.array(delays)


def kick_phases(kicks, rises, width=KICK_WIDTH):
    """Phase in the cycle (0 to 1, from the rising crossing of p0 - n0) of each kick's centre."""
    rises = np.asarray(rises, dtype=float)
    phases = []
    for kick in np.asarray(kicks, dtype=float) + width / 2:
        before = rises[rises <= kick]
        after = rises[rises > kick]
        if before.size == 0 or after.size == 0:
            raise MeasurementError("kick at %.4g s lies outside the ring's crossings" % kick)
        phases.append((kick - before[-1]) / (after[0] - before[-1]))
    return np.array(phases)


def periodic_resample(phases, values, grid):
    """Linear interpolation of values over the cycle, wrapping at 1."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if phases.size < 2 or np.any(np.diff(phases) <= 0):
        raise MeasurementError("phases must be distinct")
    return np.interp(np.asarray(grid) % 1.0, phases, values, period=1.0)


def window_frequency(times, falling, start, stop):
    """Frequency from the half crossings between start and stop, the falling ones with their
    own offset, since the differential's duty is not exactly half."""
    inside = (times >= start) & (times <= stop)
    t = times[inside]
    if t.size < 5:
        raise MeasurementError("too few crossings from %.4g to %.4g s" % (start, stop))
    index = np.arange(t.size)
    matrix = np.column_stack([np.ones(t.size), index, falling[inside]])
    solution = np.linalg.lstsq(matrix, t, rcond=None)[0]
    return 1.0 / (2 * solution[1])


@dataclasses.dataclass
class RingRun:
    frequency: float              # Hz, after the kicks and before the steps
    period: float
    phases: np.ndarray            # kick phases, 0 to 1 from the rising crossing of p0 - n0
    sensitivity: np.ndarray       # s of delay per C injected into p0, at each phase
    bias_phases: np.ndarray
    levels: dict                  # node -> voltage at each bias phase
    tail_gain: float              # Hz per A into the tail
    kvco_p: float                 # Hz/V
    kvco_i: float
    vi_load: float                # F, the integral varactors seen from vi


def ring_run_figures(table, plan, control_times, bias_points):
    """Sensitivity, bias levels and gains from the ring's kick run."""
    t = table["time"]
    differential = table["v(p0)"] - table["v(n0)"]
    times, falling = half_crossings(t, differential)
    rises = times[falling == 0]
    settled = rises[rises >= RING_START]
    if settled.size < 3:
        raise MeasurementError("the ring gives fewer than three periods after its start")
    period = float(np.median(np.diff(settled[:4])))
    delays = kick_delays(times, falling, plan.times, period, end=plan.tail_step)
    phases = kick_phases(plan.times, rises)

    # BIAS POINTS OVER THE CYCLE BEFORE THE FIRST KICK
    first = settled[0]
    if first + period > plan.times[0]:
        raise MeasurementError("no whole period between the start and the first kick")
    bias_phases = np.arange(bias_points) / bias_points
    levels = {node: np.interp(first + bias_phases * period, t, table["v(%s)" % node])
              for node in ("p0", "n0", "n3", "tail")}

    # GAINS FROM THE STEPS
    vp_time, vi_time = control_times
    last_kick = plan.times[-1] + (KICK_SETTLE + 0.5) * period
    before = window_frequency(times, falling, last_kick, plan.tail_step)
    tail = window_frequency(times, falling, plan.tail_step + TAIL_SETTLE, vp_time)
    proportional = window_frequency(times, falling, vp_time + CONTROL_SETTLE, vi_time)
    integral = window_frequency(times, falling, vi_time + CONTROL_SETTLE, t[-1])
    tap = table["v(tap0)"]
    level = 0.5 * (np.min(tap[t > RING_START]) + np.max(tap[t > RING_START]))
    load = pllbench.step_capacitance(t, tap, table["i(vvi)"], vi_time, VI_STEP, level)
    return RingRun(frequency=before, period=period, phases=phases,
                   sensitivity=delays / KICK_CHARGE, bias_phases=bias_phases, levels=levels,
                   tail_gain=(tail - before) / TAIL_STEP, kvco_p=(proportional - tail) / VP_STEP,
                   kvco_i=(integral - proportional) / VI_STEP, vi_load=load)


# NOISE DECKS
# Every .noise deck runs with ngspice's own solver, since KLU breaks .noise.
NOISE_START, NOISE_STOP, NOISE_PER_DECADE = 1e3, 1e10, 5
WHITE_AT = 1e9                # Hz, where a device's current noise is taken as white


def noise_control(runs):
    """Control lines for several noise analyses, each writing its spectrum to name.txt.

    runs holds (name, output, input source, start, stop, points a decade).
    """
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for k, (name, output, source, start, stop, per_decade) in enumerate(runs):
        lines += ["setplot const",
                  "noise %s %s dec %d %g %g" % (output, source, per_decade, start, stop),
                  "setplot noise%d" % (2 * k + 1),
                  "wrdata %s.txt onoise_spectrum" % name]
    return lines + [".endc", ".end", ""]


def read_noise(path):
    """Frequency and output noise density (V/sqrt(Hz)) from a noise run's file."""
    table = spice.read_table(path, ["frequency", "onoise_spectrum"])
    frequency, density = table["frequency"], table["onoise_spectrum"]
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise spice.SimulationError("%s: frequencies do not rise" % path)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise spice.SimulationError("%s: noise density not finite and positive" % path)
    return frequency, density


def run_noise(corner, folder, name, body, runs):
    """Runs one .noise deck and returns {run name: (frequency, density)}."""
    text = corner.preamble("* %s noise" % name) + "\n".join(body + noise_control(runs))
    if "klu" in text.lower():
        raise spice.SimulationError("%s: KLU in a .noise deck" % name)
    spice.run(text, name, folder)
    return {run[0]: read_noise(Path(folder) / (run[0] + ".txt")) for run in runs}


def log_interp(frequency, values, grid):
    """values (positive) interpolated on a log-log scale at grid, inside the simulated span."""
    frequency = np.asarray(frequency, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if grid.min() < frequency[0] * (1 - 1e-9) or grid.max() > frequency[-1] * (1 + 1e-9):
        raise MeasurementError("offsets reach outside the simulated noise span")
    floor = np.maximum(np.asarray(values, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))


# RING DEVICES

def ring_devices(netlist_text, node="p0"):
    """(name, drain, gate, source, bulk, model, parameters) of the ring devices whose drain is node."""
    lines = spice._subckt_lines(netlist_text, "ring")
    if lines is None:
        raise spice.SimulationError("no ring subcircuit in the netlist")
    devices = []
    for line in lines[1:-1]:
        words = line.split("$")[0].split()
        if len(words) >= 6 and words[0].upper().startswith("N") and words[1] == node \
                and words[5] in ("nmos_lvt", "pmos_lvt"):
            devices.append((words[0], *words[1:6], " ".join(words[6:])))
    if not devices:
        raise spice.SimulationError("no ring device drives %s" % node)
    return devices


def device_noise_body(devices, voltages):
    """Each device alone, every terminal held at its level and its drain current sensed."""
    lines = []
    for k, (name, drain, gate, source, bulk, model, parameters) in enumerate(devices):
        terminals = {}
        for role, net in (("d", drain), ("g", gate), ("s", source), ("b", bulk)):
            if net not in voltages:
                raise MeasurementError("no level for net %s of %s" % (net, name))
            terminals[role] = voltages[net]
        lines += ["Vg%d g%d 0 dc %.6g ac 1" % (k, k, terminals["g"]),
                  "Vs%d s%d 0 dc %.6g" % (k, k, terminals["s"]),
                  "Vb%d b%d 0 dc %.6g" % (k, k, terminals["b"]),
                  "Vd%d ds%d 0 dc %.6g" % (k, k, terminals["d"]),
                  "Vm%d ds%d d%d 0" % (k, k, k),
                  "Hm%d o%d 0 Vm%d 1" % (k, k, k),
                  "N%s d%d g%d s%d b%d %s %s" % (name, k, k, k, k, model, parameters)]
    return lines


def ring_device_noise(corner, folder, devices, run):
    """Current noise (A^2/Hz) of each device at each bias phase: {device: (frequency, S[phase])}."""
    spectra = {device[0]: [] for device in devices}
    frequency = None
    for k in range(run.bias_phases.size):
        voltages = {node: float(levels[k]) for node, levels in run.levels.items()}
        voltages.update({"vdd": corner.vdd, "vss": 0.0, "0": 0.0})
        runs = [("dev%d" % i, "v(o%d)" % i, "Vg%d" % i, NOISE_START, NOISE_STOP, NOISE_PER_DECADE)
                for i in range(len(devices))]
        results = run_noise(corner, Path(folder) / ("bias%02d" % k), "bias%02d" % k,
                            device_noise_body(devices, voltages), runs)
        for i, device in enumerate(devices):
            f, density = results["dev%d" % i]
            if frequency is None:
                frequency = f
            elif f.shape != frequency.shape or not np.allclose(f, frequency):
                raise spice.SimulationError("noise runs differ in their frequencies")
            spectra[device[0]].append(density ** 2)
    return frequency, {name: np.array(values) for name, values in spectra.items()}


def ring_frequency_noise(run, frequency, spectra, grid, nodes=8, samples=240):
    """White level (1/Hz) and flicker spectrum (1/Hz at grid) of the ring's fractional frequency.

    Hajimiri and Lee, A General Theory of Phase Noise in Electrical Oscillators (the sections on
    the impulse sensitivity function, the upconversion of 1/f noise and cyclostationary noise
    sources), in time units: a current i into a node moves the edges by h(phase) i dt, with h
    in s/C from the kicks. White noise S_w(phase) gives a fractional frequency noise of
    mean(h^2 S_w); flicker noise, modulated by the bias over the cycle, gives
    mean(h sqrt(S_fl))^2. The eight ring nodes are alike and their sources independent.
    """
    cycle = np.arange(samples) / samples
    h = periodic_resample(run.phases, run.sensitivity, cycle)
    white_total = 0.0
    flicker_total = np.zeros(np.size(grid))
    for name, spectrum in spectra.items():
        spectrum = np.asarray(spectrum, dtype=float)
        if spectrum.shape != (run.bias_phases.size, np.size(frequency)):
            raise MeasurementError("%s: one spectrum is needed at each bias phase" % name)
        white = np.array([log_interp(frequency, row, [WHITE_AT])[0] for row in spectrum])
        white_total += np.mean(h ** 2 * periodic_resample(run.bias_phases, white, cycle))
        excess = np.array([np.maximum(log_interp(frequency, row, grid) - level, 0.0)
                           for row, level in zip(spectrum, white)])
        amplitude = np.sqrt(excess)
        for j in range(np.size(grid)):
            flicker_total[j] += np.mean(h * periodic_resample(run.bias_phases, amplitude[:, j],
                                                              cycle)) ** 2
    return nodes * white_total, nodes * flicker_total


def random_walk(white, period=1 / FREF):
    """rms edge wander (s) over one period from a white fractional-frequency level (1/Hz)."""
    if not white >= 0:
        raise MeasurementError("a noise level cannot be negative")
    return float(np.sqrt(white * period / 2))


# BLOCK NOISE DECKS

def supply_lines(vdd, taps=False):
    """Supply, bias input and bias block; with taps the DAC references come through dacref."""
    references = "tapl taph" if taps else "vrefl vrefh"
    return ["Vdd vdd 0 dc {vdd} ac 1", "Iib vdd ibias 20u",
            "xbias vdd 0 ibias iband icp idac ivr %s vref bias" % references]


def tail_noise(corner, folder, band, tail_level):
    """Noise current (A^2/Hz) of the band bank's tail at a band, into the tail held at its level."""
    body = supply_lines(corner.vdd) + [
        "xtref vdd 0 ibias iband itail tailref",
        "xbank vdd 0 itail band0 band1 band2 band3 band4 fast tail bandbank",
        "Vt ts 0 dc %.6g" % tail_level, "Vm tail ts 0", "Hm o 0 Vm 1",
        "Rcp icp 0 1k", "Rdac idac 0 1k", "Rvr ivr 0 1k"]
    body += pllbench.static_inputs("band", band, 5, corner.vdd)
    body += pllbench.static_net("fast", 0, corner.vdd)
    result = run_noise(corner, folder, "tail", body,
                       [("tail", "v(o)", "Vdd", NOISE_START, NOISE_STOP, NOISE_PER_DECADE)])
    frequency, density = result["tail"]
    return frequency, density ** 2


def dac_noise(corner, folder, code, vi_load):
    """Noise (V^2/Hz) at vi from the ladder, buffer and bias at a code, and the power gain from
    the ladder's output to vi, which sets the modulator's filtering.

    The integral varactors load vi with their measured capacitance.
    """
    body = supply_lines(corner.vdd, taps=True) + [
        "xdref vdd 0 ibias tapl taph vrefl vrefh dacref",
        "xdac vdd 0 vrefl vrefh %s vdac dac" % " ".join("code%d" % i for i in range(9)),
        "Vac vin vdac dc 0 ac 1",
        "xdbuf vdd 0 idac vin vi dacbuf",
        "Cvar vi 0 %.6g" % vi_load,
        "Nbandload iband iband vdd vdd pmos_lvt l=80n nfin=32", "Rcp icp 0 1k", "Rvr ivr 0 1k"]
    body += pllbench.static_inputs("code", int(code), 9, corner.vdd)
    folder = Path(folder)
    text = corner.preamble("* dac noise") + "\n".join(body + [
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        "noise v(vi) Vac dec %d %g %g" % (NOISE_PER_DECADE, NOISE_START, NOISE_STOP),
        "setplot noise1", "let gain = onoise_spectrum / inoise_spectrum",
        "wrdata dac.txt onoise_spectrum", "wrdata dacgain.txt gain", ".endc", ".end", ""])
    spice.run(text, "dac", folder)
    frequency, density = read_noise(folder / "dac.txt")
    table = spice.read_table(folder / "dacgain.txt", ["frequency", "gain"])
    gain = table["gain"]
    if gain.shape != frequency.shape or not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise spice.SimulationError("dac: no finite gain from the ladder to vi")
    return frequency, density ** 2, gain ** 2


def detector_lines(corner, pump_on, ptrim):
    vdd = corner.vdd
    body = supply_lines(vdd) + [
        "Vtp tap0 0 dc %.6g" % (vdd / 2), "Vtn tap180 0 dc %.6g" % (vdd / 2), "Vrefclk refclk 0 0",
        "xsamp vdd 0 refclk tap0 tap180 holdp holdn spump strobe sampler",
        "xgm vdd 0 holdp holdn pump pen ptrim0 ptrim1 ptrim2 ptrim3 ivr vp gmpump",
        "xfilt vp vref pfilter",
        "xcmp vdd 0 holdp holdn strobe cmp comparator", pumpchain.comparator_nodeset(vdd, "xcmp"),
        "Nbandload iband iband vdd vdd pmos_lvt l=80n nfin=32", "Rcp icp 0 1k", "Rdac idac 0 1k"]
    body += pllbench.static_inputs("ptrim", ptrim, 4, vdd)
    body += pllbench.static_net("pen", 1, vdd) + pllbench.static_net("pump", int(pump_on), vdd)
    return [pllbench.starts(vdd, ring=False)[0]] + body


def detector_noise(corner, folder, ptrim):
    """Held and share differentials' noise in track (V^2/Hz), and vp's noise with the pump off
    and on (V^2/Hz)."""
    wide = (1.0, 1e12, 10)
    off = run_noise(corner, Path(folder) / "track", "track", detector_lines(corner, False, ptrim),
                    [("hold", "v(holdp,holdn)", "Vdd") + wide,
                     ("share", "v(xgm.xp,xgm.xn)", "Vdd") + wide,
                     ("vpoff", "v(vp)", "Vdd", NOISE_START, NOISE_STOP, NOISE_PER_DECADE)])
    on = run_noise(corner, Path(folder) / "pumping", "pumping", detector_lines(corner, True, ptrim),
                   [("vpon", "v(vp)", "Vdd", NOISE_START, NOISE_STOP, NOISE_PER_DECADE)])
    squared = {name: (f, d ** 2) for name, (f, d) in {**off, **on}.items()}
    return squared


def integrated(frequency, power):
    """rms of a one-sided density (unit^2/Hz) over its whole grid."""
    return float(np.sqrt(np.trapezoid(power, frequency)))


def held_noise(hold_rms, share_rms):
    """rms noise of the held differential at a sample, share capacitors' reset included.

    The share capacitors' differential is cleared by a switch whose kT/C stays on them when it
    opens, and charge sharing refers it to the held differential by Cx/Ch, which is the ratio
    of the two kT/C powers.
    """
    if not (hold_rms > 0 and share_rms > 0):
        raise MeasurementError("kT/C levels must be positive")
    return float(np.sqrt(hold_rms ** 2 + hold_rms ** 4 / share_rms ** 2))


# LOOP
# The continuous-time transfers of A Ring-Oscillator Sub-Sampling PLL With Hybrid Loop Using
# Generator-Based Design Flow (section III-A, equations 1 and 2), written for the sampled
# proportional path, whose correction is G times the timing error once a reference cycle.

@dataclasses.dataclass
class Loop:
    """What the loop contributes to the budget at one corner and ratio.

    gain is G of the sampled proportional path, integral_step the ring's frequency step in Hz
    for one bang-bang decision, phase_error_rms the rms timing error (s) at which the integral
    path is linearised (None solves it from the budget's own sources), kvco_p and kvco_i the
    ring's gains in Hz/V (None takes the ring run's own), dac_lsb the DAC step at vi in V,
    hold_slope the held differential per second of timing error (V/s), band and code the
    oscillator's setting at 5.0 GHz, ptrim the pump's trim code. vref_shares, dac_tau and
    integral_latency shape the two paths as the model does (Paths).
    """
    gain: float
    integral_step: float
    dac_lsb: float
    hold_slope: float
    band: int
    code: int
    ratio: int = 20
    phase_error_rms: float = None
    kvco_p: float = None
    kvco_i: float = None
    ptrim: int = 8
    vref_shares: tuple = ()
    dac_tau: float = 0.0
    integral_latency: int = 0

    def paths(self):
        return Paths(tuple(self.vref_shares), self.dac_tau, self.integral_latency)

    def check(self):
        for name in ("gain", "integral_step", "dac_lsb", "hold_slope"):
            value = getattr(self, name)
            if value is None or not np.isfinite(value) or value <= 0:
                raise MeasurementError("loop %s must be positive, not %r" % (name, value))
        if not 0 < self.gain < 2:
            raise MeasurementError("G = %g gives no stable sampled loop" % self.gain)
        if self.ratio not in (16, 18, 20):
            raise MeasurementError("ratio %r is not 16, 18 or 20" % self.ratio)
        if not 0 <= self.band <= 31 or not 0 <= self.code <= 511:
            raise MeasurementError("band %r or code %r out of range" % (self.band, self.code))
        if self.phase_error_rms is not None and not self.phase_error_rms > 0:
            raise MeasurementError("phase-error rms must be positive")
        self.paths().check()


def integral_gain(step, rms):
    """Linearised bang-bang gain in Hz per second of timing error: E|e| sign slope of a Gaussian."""
    if not (step > 0 and rms > 0):
        raise MeasurementError("integral step and rms must be positive")
    return step * np.sqrt(2 / np.pi) / rms


def unit_delay(frequency, fref=FREF):
    return np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / fref)


@dataclasses.dataclass(frozen=True)
class Paths:
    """How the loop's two paths reach the ring beyond G and a/(z - 1).

    vref_shares holds vref's excursion over each cycle from the pulse's own on, as a share of
    the pulse's area on vp; the ring sees it beside the pulse, so the proportional path is
    G (1 + sum of share_k z^-k). The integral path's code reaches the DAC integral_latency
    cycles later than a/(z - 1) has it, and the DAC follows the code with dac_tau (s) and is
    averaged over each cycle. The defaults leave C(z) = G + a/(z - 1).
    """
    vref_shares: tuple = ()
    dac_tau: float = 0.0
    integral_latency: int = 0

    def check(self):
        shares = np.asarray(self.vref_shares, dtype=float)
        if shares.ndim != 1 or not np.all(np.isfinite(shares)):
            raise MeasurementError("vref's shares must be a finite sequence")
        if not (np.isfinite(self.dac_tau) and self.dac_tau >= 0):
            raise MeasurementError("the DAC's time constant must be zero or positive")
        if isinstance(self.integral_latency, bool) or self.integral_latency not in range(8):
            raise MeasurementError("integral latency %r is not a whole number of cycles from 0 "
                                   "to 7" % (self.integral_latency,))


PLAIN = Paths()


def proportional(frequency, gain, paths=PLAIN, fref=FREF):
    """G (1 + sum of share_k z^-k): the pulse's own correction and vref's excursion after it."""
    z = unit_delay(frequency, fref)
    shares = np.asarray(paths.vref_shares, dtype=float)
    if shares.size == 0:
        return gain * np.ones_like(z)
    powers = np.power.outer(1 / np.atleast_1d(z), np.arange(shares.size))
    echo = powers @ shares
    return gain * (1 + (echo if np.ndim(z) else echo[0]))


def dac_response(frequency, paths=PLAIN, fref=FREF):
    """The integral path's code to the ring, over a/(z - 1): z^-latency times the DAC's
    cycle average, (1 - k) + k (1 - b)/(z - b) with b = exp(-T/tau), k = tau/T (1 - b)."""
    z = unit_delay(frequency, fref)
    late = z ** -paths.integral_latency
    if paths.dac_tau == 0:
        return late
    period = 1 / fref
    decay = np.exp(-period / paths.dac_tau)
    share = paths.dac_tau / period * (1 - decay)
    return late * ((1 - share) + share * (1 - decay) / (z - decay))


def correction(frequency, gain, integral, carrier=F_OUT, fref=FREF, paths=PLAIN):
    """C(z) = G (1 + V(z)) + a D(z)/(z - 1): the sampled proportional path with vref's
    excursion V(z), and the integral path, whose decision acts one cycle later, through the
    DAC's response D(z); a is the integral gain (Hz/s) as a timing correction a cycle."""
    z = unit_delay(frequency, fref)
    return (proportional(frequency, gain, paths, fref)
            + integral / (fref * carrier) * dac_response(frequency, paths, fref) / (z - 1))


def reference_transfer(frequency, gain, integral=0.0, carrier=F_OUT, fref=FREF, paths=PLAIN):
    """Timing of the output over the reference's (or detector's) timing: C/(z - 1 + C)."""
    z = unit_delay(frequency, fref)
    c = correction(frequency, gain, integral, carrier, fref, paths)
    return c / (z - 1 + c)


def ring_transfer(frequency, gain, integral=0.0, carrier=F_OUT, fref=FREF, paths=PLAIN):
    """Output timing over the free ring's timing: (z - 1)/(z - 1 + C)."""
    z = unit_delay(frequency, fref)
    c = correction(frequency, gain, integral, carrier, fref, paths)
    return (z - 1) / (z - 1 + c)


def decision_transfer(frequency, gain, integral, step, carrier=F_OUT, fref=FREF, paths=PLAIN):
    """Output timing (s) over the bang-bang decision's quantisation error (unit, sign less
    its linear part): b/((z - 1)(z - 1 + C)) with b the step as timing a cycle."""
    z = unit_delay(frequency, fref)
    c = correction(frequency, gain, integral, carrier, fref, paths)
    return (step / (fref * carrier) * dac_response(frequency, paths, fref)
            / ((z - 1) * (z - 1 + c)))


def bandwidth(gain, integral=0.0, fref=FREF, paths=PLAIN):
    """-3 dB frequency of the reference transfer, by bisection below fref/2."""
    low, high = 1e3, fref / 2 * 0.999
    if abs(reference_transfer(high, gain, integral, fref=fref, paths=paths)) ** 2 > 0.5:
        raise MeasurementError("the reference transfer stays above -3 dB to fref/2")
    # the transfer can peak, so start from the top and walk down to the last crossing
    grid = np.logspace(np.log10(low), np.log10(high), 2000)
    magnitude = np.abs(reference_transfer(grid, gain, integral, fref=fref,
                                          paths=paths)) ** 2
    above = np.nonzero(magnitude >= 0.5)[0]
    if above.size == 0:
        raise MeasurementError("the reference transfer is below -3 dB at %.3g Hz" % low)
    low, high = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(60):
        middle = np.sqrt(low * high)
        if abs(reference_transfer(middle, gain, integral, fref=fref,
                                 paths=paths)) ** 2 >= 0.5:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def sampled_white(variance, fref=FREF):
    """One-sided density (unit^2/Hz) of a white sequence at fref with the given variance."""
    return 2 * variance / fref


def decision_error_variance():
    """Variance of sign(e) less its linear part for Gaussian e."""
    return 1 - 2 / np.pi


def modulator_noise(frequency, lsb, fref=FREF):
    """Quantisation noise (V^2/Hz) of a second-order modulator, one LSB step, at the DAC output,
    held for a reference cycle: (1 - z^-1)^2 shaping of a uniform error of lsb^2/12."""
    z = unit_delay(frequency, fref)
    shaping = np.abs(1 - 1 / z) ** 4
    hold = np.sinc(np.asarray(frequency) / fref) ** 2
    return sampled_white(lsb ** 2 / 12, fref) * shaping * hold


def reference_phase_noise(frequency, floor=-150.0, corner=100e3):
    """Stated reference phase noise at 250 MHz (rad^2/Hz): a floor in dBc/Hz and a 1/f rise below
    the corner. An assumption, not a simulation."""
    frequency = np.asarray(frequency, dtype=float)
    return dbc_to_phase(floor) * (1 + corner / frequency)


# BUDGET

LINES = ("ring", "reference", "tail_bias", "sampler_pump", "dac_modulator", "bang_bang")
ARCHITECTURE_PS = {"ring": 1.2, "reference": 0.5, "tail_bias": 0.5, "sampler_pump": 0.3,
                   "dac_modulator": 0.45, "bang_bang": 0.3}
BIAS_POINTS = 12
RMS_LOW, RMS_HIGH = 1e3, 0.999 * FREF / 2    # span of the comparator's input error
PUMP_PERIODS = 5                              # pump window in ring periods


@dataclasses.dataclass
class Sources:
    """Noise of every source at the offsets, before the loop.

    Fractional-frequency densities (1/Hz) act at the ring; reference and detector are timing
    densities (s^2/Hz); decision is the variance of the bang-bang quantisation a decision.
    """
    frequency: np.ndarray
    ring: np.ndarray
    tail: np.ndarray
    pump: np.ndarray
    dac: np.ndarray
    modulator: np.ndarray          # fractional frequency a LSB^2 of the modulator, before lsb^2
    reference: np.ndarray
    detector: np.ndarray


LINE_PARTS = {"ring": ("ring",), "reference": ("reference",), "tail_bias": ("tail",),
              "sampler_pump": ("detector", "pump"), "dac_modulator": ("dac", "modulator"),
              "bang_bang": ("decision",)}


def shaped(sources, loop, integral, kvco_p, kvco_i, carrier=F_OUT):
    """Output timing density (s^2/Hz) of each part of the budget at the sources' offsets."""
    f = sources.frequency
    ring_side = np.abs(ring_transfer(f, loop.gain, integral, carrier,
                                     paths=loop.paths())) ** 2 / (2 * np.pi * f) ** 2
    reference_side = np.abs(reference_transfer(f, loop.gain, integral, carrier,
                                               paths=loop.paths())) ** 2
    decision = np.abs(decision_transfer(f, loop.gain, integral, loop.integral_step, carrier,
                                         paths=loop.paths())) ** 2
    proportional = (kvco_p / carrier) ** 2
    integral_varactor = (kvco_i / carrier) ** 2
    return {
        "ring": ring_side * sources.ring,
        "reference": reference_side * sources.reference,
        "tail": ring_side * sources.tail,
        "detector": reference_side * sources.detector,
        "pump": ring_side * proportional * sources.pump,
        "dac": ring_side * integral_varactor * sources.dac,
        "modulator": ring_side * integral_varactor * loop.dac_lsb ** 2 * sources.modulator,
        "decision": decision * sampled_white(decision_error_variance()),
    }


def comparator_error(sources, loop, integral, kvco_p, kvco_i, carrier=F_OUT):
    """rms timing error at the comparator's input: every source through (z - 1)/(z - 1 + C),
    the quantisation through its own transfer."""
    f = sources.frequency
    ring_side = np.abs(ring_transfer(f, loop.gain, integral, carrier,
                                     paths=loop.paths())) ** 2
    parts = shaped(sources, loop, integral, kvco_p, kvco_i, carrier)
    free = (sources.ring + sources.tail + (kvco_p / carrier) ** 2 * sources.pump
            + (kvco_i / carrier) ** 2 * (sources.dac + loop.dac_lsb ** 2 * sources.modulator)) \
        / (2 * np.pi * f) ** 2
    density = ring_side * (free + sources.reference + sources.detector) + parts["decision"]
    return float(np.sqrt(np.trapezoid(density, f)))


def solve_rms(sources, loop, kvco_p, kvco_i, carrier=F_OUT, tries=200):
    """Phase-error rms at which the linearised bang-bang gain reproduces itself."""
    rms = 1e-12
    for _ in range(tries):
        integral = integral_gain(loop.integral_step, rms)
        new = comparator_error(sources, loop, integral, kvco_p, kvco_i, carrier)
        if abs(new - rms) < 1e-4 * rms:
            return new
        rms = np.sqrt(rms * new)
    raise MeasurementError("the phase-error rms did not settle")


def combine(sources, loop, kvco_p, kvco_i, low=LOW, high=HIGH, carrier=F_OUT):
    """Each line's rms jitter (s) from low to high, the total, the rms used for the integral
    path and its linearised gain, and each part of the lines."""
    rms = loop.phase_error_rms
    if rms is None:
        rms = solve_rms(sources, loop, kvco_p, kvco_i, carrier)
    integral = integral_gain(loop.integral_step, rms)
    densities = shaped(sources, loop, integral, kvco_p, kvco_i, carrier)
    f = sources.frequency
    band = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    if np.count_nonzero(band) < 10:
        raise MeasurementError("too few offsets between %.3g and %.3g Hz" % (low, high))
    parts = {name: float(np.sqrt(np.trapezoid(density[band], f[band])))
             for name, density in densities.items()}
    jitter = {line: float(np.sqrt(sum(parts[part] ** 2 for part in members)))
              for line, members in LINE_PARTS.items()}
    total = float(np.sqrt(sum(value ** 2 for value in jitter.values())))
    return jitter, total, rms, integral, parts


SPECTRA = "spectra.csv"


def line_densities(parts):
    """Output timing density (s^2/Hz) of each line, the sum of its parts' densities."""
    return {line: sum(parts[part] for part in members) for line, members in LINE_PARTS.items()}


def write_spectra(path, frequency, lines):
    """Each line's output timing density against offset, one row an offset."""
    names = list(LINES)
    with open(path, "w") as out:
        out.write("frequency_hz,%s\n" % ",".join("%s_s2_per_hz" % name for name in names))
        for i, f in enumerate(frequency):
            out.write("%.6e,%s\n" % (f, ",".join("%.6e" % lines[name][i] for name in names)))


def read_spectra(path):
    """Offsets and each line's timing density from a spectra file; raises on any bad row."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing %s" % path)
    rows = path.read_text(errors="replace").splitlines()
    expected = ["frequency_hz"] + ["%s_s2_per_hz" % name for name in LINES]
    if not rows or rows[0].strip().split(",") != expected:
        raise MeasurementError("%s: the header is not %s" % (path, ",".join(expected)))
    values = []
    for number, row in enumerate(rows[1:], 2):
        fields = row.strip().split(",")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError("%s: line %d is not numeric" % (path, number))
        if len(numbers) != len(expected) or not np.all(np.isfinite(numbers)):
            raise MeasurementError("%s: line %d holds %d usable values, %d wanted"
                                   % (path, number, len(numbers), len(expected)))
        values.append(numbers)
    table = np.array(values)
    if table.shape[0] < 2 or np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise MeasurementError("%s: the offsets must be positive and rising" % path)
    if np.any(table[:, 1:] < 0):
        raise MeasurementError("%s: a density is negative" % path)
    return table[:, 0], {name: table[:, 1 + i] for i, name in enumerate(LINES)}


@dataclasses.dataclass
class Decks:
    """What the budget's decks gave at one corner and loop setting.

    No deck depends on the phase-error rms, so an estimate at another rms can reuse them.
    """
    setting: tuple            # deck_setting of the corner and loop they ran at
    sources: Sources
    run: RingRun
    details: dict


def offset_grid():
    """The jitter band's offsets and those of the comparator's input error, merged."""
    return np.union1d(offsets(), offsets(RMS_LOW, RMS_HIGH))


def deck_setting(corner, loop):
    """Everything of the corner and loop that the decks read."""
    return (corner.name, loop.band, loop.code, loop.ratio, loop.ptrim, loop.hold_slope)


def check_decks(decks, corner, loop):
    """Refuses decks of another setting, or with a missing or broken result."""
    if not isinstance(decks, Decks):
        raise MeasurementError("no budget decks to reuse, but %s" % type(decks).__name__)
    if decks.setting != deck_setting(corner, loop):
        raise MeasurementError("the budget decks ran at %r, not at %r"
                               % (decks.setting, deck_setting(corner, loop)))
    grid = offset_grid()
    for field in dataclasses.fields(Sources):
        try:
            values = np.asarray(getattr(decks.sources, field.name, None), dtype=float)
        except (TypeError, ValueError):
            values = np.array(np.nan)
        if values.shape != grid.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise MeasurementError("budget decks: %s is missing or broken" % field.name)
    if not np.array_equal(decks.sources.frequency, grid):
        raise MeasurementError("budget decks: the offsets differ from the budget's grid")
    try:
        figures = [getattr(decks.run, name) for name in ("frequency", "tail_gain", "kvco_p",
                                                         "kvco_i", "vi_load")]
        figures += [decks.details[name] for name in ("white", "hold_noise")]
        good = bool(np.all(np.isfinite(np.array(figures, dtype=float))))
    except (AttributeError, KeyError, TypeError, ValueError):
        good = False
    if not good:
        raise MeasurementError("budget decks: a figure of the ring run or the noise is missing "
                               "or not finite")


def gather(corner, folder, loop):
    """Runs every deck of the budget at the corner; returns their Decks."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    grid = offset_grid()

    # KIT FLOPS FROM THE CDL
    # The eight serializer flops only load the quadrature buffers' outputs, two stages from the
    # ring nodes, and the extracted cells would double the kick run's time.
    corner = dataclasses.replace(corner, cells=spice.cdl_cells(KIT_FLOPS, folder))

    # OSCILLATOR AT THE BAND AND CODE
    vi, vref = pllbench.dac_levels(corner, folder / "dac_level", [loop.code])
    plan = kick_plan(1 / (loop.ratio * FREF))
    lines, control_times, stop = ring_deck_lines(loop.band, vref, float(vi[0]), corner.vdd, plan)
    log, table = pllbench.transient(corner, folder / "ring", "ring", lines, stop, RING_VECTORS)
    print(spice.describe("budget ring", log, stop), flush=True)
    run = ring_run_figures(table, plan, control_times, BIAS_POINTS)
    sources, details = noise_sources(corner, folder, loop, run, grid)
    return Decks(deck_setting(corner, loop), sources, run, details)


def noise_sources(corner, folder, loop, run, grid):
    """The .noise decks at the ring's bias points and of the blocks, as Sources at grid."""
    folder = Path(folder)

    # DEVICE AND BLOCK NOISE
    devices = ring_devices(Path(corner.netlist).read_text(errors="replace"))
    frequency, spectra = ring_device_noise(corner, folder / "devices", devices, run)
    white, flicker = ring_frequency_noise(run, frequency, spectra, grid)
    tail_f, tail_power = tail_noise(corner, folder / "tail", loop.band, float(np.mean(run.levels["tail"])))
    dac_f, dac_power, dac_gain = dac_noise(corner, folder / "dac", loop.code, run.vi_load)
    detector = detector_noise(corner, folder / "detector", loop.ptrim)
    hold = integrated(*detector["hold"])
    share = integrated(*detector["share"])
    noise_hold = held_noise(hold, share)

    duty = PUMP_PERIODS / (loop.ratio * FREF) * FREF
    pump = duty * log_interp(*detector["vpon"], grid) + (1 - duty) * log_interp(*detector["vpoff"], grid)
    gain = log_interp(dac_f, dac_gain, grid) / dac_gain[0]
    sources = Sources(
        frequency=grid,
        ring=white + flicker,
        tail=(run.tail_gain / run.frequency) ** 2 * log_interp(tail_f, tail_power, grid),
        pump=pump,
        dac=log_interp(dac_f, dac_power, grid),
        modulator=modulator_noise(grid, 1.0) * gain,
        reference=reference_phase_noise(grid) / (2 * np.pi * FREF) ** 2,
        detector=np.full(grid.size, sampled_white((noise_hold / loop.hold_slope) ** 2)))
    details = {"white": white, "flicker": flicker, "hold_rms": hold, "share_rms": share,
               "hold_noise": noise_hold, "duty": duty}
    return sources, details


def estimate(corner, folder, loop, decks=None):
    """Jitter budget at 5.0 GHz at one corner, an estimate; every figure it gives is one.

    corner is a howl.spice.Corner (spice.Corner.from_env() in a command bench, so the decks take
    $SIGNOFF_HEADER and $SIGNOFF_NETLIST), folder a run folder of its own, loop a Loop. decks,
    when given, are those of gather at the same corner and setting, and then no deck runs. The
    decks take about 3.5 minutes on one core at tt: one transient of the oscillator with its
    loads (charge kicks, then steps of tail current, vp and vi), twelve small .noise decks of
    the ring's devices, and .noise of the band bank, the DAC and its buffer, and the sampler
    with the pump. Every failure raises; nothing is skipped. Each line's output timing density
    over the whole offset grid is written to spectra.csv in folder.

    From a command bench:

        loop = budget.Loop(gain=0.25, integral_step=30e3, dac_lsb=0.70e-3, hold_slope=27.1e9,
                           band=21, code=249, phase_error_rms=0.9e-12)
        result = budget.estimate(spice.Corner.from_env(), run_folder / "budget", loop)

    Returns a dict with:
      lines_ps       {line: rms jitter in ps, 10 kHz to 100 MHz}, for the lines
                     ring, reference, tail_bias, sampler_pump, dac_modulator, bang_bang
      parts_ps       the same for each part of a line (detector and pump, dac and modulator)
      total_ps       their root sum of squares
      ring_jitter    rms random walk of the free ring's edge over one reference cycle (s),
                     from the ring's own devices (white part), for the model's +ring_jitter
      hold_noise     rms noise of the held differential at each sample (V), kT/C of the hold
                     and share capacitors, for the model's +hold_noise
      ref_jitter     rms jitter of each reference edge (s) from the stated reference noise
                     over 10 kHz to 125 MHz
      phase_error_rms_ps, integral_hz_per_ps: the rms and linearised integral gain used
      bandwidth_mhz  -3 dB of the reference transfer with that gain
      ring_dbc_1mhz  free ring's phase noise at 1 MHz (dBc/Hz)
      ring_frequency_ghz, kvco_p_mhz_per_v, kvco_i_mhz_per_v, tail_mhz_per_ua,
      vi_load_ff     what the oscillator run measured
    """
    loop.check()
    if decks is None:
        decks = gather(corner, folder, loop)
    else:
        check_decks(decks, corner, loop)
    sources, run, details = decks.sources, decks.run, decks.details
    grid = sources.frequency
    kvco_p = run.kvco_p if loop.kvco_p is None else loop.kvco_p
    kvco_i = run.kvco_i if loop.kvco_i is None else loop.kvco_i
    if not (kvco_p > 0 and kvco_i > 0 and run.tail_gain > 0):
        raise MeasurementError("the ring's gains are not all positive: %.3g, %.3g Hz/V, %.3g Hz/A"
                               % (kvco_p, kvco_i, run.tail_gain))
    jitter, total, rms, integral, parts = combine(sources, loop, kvco_p, kvco_i)
    write_spectra(Path(folder) / SPECTRA, sources.frequency,
                  line_densities(shaped(sources, loop, integral, kvco_p, kvco_i)))
    reference_band = offsets(LOW, RMS_HIGH)
    ref_jitter = jitter_from_phase_noise(reference_band, reference_phase_noise(reference_band), FREF)
    one_mhz = np.interp(1e6, grid, sources.ring) * F_OUT ** 2 / 1e12
    return {
        "lines_ps": {name: 1e12 * jitter[name] for name in LINES},
        "parts_ps": {name: 1e12 * value for name, value in parts.items()},
        "total_ps": 1e12 * total,
        "ring_jitter": random_walk(details["white"]),
        "hold_noise": details["hold_noise"],
        "ref_jitter": ref_jitter,
        "phase_error_rms_ps": 1e12 * rms,
        "integral_hz_per_ps": integral * 1e-12,
        "bandwidth_mhz": bandwidth(loop.gain, integral, paths=loop.paths()) / 1e6,
        "ring_dbc_1mhz": float(phase_to_dbc(one_mhz)),
        "ring_frequency_ghz": run.frequency / 1e9,
        "kvco_p_mhz_per_v": kvco_p / 1e6,
        "kvco_i_mhz_per_v": kvco_i / 1e6,
        "tail_mhz_per_ua": run.tail_gain / 1e12,
        "vi_load_ff": run.vi_load * 1e15,
    }


# REFERENCE SPUR

def phase_wobble(t, vp, kvco_p, start, stop):
    """Output phase (rad) that the ripple of vp about its mean gives through kvco_p (Hz/V), from
    start to stop. The mean over the window is a frequency offset, not a spur, and is removed."""
    t = np.asarray(t, dtype=float)
    vp = np.asarray(vp, dtype=float)
    if t.ndim != 1 or t.shape != vp.shape:
        raise MeasurementError("time and vp differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vp))) or np.any(np.diff(t) <= 0):
        raise MeasurementError("vp waveform is not finite or its time does not rise")
    if not kvco_p > 0:
        raise MeasurementError("the proportional gain must be positive")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15 or not stop > start:
        raise MeasurementError("window %.4g to %.4g s lies outside the waveform" % (start, stop))
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    level = np.interp(grid, t, vp)
    mean = np.trapezoid(level, grid) / (stop - start)
    steps = 0.5 * (level[1:] + level[:-1] - 2 * mean) * np.diff(grid)
    phase = 2 * np.pi * kvco_p * np.concatenate([[0.0], np.cumsum(steps)])
    if grid.size < 8:
        raise MeasurementError("too few vp samples in the window")
    return grid, phase


def spur_dbc(t, vp, kvco_p, cycles=2, fref=FREF, end=None):
    """Reference spur (dBc) from the ripple of vp over the last whole reference cycles.

    Narrow-band FM: the phase's Fourier component c1 at fref gives each first sideband at
    |c1| of the carrier, so the spur is 20 log10 |c1|. The window ends at end (the waveform's
    end when None) and spans cycles reference periods.
    """
    t = np.asarray(t, dtype=float)
    stop = t[-1] if end is None else end
    start = stop - cycles / fref
    grid, phase = phase_wobble(t, vp, kvco_p, start, stop)
    rotation = np.exp(-2j * np.pi * fref * (grid - start))
    component = np.trapezoid(phase * rotation, grid) / (stop - start)
    # A pumping loop always leaves some ripple, so a still vp means a broken waveform.
    if not abs(component) > 1e-12:
        raise MeasurementError("vp has no ripple at the reference frequency")
    return float(20 * np.log10(abs(component)))


def spur_over_ratios(t, vp, kvco_p, ratio=20, ratios=(16, 18, 20), cycles=2, end=None):
    """Spur at each ratio and the worst, from a run at one ratio.

    The proportional varactor's relative gain is taken the same at every ratio, so kvco_p scales
    with the output frequency, N / ratio, while the ripple of vp stays as the pump and filter
    make it. The spur then moves by 20 log10 (N / ratio).
    """
    if ratio not in ratios:
        raise MeasurementError("ratio %r is not among %r" % (ratio, ratios))
    measured = spur_dbc(t, vp, kvco_p, cycles, end=end)
    spurs = {n: measured + 20 * np.log10(n / ratio) for n in ratios}
    worst = max(spurs, key=spurs.get)
    return spurs, worst
