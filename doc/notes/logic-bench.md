# Logic bench around the model

model/logicbench.sv closes the loop of `pllctl` around the block models and checks the logic's sequences as assertions. Every case starts the models and the logic afresh (reset for four edges, released 1 ns after a rising edge), writes the ratio and any override three edges after release, and prints one line, pass or FAIL, then `failures = N`. It takes the parameter set of one corner and `+corner`, and runs with noise on and a fixed seed. `python3 benches/logic.py` (bench logic, no corners) builds it in Verilator and Icarus (`make logic-bench`), runs it at tt, ss and ff in both, runs the reset test of the logic top, and prints `failures` (cases that fail in either simulator, counted once), `reset_unknowns` and `run_minutes`.

## Cases

Lock means the lock flag within 10 µs of release, still high 200 cycles later, with error code 0.

| Case | Corners | Check |
|---|---|---|
| lock_n16, lock_n18, lock_n20 | tt, ss, ff | cold start and lock at each ratio |
| drift_nN_PLACE_SUPPLY | tt, ss, ff | after lock at N = 16, 18 or 20 the ring drifts from 0 °C to 100 °C with the supply falling from 0.735 V to 0.665 V (vlow) or rising from 0.665 V to 0.735 V (vhigh), and is held 2 µs; still locked, error code 0, no band hop (R6-4, R7-1) |
| divider_delay | tt, ss, ff | lock at N = 16 with the divider delay moved by 0 to 7/8 of a ring period in eight steps (DR4) |
| band_edge | tt, ss, ff | the table shifted so that 5.0 GHz lies midway between two bands; lock (DR1) |
| band_2p9_off | tt, ss, ff | the table stretched to 5.8% steps with 5.0 GHz midway, so the nearest band is 2.9% off; lock (DR1) |
| release_late_120ps, release_early_70ps | tt, ss, ff | band 16 forced at exactly the target, divided edges before the first reference edge and 120 ps after or 70 ps before every reference edge; no PFD pulse of 1 ns or more in the 64 cycles after release, and lock (R5-1, R5-2) |
| extra_divided_edge | tt, ss, ff | one extra divided edge after lock; no PFD pulse of 1 ns or more from 20 to 84 cycles after it, and locked again (R5-3) |
| start_100mhz_slow, start_100mhz_fast | tt | band forced, ring 100 MHz below or above the target at the preset code; lock (DR6) |
| tail_discharged | tt | tail gate empty at reset; lock (R2-2) |
| no_band_too_slow, no_band_too_fast | tt | every band 35% slow, or 50% fast; no lock, failed bit set, error code 1 or 3, or 2 or 4 |
| pfd_between_edges | tt | after lock the divided edge moves 100 ps beyond the wide window, so its filtered pulse lies between clock edges; the lock flag drops within 100 cycles and comes back within 10 µs (DR5) |
| phase_jump | tt | after lock the ring jumps five cycles (a quarter reference period); the lock flag drops within 100 cycles, the loss is counted in EVENTS, and lock returns within 10 µs with no reset |
| acquisition_timeout | tt | reset gains, the ring jumps a quarter reference period every 200 cycles from the end of the search; no lock, failed bit set, error code 7 (R6-5, R7-3) |

Each case name but those at tt alone ends in the corner. The drift is placed three ways at each ratio: where the table puts the target (mid), and with the target 0.45 of a band step below (low) or above (high) the band that the search should find, by shifting the whole table. The ramp is at least 400 µs and long enough for KI = 1 to follow the fitted drift at half duty (512 cycles a code at the DAC's slope at the preset code). Each drift case prints the band and code at lock, the lowest and highest code during the drift, the ramp's length, and the code and error code after it.

Icarus takes 25 to 60 s for each drift case (24 s for 100000 cycles), so Verilator runs all eighteen drift cases at each corner and Icarus the two at N = 20 with the target where the table puts it. Every other case runs in both. The bench checks each run against its own list of expected cases, so a case that a run does not print fails the bench.

The model's band table holds each band at vi_mid (code 256), while the search counts it at the preset code. The cases that place the target against a band therefore scale the table by the varactor fit at the preset code.

The bench first checks that each parameter set carries the sources hash of the tree (note Real-number model of the loop, section Parameters and runs). A set from other sources stops it with a message to run `make model-params`.

## Results

On the committed parameter sets the bench (one-bench run at tt, `signoff sim`, commit 407d8a1, model, seed 1, 2.9 CPU-minutes and 1.8 minutes with two simulator runs at once) gave failures = 0 and reset_unknowns = 0. Every case but the drift gave the same line in both simulators, lock times included.

| Case | tt | ss | ff |
|---|---|---|---|
| lock_n16 (lock time) | pass (6.37 µs) | pass (5.56 µs) | pass (4.13 µs) |
| lock_n18 | pass (7.63 µs) | pass (4.73 µs) | pass (5.44 µs) |
| lock_n20 | pass (5.44 µs) | pass (7.48 µs) | pass (6.55 µs) |
| drift, 18 cases a corner | 18 of 18 pass, codes 290 to 379 | 18 of 18 pass, codes 289 to 459 | 18 of 18 pass, codes 235 to 358 |
| divider_delay | pass | pass | pass |
| band_edge | pass (6.55 µs) | pass (6.52 µs) | pass (7.27 µs) |
| band_2p9_off | pass (6.32 µs) | pass (9.74 µs) | pass (8.17 µs) |
| release_late_120ps (widest pulse) | pass (138 ps) | pass (176 ps) | pass (129 ps) |
| release_early_70ps | pass (58 ps) | pass (28 ps) | pass (67 ps) |
| extra_divided_edge | pass (45 ps) | pass (120 ps) | pass (37 ps) |
| the eight cases at tt alone | pass | | |

phase_jump dropped lock 4 cycles after the jump, counted one loss and locked again 587 cycles later. acquisition_timeout failed 4544 cycles after the restart with error code 7 on band 22, the band of lock_n20_tt. band_2p9_off_ss is the closest to its limit, 0.26 µs inside the 10 µs.

release_early_70ps at ff has been marginal. In two earlier runs, whose drift cases came before it and so changed its noise draws, it failed once in Icarus (widest pulse 70 ps) and once in Verilator (71 ps), each time with no lock within 2500 cycles.
