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

A flag is read at most once every four cycles. Each read adds KF/8 codes to the integrator and kicks the modulator input by KP codes for one cycle. At tt one code is about 1.1 MHz, which slips the phase by 0.9 ps a cycle. KF = 8 and KP = 24 give a kick of about 21 ps against the 3.5 ps that one read adds to the slip over the four cycles to the next, so the dead-zone loop is damped. KF = 8 still slews 100 MHz in about 1.5 µs. KP has since been lowered to 16, because near the preset code of 324 a code moves the ring further than near 256 and a kick of 24 codes limit-cycled about the narrow window at ff (note Drift and the lock code).

## Trim table

The table is keyed on band[2:1], so each register holds one code for each of four groups of two bands, and bands eight apart share a code. After the comparator took its own sample and the pump window moved one ring period later, the slow corner's G fell further behind tt and ff, and the bands moved with the quieter tail. The model bench runs at commit 57827e5 lock at these bands (model, model bench fits, schematic):

| Ratio | Band tt | Band ss | Band ff |
|---|---|---|---|
| N = 16 | 6 | 6 | 6 |
| N = 18 | 13 | 15 | 13 |
| N = 20 | 22 | 25 | 21 |

With band[3:2], bands 13 and 15 share a group, so ss could not take its own code at N = 18. With band[2:1] they fall in groups 2 and 3, and at N = 20 bands 25, 22 and 21 fall in groups 0, 3 and 2.

Model runs (`howl.modelbench.model_runs`, seed 1, noise on) on those fits with every group at one code gave these bandwidths and peaking at N = 16, 18 and 20 (model):

| Code | ss | tt | ff |
|---|---|---|---|
| 7 | 5.7, 5.4, 4.6 MHz; 1.63, 2.26, 2.01 dB | 10.9, 9.7, 8.8 MHz | 15.7, 12.8, 11.3 MHz |
| 8 | 7.5, 6.4, 6.0 MHz; 1.21, 1.71, 1.50 dB | 13.9, 11.2, 10.2 MHz | 20.4, 16.7, 15.2 MHz |
| 9 | 9.1, 7.5, 7.1 MHz; 0.97, 1.38, 1.20 dB | 17.8, 14.0, 13.0 MHz | 26.3, 22.0, 19.0 MHz |
| 10 | 10.6, 8.8, 8.3 MHz; 0.82, 1.14, 0.99 dB | 22.2, 17.7, 16.2 MHz | 34.2, 26.4, 23.3 MHz |
| 11 | 12.2, 10.0, 9.3 MHz; 0.68, 0.96, 0.79 dB | 26.8, 21.9, 19.2 MHz | 42.9, 32.7, 28.6 MHz |

| Ratio | Groups 3, 2, 1, 0 | Register | tt | ss | ff |
|---|---|---|---|---|---|
| N = 16 | 8, 8, 8, 8 | 0x8888 | 8 | 8 | 8 |
| N = 18 | 11, 8, 8, 11 | 0xB88B | 8 | 11 | 8 |
| N = 20 | 8, 8, 11, 11 | 0x88BB | 8 | 11 | 8 |

ss takes code 11 at N = 18 and 20, where its peaking is below 1 dB. tt took code 9 at N = 20 at first, but the settling run's deck at tt found no operating point with KLU at code 9 (it did at code 8, and at code 9 without KLU), so tt takes code 8 there, 10.2 MHz with 0.77 dB. Group 0 at N = 18 takes ss's code too, since ss may lock one band higher at band 16. The model bench with code 9 for tt at N = 20 gave 13.5, 11.2 and 13.0 MHz at tt, 7.1, 10.6 and 9.2 MHz at ss and 20.7, 16.5 and 14.1 MHz at ff, with the most peaking 1.19 dB at ss and N = 16 (model bench runs at commit 57827e5).

At N = 16 every corner locks at band 6, and G at one code spreads about 2.7 to 1 from ss to ff. Code 8 puts ff at 20.4 to 20.7 MHz, over the 20 MHz limit, and code 7 leaves ss at 5.7 MHz with 1.63 dB, under both of its limits. Code 8 misses by less, so it stands, and bandwidth_high at ff and N = 16 is listed. The band cannot tell the corner at N = 16. A gain measured at start-up (the held slope, or the phase step of one pump pulse) could.

### Fewer fixed cells

The table cannot give N = 16 a code of its own at each corner, so the code that all three share must sit between ff's bandwidth and ss's bandwidth and peaking. Code 8 is the least code without Cxe, and G there is set by the cells that pump at every code. We ran the model on the model bench fits of the committed parameter sets (commit 077100b) with G at code 8 scaled as if the fixed cells were fewer, and code 15 keeping its 8.75 switched cells, at the present table (model, seed 1, noise on):

| Fixed cells | ss, N = 16 | ff, N = 16 | tt, N = 18 (peaking) |
|---|---|---|---|
| 4.00 (as built) | 7.10 MHz, 1.19 dB | 20.68 MHz | 0.98 dB |
| 3.84 | 6.85 MHz, 1.26 dB | 19.50 MHz | 1.02 dB |
| 3.76 | 6.73 MHz, 1.28 dB | 18.87 MHz | 1.02 dB |
| 3.68 | 6.60 MHz, 1.34 dB | 18.23 MHz | 1.09 dB |
| 3.60 | 6.49 MHz, 1.38 dB | 17.57 MHz | 1.11 dB |
| 3.50 | 6.36 MHz, 1.42 dB | 16.95 MHz | 1.16 dB |

3.68 cells leaves about a tenth of each limit's value on all three sides at N = 16 (6.60 against 6 MHz, 18.23 against 20 MHz, 1.34 against 1.5 dB). Every other ratio and corner stays inside its limits, with 8.8 MHz the least bandwidth (ss, N = 20) and 1.09 dB the most peaking (tt, N = 18). The pump's fixed tail is therefore 405 fins and its pairs 648 fins a side, at the cells' own densities. G at code 8 falls by the same 8%, which leaves G at N = 20 and ss about 0.119 against the 0.11 of pump_gain_n20. The model bench's fits on the new netlist give the figures of record.

### Code 9 at N = 18

Once the bank's leakage replica took away the ring's shift with fast, the search at tt and N = 18 chose band 14 in place of 13, which shares group 3 with ss's band 15. On the first model bench run with the replica (table 0xB88B) tt then took code 11 and gave 25.3 MHz, against the 20 MHz limit. Model runs at N = 18 (`howl.modelbench.model_runs`, seed 1, noise on) on the fits of that run, with group 3 at one code (model, schematic fits):

| Group 3 code | tt, band 14 | ss, band 15 |
|---|---|---|
| 8 | 11.1 MHz, 0.65 dB | 6.24 MHz, 1.61 dB |
| 9 | 15.6 MHz, 0.49 dB | 7.9 MHz, 1.15 dB |
| 10 | 21.2 MHz, 0.37 dB | 9.7 MHz, 0.88 dB |
| 11 | 25.3 MHz, 0.25 dB | |

ff locked at band 13 (group 2, code 8) at 15.4 MHz with 0.65 dB. Code 9 is the one code that holds both tt and ss, so TRIM18 is 0x988B. ff would take code 9 too if it locked at band 14, where the section Trim table gave it 22.0 MHz at code 9 on older fits.

## Earlier tables

### Keyed on band[3:2], before the comparator's own sample

vref is now stiff (note A stiff vref for the proportional filter), so the proportional gain is the pump's G within about 1%, and the table is keyed on the band's group of four, band[3:2], in place of the group of eight. Each register holds the four codes of one ratio. At one ratio every corner's band lies within a span of four, so bands 16 to 31 can share the groups of bands 0 to 15 without aliasing. The model bench gives these bands at the logic's lock (model bench fits, schematic):

| Ratio | Band tt | Band ss | Band ff |
|---|---|---|---|
| N = 16 | 7 | 7 | 7 |
| N = 18 | 14 | 16 | 14 |
| N = 20 | 23 | 25 | 22 |

At N = 18 and 20 the slow corner locks two bands above tt and ff, in a group of its own, so it takes a higher code. tt and ff share a group at every ratio, and at N = 16 all three corners lock at band 7.

We ran the model (`howl.modelbench.model_runs`, seed 1, noise on) on the parameter sets of the model bench at each corner with every code from 7 up. Bandwidth in MHz at N = 16, 18 and 20 (model, model bench fits, schematic):

| Code | tt | ss | ff |
|---|---|---|---|
| 7 | 10.9, 9.5, 8.9 | 6.1, 5.5, 5.1 | 17.6, 14.0, 12.6 |
| 8 | 13.9, 11.4, 10.4 | 8.3, 6.9, 6.4 | 21.0, 16.4, 14.3 |
| 9 | 18.2, 14.9, 12.7 | 9.7, 8.2, 7.4 | 27.6, 22.2, 18.8 |
| 10 | 22.8, 18.3, 15.8 | 11.4, 9.7, 8.6 | not run |
| 11 | 28.1, 22.4, 20.5 | 13.1, 11.5, 9.7 | not run |

Code 7 switches in the share capacitance and its G is 0.84 of code 8's, but at ss the bandwidth falls by 0.73, because the bang-bang path's zero sits higher against a lower G. A code of the ss group must also serve tt should tt lock one band higher, so the ss groups take code 10 rather than 11.

| Ratio | Groups 3, 2, 1, 0 | Register | tt | ss | ff |
|---|---|---|---|---|---|
| N = 16 | 10, 9, 7, 7 | 0xA977 | 7 | 7 | 7 |
| N = 18 | 8, 7, 10, 10 | 0x87AA | 8 | 10 | 8 |
| N = 20 | 11, 10, 8, 7 | 0xBA87 | 8 | 10 | 8 |

Groups that no corner reaches take the code of the neighbouring corner, higher toward the slower bands. With this table the model gives (model, model bench fits, schematic):

| Corner | Bandwidth at N = 16, 18, 20 (MHz) | Peaking at N = 16, 18, 20 (dB) |
|---|---|---|
| tt | 10.9, 11.4, 10.4 | 0.60, 0.65, 0.67 |
| ss | 6.1, 9.7, 8.6 | 1.24, 0.68, 0.87 |
| ff | 17.6, 16.4, 14.3 | 0.49, 0.45, 0.51 |

The model bench with this table, its own fits and its own noise figures, one run at each corner, gave (model bench, schematic):

| Corner | Bandwidth at N = 16, 18, 20 (MHz) | Peaking at N = 16, 18, 20 (dB) | Budget's bandwidth at N = 20 |
|---|---|---|---|
| tt | 11.2, 11.5, 10.5 | 0.71, 0.51, 0.71 | 10.9 MHz, 4.2% off |
| ss | 6.4, 9.7, 8.7 | 1.24, 0.75, 0.85 | 8.8 MHz, 0.9% off |
| ff | 17.8, 16.9, 15.1 | 0.48, 0.51, 0.40 | 15.3 MHz, 1.6% off |

At N = 16 the band does not tell the corner, and G at one code spreads about 2.5:1 from ss to ff, wider than one trim step leaves inside 6 to 20 MHz. Code 8 gives 21.0 MHz at ff, and code 7 leaves ss at 6.1 MHz with 1.24 dB. A gain measured at start-up (for example the held slope, or the phase step that one pump pulse gives) would tell the corner where the band cannot.

### First sizing, without vref

G at a code is kvp_rel · area(N) · trim(code) from the fitted parameters, and G at code 8 spreads 1.84:1 from ss to ff at every ratio. A trim step near code 8 is 16% to 20%, so no code keeps both ss and ff inside 0.17 to 0.33 at N = 16 and N = 20. Each code was the one that put the geometric mean of G at ss and ff nearest 0.25, which gave codes 8, 8 and 9 (0x8888, 0x8888 and 0x9999):

| Ratio | ptrim | G tt | G ss | G ff |
|---|---|---|---|---|
| N = 16 | 8 | 0.300 | 0.204 | 0.370 |
| N = 18 | 8 | 0.263 | 0.179 | 0.328 |
| N = 20 | 9 | 0.286 | 0.190 | 0.357 |

The model bench of the last sign-off run with this table gave the following (model, noise on, one seed a ratio):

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

### Codes with the vref path

The pump's charge returns through the filter resistor into vref, and the ring sees vref's excess as well as the pulse, so the proportional gain is about 1.7 to 1.9 times the G above (note vref adds to the proportional gain). Once the model held vref's recovery, codes 8, 8 and 9 gave up to 31.3 MHz at ff. The codes were therefore chosen again from model runs (`howl.modelbench.model_runs`, seed 1, noise on) on the committed parameter sets, which held the last sign-off run's fits with the vref parameters added:

| Corner | Codes 4, 4, 5: bandwidth at N = 16, 18, 20 | Peaking | Codes 3, 3, 4: bandwidth | Peaking |
|---|---|---|---|---|
| tt | 14.5, 12.3, 12.3 MHz | 0.87, 0.82, 0.65 dB | 12.7, 10.7, 11.3 MHz | 0.92, 0.94, 0.80 dB |
| ss | 8.7, 7.4, 7.8 MHz | 0.83, 1.09, 1.12 dB | 8.0, 6.9, 7.2 MHz | 0.98, 1.49, 1.45 dB |
| ff | 20.7, 17.3, 18.7 MHz | 0.51, 0.74, 0.67 dB | 18.1, 15.4, 16.7 MHz | 0.66, 0.83, 0.72 dB |

N = 16 takes code 3, because code 4 gives 20.7 MHz at ff. N = 18 takes code 4 and N = 20 code 5, because code 3 at N = 18 and code 4 at N = 20 give 1.49 and 1.45 dB at ss. The chosen table gives 7.4 to 18.7 MHz and at most 1.12 dB of peaking over the three corners (model, model runs alone, not yet a model bench run).
