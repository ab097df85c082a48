# Band search and the tail's lag

## What we saw

On the logic bench around the model with the committed parameter sets (one-bench run at commit 1ec1f05, Verilator), drift_n16_low_vlow_ss and drift_n16_low_vhigh_ss failed. With the target 0.45 of a band step below band 6, the loop locked at code 420 to 421, and the drift moved it into the clamp, so it hopped twice on the first diagonal and once on the second. Every other drift case passed.

## Cause

The search had ended on band 4, a band and a half from the target. We ran the case alone with the counts printed at each decision (model, ss set, Verilator):

| Band | Count | Target | Band the tail had reached at the decision |
|---|---|---|---|
| 16 | 588 | 512 | 16.00 |
| 8 | 550 | 512 | 8.92 |
| 4 | 512 | 512 | 4.56 |
| 2 | 490 | 512 | 2.29 |
| 3 | 489 | 512 | 2.92 |

The tail gate follows a band change through its fast filter, tail_tau_fast of 159 ns at ss (65 ns at tt, 36 ns at ff), while each count waits only 16 cycles (64 ns) before the gate opens. Averaged over the gate, a count leans toward the band counted before it by about 0.32 of the distance at ss. Band 4, counted just after band 8, read exactly the target instead of about 500, so the search went down and kept band 4 as the nearer of bands 3 and 4. Band 4 at the preset code runs 2.4% below the target (worked from the ss set), and the loop pulled it in only at code 420.

A longer settling time would remove the lean, but 3 time constants at ss cost about 100 more cycles in each of the five counts, 2 µs in all, while the 2.9%-off case already locks in 8.7 µs of the 10 µs.

## Fix

After the binary search the logic now walks one band at a time toward the target, from the last band it counted, until a band reads on the other side. If the band before that was counted coming from the other side, it is counted once more from the new band. The two counts about the target then lean toward each other by the same amount, so the nearer of the two is still the band nearer the target (doc Control logic, section Band search). When the binary search is right, the walk adds one or two counts (87 or 174 cycles). In the failing case it counted bands 4, 5, 6 and 5 again (497, 505, 513 and 510) and kept band 6.

The band search testbench now also runs every target between bands 2 and 9 of a table with 1.5% steps through a counter whose oscillator lags each band change by 160 ns. The search without the walk fails 29 of those targets, and the walk none.

On the committed sets the logic bench (one-bench run at tt, `signoff sim`, commit 41476b8, model) then passed both low cases at ss, locked on band 6 at codes 295 and 297, and failed one case, drift_n16_high_vlow_ss. The lock times moved by −1.5 to +1.7 µs against the run before, and the longest is 8.83 µs (band_2p9_off_tt, 8.71 µs before).

## The lock code at ss and the preset

With the walk, one case still failed. With the target 0.45 of a band step above band 6 at ss, the walk kept band 6 (counts 511 and 513 for bands 6 and 7, a tie, so the lower band), and the loop locked at code 352. drift_n16_high_vlow_ss then reached the clamp at code 481 and hopped. Before the walk the lean had picked band 7, and the case passed. Worked from the ss set (model fits, not a run):

| Figure | Value |
|---|---|
| DAC span, code 32 to 479 | 9.14% |
| middle of the span | code 308 |
| preset code 324, above the middle | 0.37% |
| band step at band 6 | 1.49% |
| drift on the first diagonal | −3.45% |
| span less twice the drift, one band step and two DAC counts | 0.72% |
| lock code with the target 0.45 of a step above band 6 | 352 |
| reach above the lock code | 3.49% |

The specification's drift margin holds the drift with the lock within half a band step of the span's middle, and its 0.72% lets the lock lie up to 1.10% above the middle at ss. Here the lock lay 1.04% above the middle, 0.37% from the preset code and 0.67% from the placement, and left 0.04% (about two codes) above the drift's end. The loop dithers about its code and lags the ramp by a few codes, so it reached the clamp. Band 6 is the nearer band at the preset code, so no choice between the two neighbours counted there mends this. The search counted the bands at a code that sits at a different place in the span at each corner (codes 326, 308 and 346 are the middles at tt, ss and ff).

We first tried the preset code lower, on scratch copies of the logic (model, all cases in Verilator at the three corners, committed sets). At code 316 every case passed, but drift_n16_high_vlow_ss still came within four codes of the clamp (code 477) and band_2p9_off_tt took 9.28 µs. At code 308 band_2p9_off_ff did not lock within 10 µs.

## Fix: counting at the middle of the span

The search now counts each band with the DAC at code 479 for the first and last quarter of the gate and at code 32 for the middle half, so the count is the band's mean frequency at the two ends of the span, which is its frequency at the middle of the span at every corner (doc Control logic, section Band search). The two steps of the DAC lie inside the gate and cancel but for the varactor's curvature, which makes the count read 0.18 to 0.23% low (worked from the committed fits). The loop then locks within about half a band step of the middle, as the drift margin assumes. Acquisition still starts from code 324. The cancellation assumes that the DAC settles alike up and down. The model's DAC is first-order, and no transistor run has stepped the DAC between codes 32 and 479 yet. A difference of 5 ns between its rise and its fall would move a count by about 0.1%.

On the committed sets the logic bench (one-bench run at tt, `signoff sim`, commit 407d8a1, model) passed every case, failures = 0. drift_n16_high_vlow_ss now locks on band 7 at code 290 and ends the ramp at code 431, 50 codes below the clamp. Over all drift cases the code stayed between 290 and 379 at tt, 289 and 459 at ss, and 235 and 358 at ff. The longest lock is band_2p9_off_ss at 9.74 µs (8.58 µs before, same band and lock code). At N = 20 the loop now locks on band 26 at ss and band 20 at ff (25 and 21 before), in the same trim groups.
