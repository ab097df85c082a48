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

The settling run locks at the typical corner and misses its lock row at the slow corner. Neither loop bench runs at the fast corner yet, because the oscillator decks find no operating point there. The ten-cycle run on transistors alone counts every divided cycle and corrects with the right sign at the typical and slow corners. At the slow corner the proportional path then holds the ring about 6 ps late, in the pump's saturated range.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Settling run: peak phase error over the last 40 of 62 reference cycles (limit 5 ps) | 2.40 ps | 7.54 ps | no operating point | loop bench, one-bench runs |
| Settling run: phase error at the first counted sample (at least 20 ps) | 23.3 ps | 26.9 ps | | as above |
| Settling run: vp and vi ripple over the last 40 cycles | 104 mV, 1.7 mV | 106 mV, 1.4 mV | | as above |
| Settling run: band, preset code, KI, trim code, fitted Kvco,p and Kvco,i | 21, 240.59, 7, 3, 57 and 1684 MHz/V | 31, 301.95, 8, 4, 55 and 1542 MHz/V | | as above |
| Ten-cycle run: count error, correction sign | 0, 1 | 0, 1 | no operating point | cycles bench, one-bench runs |
| Ten-cycle run: held differential at the first and last sample | -152 mV, -20 mV | -160 mV, -135 mV | | as above |
| Ten-cycle run: phase error at the start and the end, from the detector's fitted zero | 8.5 ps, 1.0 ps | 12.5 ps, 10.1 ps | | as above |
| Ten-cycle run: vp and vi ripple, first pump kick | 108 mV, 3.6 mV, 66 mV | 81 mV, 2.9 mV, 62 mV | | as above |
| Ten-cycle run: supply power at 5.0 GHz, flip-flops from the kit's CDL | 4.90 mW | 4.47 mW | | as above |
| Run time of the loop and cycles benches | 16.9 to 26.1 and 18.5 to 25.8 minutes | 21.4 and 24.3 minutes | | as above, on a machine shared with other runs, by its load |

The settling run uses a behavioural ring and divider fitted at the corner to the transistor oscillator, every other block as transistors and the logic as RTL. Its PFD flip-flops come from the kit's CDL netlist (asap7sc7p5t_28_L.cdl) with estimated wire loads, and its fits use the kit's extracted cells. The ten-cycle run takes every kit flip-flop from the same CDL netlist, because the whole pll finds no operating point with the extracted ones. The PFD windows and the clock-pin loads on the quadrature buffers come from benches with the extracted cells.

The blocks below were each benched alone, with their real next stages, on the schematic (transistors with estimated wire loads; nothing is extracted).

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| DAC codes that do not move vi, negative steps | 0, 0 | 0, 0 | 0, 0 | dac bench, sign-off run |
| DAC largest DNL | 0.38 LSB | 0.39 LSB | 0.38 LSB | dac bench, sign-off run |
| vi at the clamp codes 32 and 479 | 0.185 to 0.498 V | 0.178 to 0.472 V | 0.193 to 0.523 V | dac bench, sign-off run |
| Band counter count error and hold error, divider ratio error at N = 16, 18, 20 | 0 | 0 | 0 | counter bench, sign-off run |
| Highest input tried at which the /2, the 2/3 chain and the counter all work | 9.36 GHz | 8.64 GHz | 10.8 GHz | counter bench, sign-off run |
| Divider tap to fdiv delay at 5.0 GHz | 52 ps | 70 ps | 43 ps | counter bench, sign-off run |
| Loop gain G at trim code 8 and 50 MHz/V, N = 20 and 16 (trim reach 0.34 to 2.43 of code 8) | 0.228, 0.361 | 0.141, 0.224 | 0.359, 0.561 | pump bench, one-bench runs |
| Proportional path linear range at the trimmed code, 10% of chord gain | 5.06 ps | 4.70 ps | 4.48 ps | pump bench, as above |
| Pump tail headroom over its saturation voltage | 63 mV | 66 mV | 62 mV | pump bench, as above |
| Comparator offset sigma (estimate from mismatch sensitivities), and referred to the ring at the trimmed code | 4.7 mV, 0.80 ps | 4.8 mV, 1.41 ps | 4.7 mV, 1.54 ps | pump bench, as above |
| Sampler kT/C | 0.26 mV | 0.27 mV | 0.27 mV | pump bench, as above |
| G change at rscale 0.8 and 1.2 (DR8) | -2.5%, +3.9% | | | pump bench at tt, one-bench run |
| Oscillator range over 32 bands and the clamp codes | 3.58 to 5.89 GHz | 3.33 to 5.18 GHz | 3.70 to 6.19 GHz | vco bench, one-bench runs of the sign-off configuration |
| Largest band step, least overlap, least DAC span | 1.9%, 82%, 5.0 steps | 1.7%, 81%, 5.0 steps | 2.0%, 80%, 4.6 steps | as above |
| Band and code for 5.0 GHz | 19, 332 | 31, 331 | 16, 324 | as above |
| Proportional and integral Kvco at 5.0 GHz | 55 and 1510 MHz/V | 53 and 1391 MHz/V | 45 and 1436 MHz/V | as above |
| qbuf duty at 5.0 GHz, eight clock pins, no mismatch, last 2 ns of a 10 ns run | 49.99 to 50.02% | 50.37 to 50.45% | 49.71 to 49.72% | as above |
| Ring and band bank, buffers, flip-flops at 5.0 GHz | 2.84, 1.60, 0.05 mW | 2.71, 1.53, 0.04 mW | 3.13, 1.56, 0.06 mW | as above |
| Ring drift from 0 C at 0.735 V to 100 C at 0.665 V, against the DAC's room | -7.4% against 4.2% | -14.0% against 3.8% | -3.1% against 4.2% | as above |
| vco bench run time, two ngspice processes | 13.2 min | 14.2 min | 18.2 min | as above |
| PFD effective windows Da and D, reset pulse included, and margin over Da + 150 ps | 29 ps, 297 ps, 116 ps | | | pfd bench outside CI, one-bench run at tt |
| Charge pump up and down current | 30.9, 30.6 uA | | | as above |

The integral-path logic, with the PFD hold, passes its self-checking RTL testbench (83 checks) in Icarus and in Verilator and synthesises in Yosys with no latch.

Every figure above names the run that made it. A figure from a settling run uses a behavioural ring and divider fitted at that corner to the transistor oscillator, with every other block as transistors and the logic as RTL. "Schematic" means transistors with estimated wire loads; nothing is extracted from a layout.

## Using it

Two commands do all the set-up on a fresh machine, from a clone:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the logic for co-simulation and runs the main job, the settling run of the loop at the typical corner (about 25 minutes on this machine) |
| `make test` | installs the Python packages, builds the logic and passes the tests (pytest, the RTL testbenches in Icarus and Verilator, synthesis in Yosys) |

`make bench BENCH=vco CORNER=ss` runs one bench at one corner, and `make cycles` the ten-cycle run of the whole pll on transistors. `make signoff` runs the whole sign-off, as CI does.

The sign-off configuration `signoff/howlringclock.toml` holds the benches that finish within CI's time: the DAC, the dividers and band counter, the detector path and the oscillator range (vco). The settling run (loop), the ten-cycle transistor run (cycles) and the PFD windows (pfd) are defined in `benches/long.toml`, which includes the same locked limits, and run from make. The settling and ten-cycle runs take more than an hour a corner on this machine, and pfd has not yet completed at every corner. Every row that they would meet stands in `signoff/pending` until they fit the sign-off run. The sign-off run itself took about 45 minutes on this machine before the vco bench joined it, most of it the pump bench at ff, against the half hour that CI aims at. The vco bench adds 13 to 18 minutes a corner.
The sign-off configuration `signoff/howlringclock.toml` holds the benches that finish within CI's time: the DAC, the dividers and band counter, the detector path, the settling run (loop) and the ten-cycle run (cycles). The oscillator range (vco) and the PFD windows (pfd) are defined in `benches/long.toml`, which includes the same locked limits, and run from make. They take 10 to 25 minutes at tt and have not yet completed at every corner. Every row that they would meet stands in `signoff/pending` until they fit the sign-off run. Before the loop benches joined it, the sign-off run took about 45 minutes on this machine, most of it the pump bench at ff, against the half hour that CI aims at. The loop and cycles benches take 17 to 26 minutes each at tt and ss and stop within minutes at ff; the whole sign-off run has not been timed with them.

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
