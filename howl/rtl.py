"""The integral-path logic (intpath) in ngspice through d_cosim, and reading its code back."""

import re
import subprocess
from pathlib import Path

import numpy as np

from howl.measure import MeasurementError, sample
from howl.spice import ROOT, SimulationError, check_log

COSIM = ROOT / "build" / "cosim"
LIBRARY = COSIM / "intpath.so"   # Verilator, through vlnggen
IMAGE = COSIM / "intpath.vvp"    # Icarus, through ivlng

SIMULATORS = ("verilator", "icarus")
CODE_BITS = 9
INPUT_BITS = ("clk", "rst_n", "cmp", "upflag", "dnflag")
OUTPUT_BITS = tuple("code%d" % i for i in range(CODE_BITS)) + ("clear", "clamp_low", "clamp_high",
                                                                "hold")

# d_cosim only warns when its library or the Verilog image fails to load, or
# when the instance has the wrong number of bits, and ngspice still exits 0.
COSIM_FATAL = re.compile(
    r"d_cosim failed|cannot open|no entry function|shim failed|time reversal|"
    r"unable to open|no such file|mismatched",
    re.IGNORECASE)


def _field(name, value, bits):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError("%s must be an integer, not %r" % (name, value))
    if not 0 <= value < 1 << bits:
        raise ValueError("%s = %d does not fit %d bits" % (name, value, bits))
    return [(int(value) >> i) & 1 for i in reversed(range(bits))]


def input_nets(clk, rst_n, cmp, upflag, dnflag, ki, kf, kp, preset, one, zero, locked=0):
    """Digital nets of the d_cosim input list: preset[15:0], then in[29:0], each MSB first."""
    level = {1: one, 0: zero}
    nets = [level[b] for b in _field("preset", preset, 16)]
    nets += [level[b] for b in _field("locked", locked, 1)]
    nets += [level[b] for b in _field("kp", kp, 8)]
    nets += [level[b] for b in _field("kf", kf, 8)]
    nets += [level[b] for b in _field("ki", ki, 8)]
    nets += [dnflag, upflag, cmp, rst_n, clk]
    return nets


def output_nets(prefix):
    """Digital nets of the d_cosim output list, out[12:0] MSB first."""
    return ["%s_%s" % (prefix, name) for name in reversed(OUTPUT_BITS)]


def model_line(name, simulator="verilator", delay=50e-12):
    if simulator == "verilator":
        target = LIBRARY
        setting = 'simulation="%s"' % target
    elif simulator == "icarus":
        target = IMAGE
        setting = 'simulation="ivlng" sim_args=["%s"]' % target
    else:
        raise ValueError("simulator must be one of %s, not %r" % (SIMULATORS, simulator))
    if not target.is_file():
        raise SimulationError("missing %s: run make cosim" % target)
    return ".model %s d_cosim %s delay=%.4g" % (name, setting, delay)


def instance(name, refclk, rst_n, cmp, upflag, dnflag, code, clear, clamp_low, clamp_high,
             ki, kf, kp, preset, vdd, simulator="verilator", delay=50e-12, edge=20e-12,
             hold=None, locked=0):
    """SPICE lines that place intpath between analog nets.

    code is a list of nine nets, LSB first. The inputs switch at vdd/2; the
    outputs swing 0 to vdd with the given edge and change `delay` after the
    reference edge. locked is a static level until the lock detector exists.
    The hold output always drives a net, `name`_hold unless hold names one.
    """
    if len(code) != CODE_BITS:
        raise ValueError("code needs %d nets, not %d" % (CODE_BITS, len(code)))
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    digital_in = ["%s_%s" % (name, n) for n in INPUT_BITS]
    nets_in = input_nets(*digital_in, ki=ki, kf=kf, kp=kp, preset=preset,
                         one=name + "_one", zero=name + "_zero", locked=locked)
    nets_out = output_nets(name)
    analog_out = list(code) + [clear, clamp_low, clamp_high, hold or name + "_hold"]
    digital_out = list(reversed(nets_out))
    return "\n".join([
        model_line(name + "_logic", simulator, delay),
        ".model %s_in adc_bridge in_low=%.4g in_high=%.4g rise_delay=1p fall_delay=1p"
        % (name, vdd / 2, vdd / 2),
        ".model %s_out dac_bridge out_low=0 out_high=%.4g t_rise=%.4g t_fall=%.4g"
        % (name, vdd, edge, edge),
        ".model %s_pullup d_pullup" % name,
        ".model %s_pulldown d_pulldown" % name,
        "a%s_one %s_one %s_pullup" % (name, name, name),
        "a%s_zero %s_zero %s_pulldown" % (name, name, name),
        "a%s_in [%s] [%s] %s_in" % (name, " ".join([refclk, rst_n, cmp, upflag, dnflag]),
                                   " ".join(digital_in), name),
        "a%s [%s]\n+ [%s] %s_logic" % (name, " ".join(nets_in), " ".join(nets_out), name),
        "a%s_out [%s]\n+ [%s] %s_out" % (name, " ".join(digital_out), " ".join(analog_out),
                                        name),
        ""])


def check_cosim_log(text, name="run"):
    bad = [line.strip() for line in text.splitlines() if COSIM_FATAL.search(line)]
    if bad:
        raise SimulationError("%s: %s" % (name, "; ".join(bad[:5])))
    check_log(text, name)


def cosim_files(text):
    """Files that the d_cosim models of a deck load: libraries given by path, and Icarus images."""
    found = re.findall(r'simulation\s*=\s*"([^"]*/[^"]*)"', text)
    found += re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', text)
    return found


def run_case(deck, log, cwd=ROOT, timeout=300):
    """Runs a co-simulation deck with ngspice from cwd; returns the log text."""
    deck = Path(deck)
    log = Path(log)
    if not deck.is_file():
        raise SimulationError("missing %s" % deck)

    # ivlng can hang with both its threads waiting when the image is missing,
    # so every file a model loads is checked before the run.
    for name in cosim_files(deck.read_text()):
        if not (Path(cwd) / name).is_file():
            raise SimulationError("%s: missing %s: run make cosim" % (deck.name, name))

    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=cwd,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError("%s: no end after %d s" % (deck.name, timeout))
    text = log.read_text(errors="replace") if log.exists() else ""
    text += "\n" + result.stdout + "\n" + result.stderr
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exit %d: %s" % (deck.name, result.returncode,
                                                          result.stderr.strip()[-400:]))
    check_cosim_log(text, deck.name)
    return text


def codes(table, instants, vdd, prefix="code"):
    """DAC codes at the given instants from the analog bit columns prefix0..prefix8.

    Every bit must sit within 20% of a rail at each instant; a bit in between
    is an unknown or switching output and raises.
    """
    names = ["%s%d" % (prefix, i) for i in range(CODE_BITS)]
    missing = [n for n in names + ["time"] if n not in table]
    if missing:
        raise MeasurementError("no column %s" % ", ".join(missing))
    if not vdd > 0:
        raise MeasurementError("vdd must be positive")
    result = np.zeros(np.size(instants), dtype=int)
    for weight, column in enumerate(names):
        level = sample(table["time"], table[column], instants) / vdd
        unclear = (level > 0.2) & (level < 0.8)
        if np.any(unclear):
            raise MeasurementError("%s at %.4g of vdd, neither low nor high"
                                   % (column, level[unclear][0]))
        result += (level >= 0.5).astype(int) << weight
    return result
