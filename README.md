# howlringclock

howlringclock is the transmit clock of a 20 Gb/s quarter-rate serializer. It is a sub-sampling PLL around a four-stage pseudo-differential ring oscillator, 4.0 to 5.0 GHz in four quadrature phases, from a 250 MHz reference with N = 16, 18 or 20. It is designed on the ASAP7 predictive kit with low-threshold FinFETs at 0.70 V ± 5%, 0 to 100 °C, as hand-written SPICE for ngspice and synthesisable SystemVerilog.

The loop is hybrid. The analog proportional path (sampler, pulsed gm pump with charge-share attenuation, and a resistor filter) sets the phase noise. The digital integral path replaces the loop-filter capacitor: a StrongARM comparator gives the sign of the phase error, the logic integrates it, and a second-order delta-sigma modulator dithers a 9-bit R-2R DAC onto the integral varactor. A band search over 32 tail-current bands and a dead-zone PFD set the ratio before the sampler takes over.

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

The loop locks at the typical, slow and fast corners in the settling run, and the whole pll on transistors counts every divided cycle and corrects its phase error with the right sign at all three. The control logic closes its loops around the real-number model: it searches the band, acquires frequency and phase and declares lock at N = 16, 18 and 20 at every corner within 10 µs, and the model bench meets the lock-time, bandwidth and jitter rows at every corner. Peaking misses its 1.5 dB at the slow corner and N = 18 (1.54 dB), and the logic bench's drift case hops bands at the fast corner. These, and every part not yet built, stand in `signoff/pending`.

Every figure below is from the schematic (transistors with estimated wire loads; nothing is extracted) and names its bench. "One-bench run" means `signoff sim signoff/howlringclock.toml BENCH --corner C` of the sign-off configuration on this machine, which shared it with four to seven other runs, so run times vary by about 20%.

### Closed loop

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Settling run: peak phase error over the last 40 of 62 reference cycles (limit 5 ps) | 1.26 ps | 1.46 ps | 1.31 ps | loop bench, one-bench runs |
| Settling run: phase error at the first counted sample (at least 20 ps) | 27.4 ps | 30.6 ps | 24.4 ps | as above |
| Settling run: cycles until the error stays within 5 ps | 7 | 8 | 7 | as above |
| Settling run: vp and vi ripple over the last 40 cycles | 75 mV, 0.86 mV | 84 mV, 0.52 mV | 90 mV, 1.41 mV | as above |
| Settling run: band, preset code, trim code and the G it gives, KI (then in 1/128 code) and its step a cycle | 21, 249.23, 7 (G 0.245), 3 (27 kHz) | 31, 326.47, 11 (G 0.245), 3 (29 kHz) | 18, 230.09, 7 (G 0.254), 4 (29 kHz) | as above |
| Settling run: fitted Kvco of the proportional and integral varactors | 64 and 1695 MHz/V | 56 and 1545 MHz/V | 41 and 1472 MHz/V | as above |
| Settling run: run time, and integration tries | 26.3 min, 1 (trap, 3 ps) | 23.8 min, 1 (trap, 3 ps) | 27.6 min, 2 (trap, 2.5 ps) | as above |
| Ten-cycle run: count error, correction sign | 0, 1 | 0, 1 | 0, 1 | cycles bench, one-bench runs |
| Ten-cycle run: phase error at the start and the end, from the detector's fitted zero | 10.5 ps, 1.4 ps | 14.5 ps, 1.2 ps | 6.9 ps, -4.0 ps | as above |
| Ten-cycle run: held differential at the first and last sample | -23.5 mV, -2.9 mV | -65.4 mV, -5.3 mV | -23.2 mV, +11.4 mV | as above |
| Ten-cycle run: probe frequency against 5.0 GHz before the preset code is corrected | -0.5 MHz | +3.1 MHz | -5.7 MHz | as above |
| Ten-cycle run: vp and vi ripple, first pump kick | 237 mV, 4.3 mV, 159 mV | 282 mV, 1.9 mV, 203 mV | 346 mV, 7.7 mV, 148 mV | as above |
| Ten-cycle run: supply power at 5.0 GHz, kit flip-flops from the CDL | 4.89 mW | 4.47 mW | 5.42 mW | as above |
| Ten-cycle run: run time | 28.0 min | 26.5 min | 28.9 min | as above |

The settling run uses a behavioural ring and divider fitted at the corner to the transistor oscillator (band runs, a centre point with steps on both varactors, and the DAC's operating points), with the sampler, gm pump, filter, comparator, PFD, charge pump, DAC, DAC buffer and bias as transistors and the logic as RTL through d_cosim. Its PFD flip-flops come from the kit's CDL netlist (asap7sc7p5t_28_L.cdl) with estimated wire loads; its fits use the kit's extracted cells. The ten-cycle run is the whole pll on transistors, started in lock at N = 20, with every kit flip-flop from the same CDL netlist. The pump's trim code in these runs came from the pump bench's G at code 8 and trim law at each corner. Both benches now take it from the logic's trim table at N = 20 and the band found, as the logic does, and print it. None of these runs has noise on, so no figure here is a random jitter.

The closed-loop figures above were taken before the tail reference and the DAC's reference buffers. With both, the sign-off run of CI on a clean clone gave a settling-run lock error of 0.85, 1.17 and 1.41 ps at tt, ss and ff from 27.4, 30.5 and 24.5 ps, in 38 to 42 minutes with eight benches at once, and the model's response to the same step deviated from the settling run's by 12.3%, 20.06% and 14.0% of the step (row model_agreement, limit 20%). With the DAC's bow, vref's recovery and the pump's headroom in the model, the same comparison recomputed from that run's saved settling runs gives 4.54%, 6.44% and 6.86% (model against the schematic settling run, not yet a loop bench run). The same model widens the jitter transfer to 19.8 to 22.1 MHz at tt and 27.6 to 31.5 MHz at ff (model runs alone on the committed parameter sets), because the pump's charge lifts vref and the ring sees it, so the bandwidth row is expected to miss there until vref is made stiffer. The ten-cycle run there counted every divided cycle and corrected with the right sign at every corner, with a reference spur of -47.7, -58.8 and -43.1 dBc (worst ratio, from its vp ripple) and 4.58 mW at tt, in 42 to 43 minutes. An earlier whole sign-off run of CI (`.ci/run` on a clean clone, 8 cores) gave the same figures for every row of the closed-loop table, met lock_tt, lock, lock_start, lock_count and lock_sign at tt, ss and ff, and ended SIGNOFF OPEN after 47 minutes, with every miss on the list of open items. In it the settling run took 27.8, 27.6 and 32.0 minutes and the ten-cycle run 31.4, 31.3 and 25.5 minutes at tt, ss and ff.

### Loop model and logic

The model bench measures every block at the corner in short decks (ring at five bands, varactor gains, DAC transfer and buffer, tail filter, pump areas at N = 16 and 20 and its trim ends, held slope, PFD windows and charge pump, drift), hands the parameters to the real-number model in model/ (one block a file, event-driven at the reference rate), and runs the model around the logic top `pllctl` at every ratio with seeded noise on. Bandwidth and peaking come from the jitter transfer of a small reference phase modulation, 1 to 50 MHz, over 20000 cycles a point. Jitter is the budget's estimate (below) at the phase-error rms that the model ran with.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Lock time, reset release to lock flag, worst of N = 16, 18, 20 (limit 10 µs) | 6.20 µs | 7.44 µs | 5.36 µs | model bench, one-bench runs (model, schematic fits) |
| Closed-loop bandwidth at N = 16, 18, 20 (limit 6 to 20 MHz) | 13.7, 11.0, 12.7 MHz | 9.0, 7.5, 8.4 MHz | 17.4, 14.9, 16.0 MHz | as above |
| Peaking at N = 16, 18, 20 (limit 1.5 dB) | 0.67, 1.05, 0.72 dB | 1.21, 1.54, 0.93 dB | 0.56, 0.81, 0.60 dB | as above |
| Least phase-error rms the model ran with | 0.68 ps | 0.75 ps | 0.66 ps | as above |
| Jitter, 10 kHz to 100 MHz at 5.0 GHz (limit 3.5 ps, estimate) | 1.79 ps | 1.75 ps | 1.81 ps | as above |
| Trim code at N = 16, 18, 20 and the G it gives (estimate) | 8, 8, 9: 0.30, 0.26, 0.29 | 0.20, 0.18, 0.19 | 0.37, 0.33, 0.36 | as above |
| Model bench run time | 27.5 min | 27.3 min | 31.3 min | as above |

The sign-off run of CI on a clean clone gave the same lock times and bandwidths within 1.5% at tt and ss, and 1.03 and 1.56 dB of peaking there. With the tail reference every corner finds its band in the same group of eight at each ratio, so the trim table cannot tell the corners apart and one code serves all three. G then spreads 1.84:1 from ss to ff, and ss runs at the least G and the most peaking (design note Peaking at the slow corner with a shared trim group). The integrator now accumulates in 9.8 bits with KI in 1/256 code, which halves the least integral step. Model runs of the logic with this change on the sign-off run's fits gave at most 0.91, 0.59 and 0.56 dB of peaking at ss, tt and ff, with the bandwidth inside 7.5 to 18.0 MHz (model, design note Peaking at the slow corner).

The logic bench (bench logic, no corners) runs `pllctl` around the model in Verilator and in Icarus, with the parameter sets generated from the model bench's fits at tt, ss and ff, and gives the same verdict in both. Every case passes except the drift at ff: lock at N = 16, 18 and 20 at every corner, the divider delay swept over a whole ring period at every corner, the target at a band edge and 2.9% from a band, a start 100 MHz off either way, the tail gate starting discharged, no band that reaches the target at either end (failure code given), PFD pulses between clock edges, a forced phase jump, the PFD released with the divided edge 120 ps late and 70 ps early, and one extra divided edge after lock. At ff the ring rises 5.0% between the temperature and supply extremes while the DAC reaches only about 2.6% below the lock code, so the integrator clamps and the logic hops two bands (design note Drift at the fast corner). The reset test of the logic in Icarus leaves no output unknown.

### Blocks

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Oscillator range over 32 bands and the clamp codes | 3.60 to 6.00 GHz | 3.59 to 5.66 GHz | 3.70 to 6.24 GHz | vco bench, one-bench runs |
| Largest band step, least overlap, least DAC span | 2.0%, 81%, 4.9 steps | 1.7%, 81%, 5.0 steps | 2.0%, 80%, 4.5 steps | as above |
| Proportional Kvco at 5.0 GHz | 55 MHz/V | 54 MHz/V | 44 MHz/V | as above |
| qbuf duty at 5.0 GHz, eight clock pins, no mismatch | 49.98 to 50.01% | 50.34 to 50.42% | 49.73% | as above |
| Ring drift from 0 C at 0.735 V to 100 C at 0.665 V, against the DAC's room (margin, limit 0) | +0.7% against 4.2% (+3.4%) | -2.7% against 3.6% (+1.0%) | +3.5% against 4.1% (+0.6%) | as above |
| Ring and buffer power at 5.0 GHz, tail current | 4.26 mW, 4.07 mA | 4.14 mW, 4.13 mA | 4.48 mW, 4.21 mA | as above |
| vco bench run time | 21.1 min | 18.9 min | 22.8 min | as above |
| Quadrature error over 30 seeds of threshold mismatch, worst and rms of the 120 spacings (limit 3 degrees, budget 0.7 degree rms) | 2.30, 0.78 degree | 2.49, 0.82 degree | 2.21, 0.74 degree | quad bench, sign-off run of CI on a clean clone |
| Clock-pin duty over the 30 seeds, four pins (limit 48 to 52%) | 49.34 to 50.72% | 49.72 to 51.20% | 49.09 to 50.43% | as above |
| quad bench run time | 32.4 min | 29.1 min | 34.7 min | as above, with eight benches at once on 8 cores |
| Loop gain G at trim code 8 and 50 MHz/V, N = 20 and 16 | 0.228, 0.361 | 0.141, 0.224 | 0.359, 0.561 | pump bench, one-bench runs |
| Trim reach in G, trimmed codes at N = 20 | 7.04, code 8 | 6.75, code 12 | 6.55, code 5 | as above |
| Proportional path linear range at the trimmed code (10% of chord gain) | 5.06 ps | 4.70 ps | 4.48 ps | as above |
| Pump tail headroom over its saturation voltage | 63 mV | 66 mV | 62 mV | as above |
| Detector slope Kpd | 27.1 mV/ps | 15.3 mV/ps | 46.8 mV/ps | as above |
| Comparator offset sigma (estimate from mismatch sensitivities), and referred to the ring | 4.7 mV, 0.80 ps | 4.8 mV, 1.41 ps | 4.7 mV, 1.54 ps | as above |
| Sampler kT/C | 0.26 mV | 0.27 mV | 0.27 mV | as above |
| G change at rscale 0.8 and 1.2 (DR8) | -2.5%, +3.9% | | | pump bench at tt, one-bench run |
| PFD effective windows Da and D, reset pulse included, and margin over Da + 150 ps | 28.9, 295.6, 114.7 ps | 46.0, 423.4, 224.3 ps | 21.7, 235.1, 62.4 ps | pfd bench, one-bench runs |
| DAC codes that do not move vi, negative steps | 0, 0 | 0, 0 | 0, 0 | dac bench, one-bench runs |
| DAC largest DNL | 0.23 LSB | 0.43 LSB | 0.20 LSB | as above |
| vi at the clamp codes 32 and 479 | 0.185 to 0.498 V | 0.179 to 0.471 V | 0.193 to 0.523 V | as above |
| DAC reference source impedance, worst up to the ladder's bandwidth (limit 90 ohm) | 25.9 ohm | 52.0 ohm | 22.2 ohm | as above |
| Ladder output noise at the worst clamp code, at 1 MHz and at 10 MHz | 24.4, 17.2 nV/rtHz | 27.2, 20.9 nV/rtHz | 22.8, 15.1 nV/rtHz | as above |
| Power of the DAC, its buffer, dacref and the whole bias block | 0.33 mW | 0.30 mW | 0.37 mW | as above |
| Band counter count error and hold error, divider ratio error at N = 16, 18, 20 | 0 | 0 | 0 | counter bench, sign-off run |
| Highest input tried at which the /2, the 2/3 chain and the counter all work | 9.36 GHz | 8.64 GHz | 10.8 GHz | counter bench, sign-off run |
| Full count over 64 reference cycles at 5.0 GHz (640 counts): count error, hold error, bits toggled | 0, 0, 10 | | | counter bench at tt, one-bench run, full-count deck with kit flip-flops from the CDL; the bench took 22.1 min |

The quad bench holds the ring, the band bank, the DAC and bias, and all sixteen buffers with their real loads (the extracted kit flip-flop's clock pin on each qbuf, the sampler, the divider and 60 fF on the auxiliary buffers), at the band and code that give 5.0 GHz. Each of the seeds 1 to 30 sets delvtrand on every transistor of the ring, the tail sources and the buffers (118 devices), Gaussian with a sigma of 25 mV over the square root of the fin count. The rms is over the 0.7 degree budget at every corner, and the qbuf's first nMOS gives most of it (see the note on quadrature error from that device).

The integral-path logic, with the PFD hold, passes its self-checking RTL testbench (83 checks) in Icarus and in Verilator and synthesises in Yosys with no latch. The control logic around it (the top `pllctl` with the sequencer, band search, trim, lock detector and registers) passes its unit testbenches in both simulators and the reset test in Icarus, and synthesises with no latch. Its closed-loop bench around the model is described above.

The band bank takes its current from a tail reference (tailref) whose PTAT share cancels the ring's slowdown with temperature, and its tail sources run near threshold so that they stay in saturation at 0.665 V, which brings the ring's drift inside the DAC's room at every corner (Design review, "Review of the first loop's circuits", R3-2). The near-threshold sources raise the tail's white noise 1.4 to 2.9 times, which makes the tail and bias line the largest of the jitter budget (R3-4, listed). The DAC's ladder is 15 kohm between references buffered by dacref, which holds their source impedance below 90 ohm.

### Jitter budget (estimate)

These figures are estimates from simulated sensitivities and device noise, not from a noisy simulation: ngspice has no periodic noise analysis and its devices are silent in transient. The ring's impulse sensitivity comes from charge kicks in one transient and its devices' noise from .noise at twelve bias points of its cycle; the other blocks' noise comes from .noise of their schematics, and the reference noise is stated (-150 dBc/Hz at 250 MHz, 1/f below 100 kHz). Each source goes through the sampled hybrid loop at G = 0.25 with the bang-bang path linearised at the phase-error rms that the budget solves for, and is integrated from 10 kHz to 100 MHz at 5.0 GHz (design note Jitter budget).

| Line (ps rms, its budget) | tt | ss | ff |
|---|---|---|---|
| ring (1.2) | 0.57 | 0.64 | 0.52 |
| reference (0.5) | 0.14 | 0.11 | 0.15 |
| tail and bias (0.5) | 1.65 | 1.57 | 1.70 |
| sampler and pump (0.3) | 0.022 | 0.035 | 0.014 |
| DAC and modulator (0.45) | 0.35 | 0.42 | 0.29 |
| bang-bang (0.3) | 0.066 | 0.072 | 0.056 |
| total (limit 3.5, stretch 2.5) | 1.79 | 1.75 | 1.81 |

These lines come from the model bench's one-bench runs at each corner, with the band and code that the model locked on and the phase-error rms it ran with. The tail and bias line misses its budget at every corner since the drift repair's near-threshold tail sources (R3-4, listed); the DAC line now meets its budget with the 15 kohm ladder. The total still lies inside the specification's 3.5 ps and its 2.5 ps stretch. `make budget CORNER=tt` runs the same budget at one corner outside the sign-off run.

Each block's shortest bench was also run once at the crossings of the ranges (slow and cold, fast and hot at low supply, and each process corner with the passives spread the other way), outside CI. The DAC met every row at all four, and the counter bench (as it stood before its full count) met the rows of its nearest corner at slow and cold, at fast and hot and at slow with low passives, while its run at fast with high passives was not made. The sampler's kT/C missed its 0.3 mV row with 100 C and cscale 0.8 (0.32 and 0.33 mV), the pump's linear range at N = 20 read 0.43 ps at ff with rscale and cscale 1.2, and the PFD bench ran past its 20 minutes at ff, 0.665 V and 100 C. The record is generated into doc/crossings.md, and each miss has a note in doc/notes.

## Using it

Two commands do all the set-up on a fresh machine, from a clone:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the logic for co-simulation and runs the main job, the settling run of the loop at the typical corner (about 25 minutes on this machine) |
| `make test` | installs the Python packages, builds the logic and passes the tests (pytest, the RTL testbenches in Icarus and Verilator, the logic's reset test in Icarus, synthesis in Yosys) |

`make crossings` runs the shortest bench of each block at the four crossings of the corner ranges, two runs at a time (`WORKERS=4` for more, each crossing in its own run folder), and writes what each printed into doc/crossings.md (`BENCHES="counter pfd"` picks benches, `CROSSINGS="ff_rc_high"` crossings). `make budget CORNER=tt` runs the jitter budget at one corner, prints its lines and saves each line's spectrum, `make bench BENCH=vco CORNER=ss` runs one bench at one corner, `make logic-reset` the logic's reset test (it prints `reset_unknowns`), `make cycles` the ten-cycle run of the whole pll on transistors, and `make signoff` the whole sign-off, as CI does. `make datasheet SIGNOFF_OUT=build/signoff/howlringclock RUN_COMMIT=...` writes the tables of doc/datasheet.md from a sign-off run, and `make plots` draws its plots from that run's folders. `.ci/run` installs what it needs, builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

The sign-off configuration `signoff/howlringclock.toml` holds every bench: counter, dac, pump, pfd, vco, quad, loop and cycles, each at tt, ss and ff. Each bench prints its own run time (`run_minutes`). The longest, loop and cycles, take 25 to 36 minutes a corner on a shared machine, over the half hour a corner that CI aims at, and are the first to speed up.

## Sign-off

The project needs the machine's sign-off command, `signoff`, with ngspice 45, Verilator, Icarus Verilog, Yosys and the ASAP7 kit under `$PDK_ROOT`. `signoff run signoff/howlringclock.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's rows, copied unchanged in `signoff/howlringclock.limits.toml`, and to the project's own rows. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`, which CI prints. Every row not yet met and every part of the specification not yet built stands there with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top netlist pll |
| rtl/ | the control logic and its integral path |
| benches/ | the benches that signoff runs |
| howl/ | Python shared by the benches: deck running, waveform measurements, the behavioural ring for the settling run, the pump's trim law, the jitter budget and the spur |
| tests/ | pytest and RTL tests; tests/cases holds the project's own test inputs |
| doc/ | block interfaces, the design review and the design notes, one failure a note |
| signoff/ | the sign-off configuration, the locked limits and the open items |

## Packages

Python 3.11 with numpy, scipy, pytest and matplotlib from PyPI (requirements.txt). The specification names Verilator and Icarus for the logic; both are used as installed on the machine.
