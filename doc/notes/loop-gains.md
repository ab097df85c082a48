# Loop gains and trim table

The reset values of KI, KF, KP and the trim table in rtl/pllctl_pkg.sv were chosen on the logic bench around the model at the committed parameter sets of tt, ss and ff (model, noise on).

## Integral gain

A bang-bang integral path has the gain sqrt(2/π)/σ for a phase-error rms σ, so its zero is highest where the rms is smallest. We ran the model locked for 2000 cycles with noise on at every corner and ratio and put the integral step of KI = 1 (1/128 code a decision) against the proportional G of the trimmed code. The zero is (I/G)·fref/2π, where I is the timing step a cycle per second of error.

| Corner | N | ptrim | G | Bandwidth (MHz) | Error rms (ps) | Zero at KI = 1 (MHz) | Zero over bandwidth |
|---|---|---|---|---|---|---|---|
| tt | 16 | 5 | 0.222 | 10.0 | 1.37 | 0.62 | 0.06 |
| tt | 18 | 6 | 0.214 | 9.6 | 1.41 | 0.79 | 0.08 |
| tt | 20 | 7 | 0.211 | 9.4 | 1.42 | 0.75 | 0.08 |
| ss | 16 | 10 | 0.260 | 12.0 | 1.25 | 0.62 | 0.05 |
| ss | 18 | 11 | 0.258 | 11.9 | 1.25 | 0.59 | 0.05 |
| ff | 16 | 5 | 0.296 | 14.0 | 1.17 | 0.58 | 0.04 |
| ff | 18 | 6 | 0.287 | 13.5 | 1.20 | 0.63 | 0.05 |
| ff | 20 | 7 | 0.284 | 13.3 | 1.22 | 0.59 | 0.04 |

These are estimates from the linearised loop, with the model's estimated ring and reference noise. KI = 2 would put the zero at 0.16 of the bandwidth at tt, so KI is the least step the register allows. ss at N = 20 does not lock (see the note Band search at the slow corner) and has no row. The accumulator has since gained a fractional bit, and KI = 1 is now 1/256 code (note Peaking at the slow corner).

## Frequency acquisition

A flag is read at most once every four cycles. Each read adds KF/8 codes to the integrator and kicks the modulator input by KP codes for one cycle. At tt one code is about 1.1 MHz, which slips the phase by 0.9 ps a cycle. KF = 8 and KP = 24 give a kick of about 21 ps against the 3.5 ps that one read adds to the slip over the four cycles to the next, so the dead-zone loop is damped. KF = 8 still slews 100 MHz in about 1.5 µs.

## Trim table

With the tail reference of the drift repair the bands move together over the corners, and at every ratio tt, ss and ff lock in the same group of eight bands (model bench fits, schematic):

| Ratio | Band tt | Band ss | Band ff | Group |
|---|---|---|---|---|
| N = 16 | 4 | 5 | 3 | 0 |
| N = 18 | 11 | 13 | 10 | 1 |
| N = 20 | 19 | 23 | 17 | 2 |

The group no longer tells the corner, so one code serves all three. G at a code is kvp_rel · area(N) · trim(code) from the fitted parameters, and G at code 8 spreads 1.84:1 from ss to ff at every ratio. A trim step near code 8 is 16% to 20%, so no code keeps both ss and ff inside 0.17 to 0.33 at N = 16 and N = 20. Each code is the one that puts the geometric mean of G at ss and ff nearest 0.25, and every G then lies inside the 0.155 to 0.40 that the bandwidth of 6 to 20 MHz needs. Groups that no corner reaches take the code of the group beside them, so the registers are 0x8888, 0x8888 and 0x9999. The band search on the logic bench ends one band off the nearest at times (band 24 at ss for N = 20, in group 3), which is why the neighbouring groups repeat the code.

| Ratio | ptrim | G tt | G ss | G ff |
|---|---|---|---|---|
| N = 16 | 8 | 0.300 | 0.204 | 0.370 |
| N = 18 | 8 | 0.263 | 0.179 | 0.328 |
| N = 20 | 9 | 0.286 | 0.190 | 0.357 |

The next code down would give 0.157 at ss for N = 16 and 0.161 for N = 20, and the next code up 0.393 at ff for N = 18.

The model bench with this table gave the following (model, noise on, one seed a ratio):

| Corner | N | Bandwidth (MHz) | Peaking (dB) | Lock time (µs) | Error rms (ps) |
|---|---|---|---|---|---|
| tt | 16 | 13.7 | 0.67 | 4.41 | 0.68 |
| tt | 18 | 11.0 | 1.05 | 6.20 | 0.74 |
| tt | 20 | 12.7 | 0.72 | 5.81 | 0.71 |
| ss | 16 | 9.0 | 1.21 | 6.84 | 0.75 |
| ss | 18 | 7.5 | 1.54 | 5.26 | 0.80 |
| ss | 20 | 8.4 | 0.93 | 7.44 | 0.75 |
| ff | 16 | 17.4 | 0.56 | 5.36 | 0.66 |
| ff | 18 | 14.9 | 0.81 | 4.41 | 0.69 |
| ff | 20 | 16.0 | 0.60 | 4.98 | 0.68 |
