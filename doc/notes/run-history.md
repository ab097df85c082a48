# Run history

These are the results that the README held before the circuits carried junction capacitance, kept as they were written, each figure with the run that made it. Every figure here was taken on a schematic without source and drain junctions (design note Junction geometry), so none of them describes the present design.

## Results before junction geometry

The loop locks at the typical, slow and fast corners in the settling run, and the whole pll on transistors counts every divided cycle and corrects its phase error with the right sign at all three. The control logic closes its loops around the real-number model: it searches the band, acquires frequency and phase and declares lock at N = 16, 18 and 20 at every corner within 10 µs. In the last sign-off run (commit 3b59815) the model bench met the lock-time, bandwidth and jitter rows at every corner, peaking missed its 1.5 dB at the slow corner and N = 18 (1.56 dB), and the logic bench's drift case hopped bands at the fast corner. The logic has changed since to answer both, and the model now holds vref's recovery, which raises the proportional gain, so the trim table has been lowered as well. Model runs on that run's fits meet the bandwidth and peaking rows with the new table, and a scratch logic-bench run with the new preset passed every case, but the next sign-off run must confirm them. Every open row, and every part not yet built, stands in `signoff/pending`.

Every figure below names its bench and says whether it is from the schematic (transistors with estimated wire loads; nothing analog is extracted), the model, the routed layout of the logic or an estimate. "One-bench run" means `signoff sim signoff/howlringclock.toml BENCH --corner C` of the sign-off configuration on this machine, which shared it with four to seven other runs, so run times vary by about 20%.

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

The settling run uses a behavioural ring and divider fitted at the corner to the transistor oscillator (band runs, a centre point with steps on both varactors, and the DAC's operating points), with the sampler, gm pump, filter, comparator, PFD, charge pump, DAC, DAC buffer and bias as transistors and the logic as RTL through d_cosim. Its PFD flip-flops come from the kit's CDL netlist (asap7sc7p5t_28_L.cdl) with estimated wire loads; its fits use the kit's extracted cells. The ten-cycle run is the whole pll on transistors, started in lock at N = 20, with every kit flip-flop from the same CDL netlist. The pump's trim code in these runs came from the pump bench's G at code 8 and trim law at each corner. Both benches now take it from the logic's trim table at N = 20 and the band found, as the logic does, and print it. That is code 5 since the table was lowered for the vref path, and neither bench has run with it yet. None of these runs has noise on, so no figure here is a random jitter.

The closed-loop figures above were taken before the tail reference and the DAC's reference buffers. With both, the sign-off run of CI on a clean clone at commit 3b59815 gave a settling-run lock error of 0.85, 1.17 and 1.41 ps at tt, ss and ff from 27.4, 30.5 and 24.5 ps, in 38 to 42 minutes with eight benches at once, and the model's response to the same step deviated from the settling run's by 12.3%, 20.06% and 14.0% of the step (row model_agreement, limit 20%). With the DAC's bow, vref's recovery and the pump's headroom in the model, the same comparison recomputed from that run's saved settling runs gives 4.54%, 6.44% and 6.86% (model against the schematic settling run, not yet a loop bench run). With the trim table of that run, the same model widens the jitter transfer to 19.8 to 22.1 MHz at tt and 27.6 to 31.5 MHz at ff (model runs alone on the committed parameter sets), because the pump's charge lifts vref and the ring sees it. The trim table has since been lowered to take that gain out (section Loop model and logic). The ten-cycle run there counted every divided cycle and corrected with the right sign at every corner, with a reference spur of -47.7, -58.8 and -43.1 dBc (worst ratio, from its vp ripple) and 4.58 mW of analog supply power at tt, in 42 to 43 minutes. An earlier whole sign-off run of CI (`.ci/run` on a clean clone, 8 cores) gave the same figures for every row of the closed-loop table, met lock_tt, lock, lock_start, lock_count and lock_sign at tt, ss and ff, and ended SIGNOFF OPEN after 47 minutes, with every miss on the list of open items. In it the settling run took 27.8, 27.6 and 32.0 minutes and the ten-cycle run 31.4, 31.3 and 25.5 minutes at tt, ss and ff.

With ptrim 5 from the logic's trim table at N = 20, the settling run at ss gave a lock error of 1.08 ps over the last 40 cycles from a start of 30.6 ps, inside 5 ps after 11 cycles, and the model with vref's recovery deviated from it by 9.62% of the step (loop bench, one-bench run at commit c3adcb4, 37.6 minutes, schematic with a fitted behavioural ring). The settling run at tt and ff and the ten-cycle run have not run with the new table outside the sign-off run.

### Loop model and logic

The model bench measures every block at the corner in short decks (ring at five bands, varactor gains, DAC transfer through three codes and its buffer, tail filter, pump areas at N = 16 and 20, its trim ends and its ceiling, held slope, vref's recovery after a train of pump pulses, PFD windows and charge pump, and the drift through the DAC at the preset code), hands the parameters to the real-number model in model/ (one block a file, event-driven at the reference rate), and runs the model around the logic top `pllctl` at every ratio with seeded noise on. Bandwidth and peaking come from the jitter transfer of a small reference phase modulation, 1 to 50 MHz, over 20000 cycles a point. Jitter is the budget's estimate (below) at the phase-error rms that the model ran with. The table holds one-bench runs of the model bench with the logic and model described below it.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Lock time, reset release to lock flag, worst of N = 16, 18, 20 (limit 10 µs) | 5.91 µs | 5.98 µs | 5.93 µs | model bench, one-bench runs at commit c3adcb4 (model, schematic fits) |
| Lock time from 100 MHz slow and fast, band forced, N = 20 (DR6) | 3.82, 6.68 µs | 4.27, 9.54 µs | 4.04, 9.51 µs | as above |
| Closed-loop bandwidth at N = 16, 18, 20 (limit 6 to 20 MHz) | 12.7, 12.3, 12.4 MHz | 8.3, 8.5, 7.9 MHz | 17.7, 18.0, 18.8 MHz | as above |
| Peaking at N = 16, 18, 20 (limit 1.5 dB) | 0.96, 1.07, 0.84 dB | 1.35, 1.13, 1.28 dB | 0.57, 0.76, 0.64 dB | as above |
| Least phase-error rms the model ran with | 0.76 ps | 0.84 ps | 0.71 ps | as above |
| Jitter, 10 kHz to 100 MHz at 5.0 GHz (limit 3.5 ps, estimate) | 2.36 ps | 2.39 ps | 2.37 ps | as above |
| Jitter lines: tail and bias, ring, DAC and modulator (estimate) | 2.19, 0.74, 0.49 ps | 2.15, 0.85, 0.60 ps | 2.24, 0.66, 0.37 ps | as above |
| Bring-up code: every ratio locked, unreachable target reported | 1, 1 | 1, 1 | 1, 1 | as above |
| Trim code at N = 16, 18, 20 | 3, 4, 5 | 3, 4, 5 | 3, 4, 5 | as above |
| Model bench run time | 27.9 min | 27.9 min | 30.8 min | as above, three corners at once with two fit workers each beside other runs |

The sign-off run of CI at commit 3b59815, before the changes below, gave 6.20, 7.44 and 5.37 µs, 10.9 to 17.4 MHz and 1.03, 1.56 and 0.83 dB at tt, ss and ff, so peaking then missed at ss. The jitter estimate is higher now because the budget's loop takes G from the pump and trim alone: it leaves out the proportional gain that vref adds, so it reads the loop's bandwidth low and passes more of the tail and ring noise than the loop does.

The integrator accumulates in 9.8 bits and KI counts 1/256 code a comparator decision, so its reset value of 1 is half the least step of the runs in the table. The preset and search code is 324 (WORD_MID), which shares the DAC's spare reach between the ring's rise at ff and its fall at ss. KP is 16 codes, because near code 324 a code moves the ring 1.2 to 1.3 times as far as near 256 and a kick of 24 codes carried the phase across the narrow window at ff. With the tail reference every corner finds its band in the same group of eight at each ratio, so one trim code serves all three and G spreads 1.84:1 from ss to ff.

The model holds the DAC's bow through its three measured codes, vref's recovery after the pump's pulses (model/vrefbuf.sv) and the pump's headroom. The pump's charge returns through the filter resistor into vref, which the ring sees, so the proportional gain is about 1.7 to 1.9 times the G of the pump and trim alone. The trim table is therefore 0x3333, 0x4444 and 0x5555, codes 3, 4 and 5 at N = 16, 18 and 20. Model runs of the loop (seed 1, noise on) on the last sign-off run's fits with the vref parameters added give the following (model, not a model bench run, design note vref adds to the proportional gain):

| Figure | tt | ss | ff |
|---|---|---|---|
| Bandwidth at N = 16, 18, 20 (limit 6 to 20 MHz) | 12.7, 12.3, 12.3 MHz | 8.0, 7.4, 7.8 MHz | 18.1, 17.3, 18.7 MHz |
| Peaking at N = 16, 18, 20 (limit 1.5 dB) | 0.92, 0.82, 0.65 dB | 0.98, 1.09, 1.12 dB | 0.66, 0.74, 0.67 dB |

The model bench also starts the loop 100 MHz off either side with the band forced and prints lock_time_100mhz_slow_us and lock_time_100mhz_fast_us (DR6). It runs the C bring-up code of sw/ at every ratio and once with every band 35% slow, and prints bringup_locked and bringup_unreachable. On the last sign-off run's fits the bring-up code locked at every ratio at tt, ss and ff and returned error code 1 for the target that no band reaches (model, design note Bring-up code on the model). The bench runs the budget's decks once for both jitter estimates and the block fits three at a time, which took it from 28.1 to 18.5 minutes at tt on a loaded machine (model bench at tt, two runs, design note Model bench run time).

The logic bench (bench logic, no corners) runs `pllctl` around the model in Verilator and in Icarus, with the parameter sets generated from the model bench's fits at tt, ss and ff, and gives the same verdict in both. Its cases are lock at N = 16, 18 and 20 at every corner, the divider delay swept over a whole ring period at every corner, the target at a band edge and 2.9% from a band, a start 100 MHz off either way, the tail gate starting discharged, no band that reaches the target at either end (failure code given), PFD pulses between clock edges, a forced phase jump, the PFD released with the divided edge 120 ps late and 70 ps early, one extra divided edge after lock, and a drift from 0 °C at 0.735 V to 100 °C at 0.665 V after lock. In the last sign-off run every case passed except the drift at ff, where the loop had locked at code 265 near the former preset of 256 and the DAC reached only about 2.6% below the lock code, so the integrator clamped and the logic hopped two bands. With the preset at 324, KP of 16 and the drift fitted through the DAC at that code (+0.42, -3.18 and +3.51% at tt, ss and ff, schematic decks), a scratch run with the trim table of the time passed every case in both simulators, drift included, with 4.5, 0.5 and 0.6% of room left at the clamp and the worst lock at 9.18 µs (model, design note Drift and the lock code). With the parameter sets generated from the model bench runs in the table above (tests/cases/params_*.args, make model-params) and the trim table 0x3333, 0x4444 and 0x5555, the logic bench passes every case in both simulators (logic bench, one-bench run, 4.2 minutes, failures 0). The reset test of the logic in Icarus leaves no output unknown.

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

### Logic layout

The logic goes through the kit's stock OpenROAD flow on the low-threshold cells, placed at 30% utilisation and a density of 0.50. Placement, clock tree, routing and their repairs see both the slow Liberty (SS, 0.63 V, 100 °C) and the fast one (FF, 0.77 V, 0 °C), and the routed layout is timed again with its extracted parasitics and every delay derated by 5%. Power is taken at the typical Liberty (TT, 0.70 V, 25 °C) at 250 MHz.

| Figure | Value | Run |
|---|---|---|
| Router violations | 0 | flow bench, one-bench runs (routed layout) |
| Setup slack, slow and fast | 0.868 ns, 1.014 ns | as above |
| Hold slack, slow and fast | 0.054 ns, 0.019 ns | as above |
| Logic power at TT | 0.217 mW | as above |
| Cell area and die | 383 µm², 38.2 µm square | as above |
| Flow run time | 14 to 17 min on three threads | as above |
| Supply power at 5.0 GHz and tt, analog and logic (goal 26 mW) | 4.58 + 0.217 = 4.80 mW | ten-cycle run of the sign-off run at commit 3b59815 (schematic) and the flow bench (routed layout) |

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

### Crossings and wire loads

Each block's shortest bench was also run at the crossings of the ranges (slow and cold, fast and hot at low supply, and each process corner with the passives spread the other way), outside CI. The DAC met every row at all four. The counter bench (as it stood before its full count) met the rows of its nearest corner at slow and cold, at fast and hot and at slow with low passives. The sampler's kT/C missed its 0.3 mV row with 100 C and cscale 0.8 (0.32 and 0.33 mV), the pump's linear range at N = 20 read 0.43 ps at ff with rscale and cscale 1.2, and the PFD bench ran past its 20 minutes at ff, 0.665 V and 100 C.

The vco bench met every row at slow and cold. At slow with low passives it missed only kvco_p, with 38.06 MHz/V against at least 40, because the proportional varactor's gain is lowest at the slow corner and falls further with low passives. At fast with high passives it stopped with its own error, "frequency still moving: 3.93469e+09 Hz then 3.92557e+09 Hz", from a band point that had not settled in its window, and at fast and hot it ran past its 40 minutes on a loaded machine and is being run again. The counter bench at fast with high passives stopped in its transient with "Timestep too small" at node srcr, its clock source's node. The cause of neither stop has been found (design note Oscillator and counter at the crossings). The record is generated into doc/crossings.md.

The doubled wire load is run by `make wireload`, which repeats every bench at wireload = 2 and writes doc/wireload.md with each row's margin beside its margin at the normal load, and an area estimate. Its first doubled run timed out on a loaded machine, and a second run of the short benches was stopped after the dac bench had finished at tt and ff, so the report holds those 6 row-corner pairs (every one met, margins within 0.3 ohm of the normal load) and lists the other 167 as missing at wireload 2. The area from the netlists is 28,875 µm² (estimate, basis in the report).

