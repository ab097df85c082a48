# Run cost of the sign-off run

The sign-off run at commit ecf0d63 spent 325 CPU-minutes in its benches, each bench's own `cpu_minutes` (ngspice and Python together):

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 22.3 | 23.2 | 23.0 |
| vco | 18.1 | 16.0 | 19.8 |
| model | 14.7 | 15.5 | 14.2 |
| cycles | 12.7 | 12.5 | 13.5 |
| counter | 12.2 | 11.9 | 11.7 |
| quad | 9.3 | 8.7 | 9.7 |
| pump | 8.1 | 7.0 | 6.9 |
| pfd | 3.8 | 4.2 | 2.9 |
| dac | 2.4 | 2.2 | 2.5 |
| flow, logic (tt alone) | 12.4, 3.0 | | |

We measured each lever on the decks that this run stored, with its netlists and kit cells, rerun in a scratch folder with the lever as the only change. The machine carried 15 to 20 other processes at the time, so wall and ngspice seconds varied by up to a factor of two from deck to deck. Costs are therefore compared by Newton iterations, since a run's time is its devices times its iterations at a nearly fixed cost each. Figures were taken with each bench's own measurement code from the stored and the rerun waveforms.

A figure's resolution is taken as the error of its measurement at the step the bench already uses. Trap integration's error falls with the square of the step, so we estimate it from the same deck at a smaller step. A lever that moves a figure by more than that error is not taken.

## Levers

| Lever | Decks | Iterations | Figure move | Taken |
|---|---|---|---|---|
| oscillator frequency decks at 3 ps instead of 2 ps | vco, 75 decks at ff | -24% | f_high 0.066%, more than the 2 ps error of 0.05% | no |
| range decks at 2.5 ps | vco, 65 decks at ff | -14% | f_high 0.025%, within the 2 ps error | yes |
| gain decks at 2.5 ps | vco, six gain decks at ff | -14% | Kvco_p 0.23 MHz/V, against 0.06 MHz/V between 1 ps and 2 ps | no |
| full count at 8 ps | counter, full count at ff | | stops 4.7 ns into the run | no |
| full count at 6 ps instead of 4 ps | counter, full count at tt, ss, ff | -22 to -25% | none (counts) | yes |
| settling run at 4 ps instead of 3 ps | loop, settling deck at tt | -21% | start_error 0.14 ps, more than the 3 ps error of about 0.09 ps | no |
| settling run at 3.5 ps | loop, settling deck at tt, ss, ff | -12% | start_error 0.05 to 0.06 ps, share offset 0.7 mV at ff | no |
| settling run shortened from 62 to 58 cycles or fewer | loop, settling deck at tt, ss, ff | -6% or more | lock_error up to 0.9 ps | no |
| quadrature seeds at 2.5 ps instead of 2 ps | quad, seeds 1 and 16 at ff | -22% | 0.027 degree on one spacing, whose error at 2 ps is 0.003 degree | no |
| probe of 1.5 periods in the ten-cycle bench | cycles, probe at tt, ss, ff | -25% of the probe | probe error 0.25 to 0.82 MHz | no |

## Oscillator bench

The frequency decks (every band at both clamp codes, fmax, the six gain points and the four drift points) take 93 to 95% of the bench's ngspice time at each corner. Only frequency is read from them. The fastest deck, band 31 at code 479 at ff (about 5.98 GHz), gave:

| Maximum step | Points | Iterations | Frequency | Against 2 ps |
|---|---|---|---|---|
| 1 ps | 1708 | 5805 | 5.98099 GHz | +0.037% |
| 2 ps (as landed) | 859 | 3450 | 5.97875 GHz | |
| 2.5 ps | 689 | 2859 | 5.97725 GHz | -0.025% |
| 3 ps | 576 | 2466 | 5.97479 GHz | -0.066% |
| 4 ps | 435 | 2091 | 5.96949 GHz | -0.155% |

The moves follow the square of the step, so the 2 ps deck itself reads about 0.05% (3 MHz) slow. At commit ecf0d63 the 4 ps deck ran through at ff, where an earlier circuit had stopped on a flop clock edge (the note on the time step of the oscillator bench).

All 75 frequency decks of the ff corner were rerun at 2.5 ps and at 3 ps, and the bench's figures were taken with the stored duty run:

| Figure at ff | 2 ps (stored) | 2.5 ps | 3 ps |
|---|---|---|---|
| f_low_ghz | 3.41283 | 3.41250 | 3.41214 |
| f_high_ghz | 5.97875 | 5.97725 | 5.97479 |
| f_max_ghz | 6.06826 | 6.06631 | 6.06404 |
| overlap_pct | 80.689 | 80.699 | 80.706 |
| step_max_pct | 2.2009 | 2.2003 | 2.1991 |
| span_steps_min | 4.5559 | 4.5579 | 4.5607 |
| code_5g0 | 327 | 328 | 328 |
| kvco_p_5g0_mhz_per_v | 45.86 | 46.10 | 45.53 |
| kvco_i_5g0_mhz_per_v | 1655.3 | 1654.5 | 1653.6 |
| drift_pct | 2.776 | 2.767 | 2.758 |
| drift_margin_pct | 4.201 | 4.214 | 4.226 |

The gain decks of band 20 at 1 ps gave Kvco_p = 45.80 MHz/V, so 2 ps reads it 0.06 MHz/V high, while 2.5 ps moved it by 0.23 and 3 ps by -0.33. Kvco_p is the difference of two frequencies 9 MHz apart, and a 0.001% difference in their truncation errors shows in it. The bench therefore runs the 64 range decks and fmax at 2.5 ps, and keeps the gain decks, the drift decks (held against the duty run's frequency) and the duty run at 2 ps. The range decks hold 79 to 81% of the bench's ngspice time at each corner, and at 2.5 ps they took 14% fewer iterations at ff (201,546 against 235,254). code_5g0 comes from the range decks and the gain decks, and can move by one code where they differ in step.

The bench with every frequency deck at 2.5 ps ran through at ff on the circuit with the supply-free tail (vco bench, one-bench run at ff, 16.3 CPU-minutes on a loaded machine). It gave f_low 3.341 GHz, f_high 5.867 GHz, overlap 80.5%, largest band step 2.22%, Kvco_p 45.8 MHz/V at 5.0 GHz and a drift margin of 5.02%. The bench as committed, with only the range decks at 2.5 ps, ran at tt on the same circuit in 13.4 CPU-minutes (vco bench, one-bench run at tt) and met every row: f_low 3.355 GHz, f_high 5.767 GHz, overlap 82.4%, largest band step 2.11%, least DAC span 5.0 steps, Kvco_p 54.1 MHz/V at 5.0 GHz, drift margin 8.27% and qbuf duty 50.48 to 50.51%. Most of the move of the range against the sign-off run (3.393 and 5.825 GHz at tt) comes from the new tail, not from the step.

Fewer and longer decks do not help this bench. Every deck starts from its own operating point, which holds the tail filter (time constant 1.3 to 3.0 us in the model's fits) and the DAC buffer (5.5 to 10 ns) at their settled levels, and the ring then settles within the 0.6 ns before its count. A band or code step within one deck would wait on those time constants, against the 0.6 ns and the 2.4 s operating point that it saves. A shorter deck fails the bench's own checks at every corner: with 0.4 to 0.5 ns of settling and 1.3 to 1.5 ns of run, the slowest bands give fewer than the three periods that the count needs, and one at ss was still moving by 0.2%.

## Counter bench

The full count (64 reference cycles on the /2 of 5.0 GHz, 80,736 points at 4 ps) takes about two thirds of the bench's ngspice time and reads only counts. At 6 ps (33 steps an input cycle) it gave the same figures at every corner:

| Corner | 4 ps: points, iterations | 6 ps: points, iterations | Count error, hold error, counts, bits toggled |
|---|---|---|---|
| tt | 80,736, 283,795 | 57,309, 221,286 | 0, 0, 640, 10 at both steps |
| ss | 80,736, 282,846 | 57,309, 213,437 | 0, 0, 640, 10 at both steps |
| ff | 80,757, 283,609 | 57,309, 222,009 | 0, 0, 640, 10 at both steps |

The bench as changed gave every figure of the sign-off run at ss again (counter bench, one-bench run at ss, on the circuit with the supply-free tail, which the counter does not hold), with the full count in 57,309 points at 3.72 iterations a point. It took 9.3 CPU-minutes, against 11.9 in the sign-off run under a heavier load.

At 8 ps the full count stopped with "timestep too small" at the clock source's node 4.7 ns into the run at ff, so 6 ps leaves one step of margin.

The main run reads delay and rise time and keeps a fiftieth of the period. The sweep sets the highest working input and keeps 4 ps, because a coarser step could move the frequency at which the dividers fail.

## Settling run

The settling deck (62 reference cycles after the release, trap at 3 ps, 86,804 points) costs about half of the loop bench. With a 4 ps maximum step it ran through at tt in 65,370 points with 88 rejected, 209,291 iterations against 265,500:

| Figure at tt | 3 ps | 4 ps |
|---|---|---|
| lock_error_ps | 1.6007 | 1.6152 |
| start_error_ps | 26.711 | 26.568 |
| settle_cycles | 8 | 8 |
| vp_ripple_mv | 60.48 | 60.55 |
| vi_ripple_mv | 0.877 | 0.877 |
| detector zero | 5.637 ps | 5.654 ps |

A 3 ps step had moved the offsets by 0.05 ps against 2 ps, so the 3 ps deck's own error is about 0.09 ps, and the start error's move of 0.14 ps is larger. At 3.5 ps the deck ran through at every corner in 12 to 13% fewer iterations:

| Figure | tt: 3 ps, 3.5 ps | ss: 3 ps, 3.5 ps | ff: 3 ps, 3.5 ps |
|---|---|---|---|
| lock_error_ps | 1.6007, 1.5879 | 1.5965, 1.5979 | 1.3075, 1.3006 |
| start_error_ps | 26.711, 26.773 | 29.512, 29.562 | 23.908, 23.970 |
| share_offset_mv | 34.05, 33.99 | 26.71, 26.77 | 44.79, 45.52 |
| rejected points | 4, 55 | 4, 4 | 74, 212 |

The start error moved the other way from its move at 4 ps, so the step's error here is not a smooth bias. Its moves of 0.05 to 0.06 ps match the whole difference between 2 ps and 3 ps, and the share offset at ff moved by 0.7 mV where 2 ps and 3 ps held samples within 0.12 mV. The step stays at 3 ps.

The lock rows judge the last 40 cycles, which begin 22 cycles after the release. Cutting the stored waveforms short of 62 cycles (the deck is causal and its step fixed, so a shorter run gives the same waveform up to its end) moves the lock error at once:

| Cycles | tt | ss | ff |
|---|---|---|---|
| 62 | 1.60 ps | 1.60 ps | 1.31 ps |
| 58 | 1.60 ps | 1.65 ps | 2.20 ps |
| 54 | 1.59 ps | 3.90 ps | 2.34 ps |
| 50 | 1.78 ps | 8.78 ps | 2.36 ps |

At ss the loop settles after 13 cycles and its ripple is still decaying inside the window. The run keeps 62 cycles.

The loop bench also runs the model's block fits for its comparison, 38 to 39% of its ngspice time. They hold the oscillator's band table (five decks) and its four drift points, 160 to 206 s of ngspice a corner (2.1 to 2.6 CPU-minutes). The comparison replaces the band's frequency with the settling run's own fit and runs at a fixed temperature and supply, so it does not appear to need them.

## Quadrature bench

The 30 seed decks take about three quarters of the bench and read the spacing and duty of the four clock pins. Seeds 1 and 16 at ff were rerun at 1 ps and at 2.5 ps:

| Seed, step | Spacings (degrees) | Duties (%) |
|---|---|---|
| 1, 1 ps | 89.807, 90.207, 89.491, 90.495 | 50.031, 50.202, 50.014, 50.315 |
| 1, 2 ps | 89.827, 90.194, 89.531, 90.449 | 50.048, 50.204, 50.029, 50.312 |
| 1, 2.5 ps | 89.819, 90.201, 89.523, 90.457 | 50.058, 50.213, 50.037, 50.320 |
| 16, 1 ps | 89.833, 90.253, 90.640, 89.274 | 50.415, 50.353, 50.099, 50.106 |
| 16, 2 ps | 89.831, 90.254, 90.640, 89.275 | 50.423, 50.369, 50.116, 50.120 |
| 16, 2.5 ps | 89.842, 90.227, 90.641, 89.290 | 50.423, 50.375, 50.133, 50.129 |

The spacings do not follow the square of the step, so the error is not a smooth bias that a coarser step would only scale. At 2.5 ps one spacing of seed 16 moved by 0.027 degree where 2 ps and 1 ps agree within 0.003 degree. The seeds keep 2 ps.

## Ten-cycle run

Its decks hold the whole pll at 2 ps (the note on the run time of the loop benches). The probe runs two reference periods and reads the frequency over the second. Over the first half of that period alone the frequency read 11 to 17 MHz higher at the three corners, because the PFD and the reference pull the ring within each period. Over a whole period that ends half a period earlier (a probe of 1.5 periods) it moved by 0.25 to 0.82 MHz, up to 0.6 of a DAC code at tt, which can change the rounded code that the ten cycles start from. The probe stays as it is.

## Expected cost

Costs after the changes are estimated from the iterations of the reruns, scaled by each changed group's share of its bench's ngspice time in the sign-off run at commit ecf0d63. The other benches are unchanged by this work.

| Bench (CPU-minutes) | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| vco | 18.1, 16.0 | 16.0, 14.1 | 19.8, 17.6 |
| counter | 12.2, 10.4 | 11.9, 10.0 | 11.7, 10.0 |
| all benches | | | 325 before, 313 after |

The pump bench's mismatch run adds a few minutes a corner to this. The run stays well above 250 CPU-minutes, because its largest parts are fixed by what they measure: the settling deck's 62 cycles at 3 ps, the whole-pll decks at 2 ps, the model's block fits inside the loop bench (8.6 to 9.1 minutes a corner, by their share of the bench's ngspice time), and the full count's 64 reference cycles.

## Detector and PFD fits made once a run

The loop bench fits the model's blocks for its comparison on one core beside the settling deck: the detector, PFD and oscillator groups. The detector and PFD groups are the same decks on the same netlist as the model bench's at that corner. They are now fitted once a run (the module howl/fitshare.py): the first of the two benches to reach a group fits it under a file lock in the run's output folder, keyed on the corner and the netlist's statements, and the other reads it. The figures are the same, because the decks are the same; only the oscillator group, which the loop bench runs about its own band, stays in both.

Before the change, the doubled wire-load run at commit 8dfc8ac (five benches at once on a machine that also carried other runs) gave the loop bench 55.2, 56.5 and 57.6 CPU-minutes at tt, ss and ff, and all its benches but the pump bench 700 CPU-minutes. In the whole sign-off run of `.ci/run` at commit 77f9bb8 the loop bench read both groups from the model bench's store at every corner and took 33.0, 34.3 and 34.9 CPU-minutes, with the model bench at 38.0, 40.8 and 39.4 and the oscillator bench at 35.9, 33.1 and 39.4. The two runs differ in load and wire load, so the saving of about 22 CPU-minutes a corner is an estimate. The run stays far above 250 CPU-minutes: the oscillator, model and loop benches at three corners and the quadrature bench at ss and ff took 367 CPU-minutes between them, with the quadrature bench at tt (stopped at its limit), the ten-cycle, counter, pump, PFD, DAC, logic and flow benches on top.
