# Drift and the lock code

The band search counts every band with the integrator held at its preset, and the loop starts from the same code. The lock code therefore lies near the preset, and the room that the DAC leaves for the ring's drift after lock is set by where the preset sits in the DAC's frequency range. The preset is code 324 and KP is 16.

## Attempt 1: preset at code 256

In the last sign-off run, drift_ff of the logic bench failed in Icarus and in Verilator. The loop locked at N = 20 on band 17 at code 265, hopped twice during the drift and ended at code 129 (note Drift at the fast corner). drift_tt and drift_ss passed.

Two causes were found.

- The varactor's gain is quadratic in vi, so the DAC's range is lopsided about code 256. In the model bench's fits of that run, code 32 lies 3.0, 3.0 and 2.5% below code 256 at tt, ss and ff, and code 479 lies 6.8, 5.4 and 7.3% above it. The middle of the range lies near codes 331, 314 and 348, and the half-range is 4.9, 4.2 and 4.9%. From code 265 at ff the DAC reached only about 2.6% below the lock code.
- The model bench fitted drift_rel with vi held by an ideal source at the mid level, which leaves out the DAC's own change with supply and temperature. It gave +2.05, -1.51 and +5.04% at tt, ss and ff, against +0.73, -2.67 and +3.46% from the vco bench at a fixed band and code through the DAC.

## Attempt 2: the drift through the DAC, preset 332

The model bench now runs its two drift points with the DAC reference, ladder and buffer in the deck at the logic's preset code. With the preset at code 332, the middle of the three corners' ranges, the two points gave (schematic, band nearest 5.0 GHz, scratch runs of the model bench's decks on the last sign-off run's netlists):

| Corner | Band | 0 °C, 0.735 V | 100 °C, 0.665 V | drift_rel |
|---|---|---|---|---|
| tt | 19 | 5.122 GHz | 5.140 GHz | +0.38% |
| ss | 23 | 5.256 GHz | 5.093 GHz | -3.24% |
| ff | 17 | 5.078 GHz | 5.252 GHz | +3.48% |

The logic bench around the model, with these figures in copies of the parameter sets, then failed five cases in both simulators:

- drift_ss hopped once, because at ss the search chose band 20 and the loop locked at code 374, which left 2.75% above the lock code for a 3.2% fall.
- lock_n18_ff, lock_n20_ff and two of the eight divider delays at ff did not lock within 10 µs. The phase stayed in a sawtooth between -95 and -55 ps, outside the narrow window, with a flag read every few cycles.
- drift_ff failed only because its loop did not lock within 10 µs either. Once locked on band 16 at code 317, it followed the drift to code 144 without a hop.

A code near 324 moves the ring 1.2 to 1.3 times as far as a code near 256. KP of 24 codes then kicks the phase by about 27 ps at ff and code 318, against 22 ps at code 265 and a narrow window of 22 ps (da_eff at ff), so each kick carried the phase across the window and the frequency loop limit-cycled. At ff and N = 20 no preset avoids this with KP of 24. Band 16 locks near code 318, where the kick is too large, and band 17 locks near code 265, where the DAC reaches only 2.7% below the lock code.

## Attempt 3: preset 324 and KP 16

The preset was moved to code 324, which shares the spare reach evenly between the rise at ff and the fall at ss, and KP was lowered to 16. In the same copies of the parameter sets (Verilator), KP of 19 and 20 left lock_n18_ff without lock and KP of 12 left lock_n16_ss without lock. KP of 14, 16, 17 and 18 passed every case, and 16 lies in the middle of that range. The drift points at code 324 gave the following (schematic, as above):

| Corner | Band | 0 °C, 0.735 V | 100 °C, 0.665 V | drift_rel |
|---|---|---|---|---|
| tt | 19 | 5.109 GHz | 5.130 GHz | +0.42% |
| ss | 23 | 5.243 GHz | 5.084 GHz | -3.18% |
| ff | 17 | 5.066 GHz | 5.241 GHz | +3.51% |

With these figures every case of the logic bench passes in Icarus and in Verilator (model, one scratch run, 2.6 minutes), drift_ff included. The worst lock times are 9.18 µs for lock_n18_ff, 8.19 µs for lock_n16_ss and 7.54 µs for start_100mhz_fast. In the last sign-off run they were 4.41, 6.85 and 7.61 µs.

## Margin left

The drift case locks at N = 20 and then moves from 0 °C at 0.735 V to 100 °C at 0.665 V. The reach is taken from the lock code to the clamp on each side, through the model's DAC line and the varactor fit of the last sign-off run. The room at the clamp is the reach that is still left at the code where the drift ends.

| Corner | Band, code at lock | Reach below | Reach above | Drift | Code after drift | Room at the clamp |
|---|---|---|---|---|---|---|
| tt | 18, 330 | 4.8% | 4.8% | +0.42% | 313 | 4.5% below |
| ss | 21, 330 | 4.5% | 3.8% | -3.18% | 460 | 0.5% above |
| ff | 16, 318 | 4.0% | 5.7% | +3.51% | 141 | 0.6% below |

ss and ff keep about half a percent each. The lock code moves with the band that the search picks. With the preset at 332 the loop at ss locked 0.9% away from the frequency at the preset code, nearly a whole band step, so a different band table can take all of this margin. The drift figures come from one band at each corner. The model bench's own run will fit them again at its band and at code 324.
