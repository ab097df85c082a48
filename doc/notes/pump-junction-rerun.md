# Detector path with junction geometry

We reran the pump bench at tt, ss and ff after the junction geometry went onto every device of the sampler, gm pump, filter, comparator and bias. No block was changed, and every row of the bench is met at every corner.

| Row (figure) | Limit | tt | ss | ff |
|---|---|---|---|---|
| pump_gain_n20 (G at code 8, N = 20, 50 MHz/V) | 0.11 to 0.68 | 0.210 | 0.131 | 0.333 |
| pump_gain_n16 (same, N = 16) | 0.11 to 0.68 | 0.334 | 0.209 | 0.526 |
| pump_trim_reach | at least 4 | 7.12 | 6.89 | 6.54 |
| pump_linear (ps) | at least 3 | 5.34 | 4.27 | 4.96 |
| pump_tail_headroom (mV) | at least 0 | 60.8 | 64.5 | 60.8 |
| pump_r_spread_low and high (%) | -5 to 5, tt only | -1.32, +2.77 | | |
| cmp_sign, detector_sign | 1 | 1, 1 | 1, 1 | 1, 1 |
| cmp_delay (ns) | at most 1.0 | 0.091 | 0.126 | 0.065 |
| cmp_offset (sigma, mV) | at most 5 | 4.64 | 4.76 | 4.66 |
| sampler_ktc (mV) | at most 0.3 | 0.252 | 0.262 | 0.262 |

The figures come from one-bench runs of the pump bench (schematic), each 18.7 to 19.0 minutes on a machine at a load of 12 to 18, and 13.9 to 14.1 CPU-minutes.

## What moved

- The held slope fell by 5 to 7%, to 25.3 mV/ps at tt, 14.5 at ss and 43.6 at ff, because the tap buffers now drive their own junctions as well as the hold capacitor. G at code 8 fell with it. The trimmed codes at N = 20 and N = 16 are now 9 and 6 at tt, 13 and 9 at ss, and 5 and 2 at ff, and G at the trimmed code stays between 0.26 and 0.29.
- The tap load in tracking, from which kT/C is taken, reads 64.9 fF at tt, 75.1 fF at ss and 55.1 fF at ff.
- The vp ripple while the sampler tracks more than doubled, to 2.0 mV at tt, 3.4 mV at ss and 1.5 mV at ff. It has no row.
- The comparator offset sigma has only 5% of margin at ss, as before the change.
