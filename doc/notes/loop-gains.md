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

These are estimates from the linearised loop, with the model's estimated ring and reference noise. KI = 2 would put the zero at 0.16 of the bandwidth at tt, so KI is the least step the register allows. ss at N = 20 does not lock (see the note Band search at the slow corner) and has no row.

## Frequency acquisition

A flag is read at most once every four cycles. Each read adds KF/8 codes to the integrator and kicks the modulator input by KP codes for one cycle. At tt one code is about 1.1 MHz, which slips the phase by 0.9 ps a cycle. KF = 8 and KP = 24 give a kick of about 21 ps against the 3.5 ps that one read adds to the slip over the four cycles to the next, so the dead-zone loop is damped. KF = 8 still slews 100 MHz in about 1.5 µs.

## Trim table

At every ratio tt and ff find bands in the same group of eight, so one code serves both and splits the difference, and ss finds a band one group up. The codes and the G they give are in the package. Every G lies from 0.21 to 0.30, inside the 0.17 to 0.33 that the architecture allows.
