# howlringclock

howlringclock is the transmit clock of a 20 Gb/s quarter-rate serializer. It is a sub-sampling PLL around a four-stage pseudo-differential ring oscillator, 4.0 to 5.0 GHz in four quadrature phases, from a 250 MHz reference with N = 16, 18 or 20. It is designed on the ASAP7 predictive kit with low-threshold FinFETs at 0.70 V ± 5%, 0 to 100 °C, as hand-written SPICE for ngspice and synthesisable SystemVerilog.

The loop is hybrid. The analog proportional path (sampler, pulsed gm pump and a resistor filter) sets the phase noise. The digital integral path replaces the loop-filter capacitor: a StrongARM comparator gives the sign of the phase error, the logic integrates it, and a second-order delta-sigma modulator dithers a 9-bit R-2R DAC onto the integral varactor. A band search over 32 tail-current bands and a dead-zone PFD set the ratio before the sampler takes over.

```
 refclk ─┬──────────────► sampler ──► gm pump ──► R ∥ C2 ──► vp ──────────────┐
         │                   ▲  held voltage ──► StrongARM ──► cmp ─┐          │
         ├──► dead-zone PFD ─┼─► charge pump ─────────────► vp      │          ▼
         │        ▲          │   up, dn flags ─────────────────┐    │     ring (4 stages, 8 phases)
         │        │          │                                 ▼    ▼          ▲  ▲
         │     divider ◄─────┴── aux buffers ◄── ring     integrator ─► DSM ─► 9-bit DAC ─► buffer ─► RC ─► vi
         │    /2, 2/3 x3 ──► band counter                                          band bank ─► tail
         └──────────────────────► control logic
 ring ──► quadrature buffers ──► ck0 ck90 ck180 ck270 (each into a serializer input flop)
```

## Results

RESULTS_TABLE

Every figure above names the run that made it. A figure from a settling run uses a behavioural ring and divider fitted at that corner to the transistor oscillator, with every other block as transistors and the logic as RTL. "Schematic" means transistors with estimated wire loads; nothing is extracted from a layout.

## Using it

Two commands do all the set-up on a fresh machine, from a clone:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the logic for co-simulation and runs the main job, the settling run of the loop at the typical corner |
| `make test` | installs the Python packages, builds the logic and passes the tests (pytest, the RTL testbenches in Icarus and Verilator, synthesis in Yosys) |

`make bench BENCH=vco CORNER=ss` runs one bench at one corner. `make signoff` runs the whole sign-off, as CI does.

## Sign-off

The project needs the machine's sign-off command, `signoff`, with ngspice 45, Verilator, Icarus Verilog, Yosys and the ASAP7 kit under `$PDK_ROOT`. `signoff run signoff/howlringclock.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's rows, copied unchanged in `signoff/howlringclock.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`, which CI prints. Every row not yet met and every part of the specification not yet built stands there with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top netlist pll |
| rtl/ | the integral path's logic |
| benches/ | the benches that signoff runs |
| howl/ | Python shared by the benches: deck running, waveform measurements, the behavioural ring for the settling run |
| tests/ | pytest and RTL tests; tests/cases holds the project's own test inputs |
| doc/ | block interfaces, the design review and the design notes |
| signoff/ | the sign-off configuration, the locked limits and the open items |

## Packages

Python 3.11 with numpy, scipy, pytest and matplotlib from PyPI (requirements.txt). The specification names Verilator and Icarus for the logic; both are used as installed on the machine.
