# Quadrature error from the qbuf's first nMOS

## What we saw

The quad bench of the sign-off run at commit ecf0d63 (schematic, 30 seeds of 25 mV/sqrt(fins), at the band and code that give 5.0 GHz) gave these phase spacing errors over the 120 spacings of each corner.

| Corner | Worst | rms | Share of the first nMOS (fit) |
|---|---|---|---|
| tt | 2.71 degrees | 0.89 degree | 0.81 degree |
| ss | 2.90 degrees | 0.97 degree | 0.91 degree |
| ff | 2.45 degrees | 0.82 degree | 0.71 degree |

The worst met the specification's 3 degrees at every corner, but the rms was over the 0.7 degree budgeted for stage and buffer mismatch (Architecture, Budgets, from Design review, DR12), and the 1.5 degree stretch row would need about 0.45 degree rms.

## Cause

We fitted the 120 spacings of each run against the seeds' own offsets on the four devices of each quadrature pin's qbuf, one sensitivity a device shared by the four pins. The table gives the tt fit of that run.

| qbuf device | Fins | Offset sigma | Pin delay per mV | Spacing rms it gives |
|---|---|---|---|---|
| first nMOS (N1n) | 12 | 7.2 mV | -0.083 degree | 0.81 degree |
| first pMOS (N1p) | 11 | 7.5 mV | +0.013 degree | 0.14 degree |
| second nMOS (N2n) | 8 | 8.8 mV | 0.000 degree | 0.00 degree |
| second pMOS (N2p) | 12 | 7.2 mV | -0.018 degree | 0.19 degree |

ss and ff gave -0.093 and -0.072 degree per mV on the first nMOS. The ring, the tail sources and the auxiliary buffers leave 0.34 degree at tt (0.28 at ss, 0.38 at ff), which no change to qbuf can remove.

The first nMOS sets the falling edge of the first inverter's output, which gives the pin's rising edge. Its offset moves the trip point against the ring's edge, and the self-bias takes back only part of it, because the input settles where the output's mean equals its own and not at the trip point. The first pMOS mostly moves the pin's falling edge, so it shows in the duty more than in the spacing.

## Fix

The first inverter of qbuf is now three times larger (N1n 36 fins, N1p 33 fins), with N1p kept at 11/12 of N1n so that the trip point, the running level of the input and the duty stay where the duty note put them. The second inverter is doubled (N2p 24 fins, N2n 16 fins), because with the first stage fixed N2p became the second largest share. auxbuf's first inverter grows by the same factor (N1n 36, N1p 24), so every ring node still carries the same pair of first inverters.

### Sizes tried

Exploratory decks of the quad bench's own oscillator deck (schematic, tt, band 24, code 264, every device at 20 nm) ran 14 ns with +20 mV on one device of each quadrature pin's qbuf, and a reference run with none. The shift of each pin's rising edge over the last 2 ns, times sqrt(2) and the device's sigma, gives its share of the spacing rms. The qbuf column adds the four devices and leaves out the rest of the ring.

| First inverter, qbuf (auxbuf) | Second inverter | Ring | N1n shift per mV | qbuf share | Pin duty |
|---|---|---|---|---|---|
| 12/11 (12/8), as before | 12/8 | 5.014 GHz | -0.081 degree | 0.87 degree | 50.27 to 50.52% |
| 24/22 (24/16) | 12/8 | 4.952 GHz | -0.075 degree | 0.63 degree | 50.01 to 50.51% |
| 36/33 (36/24) | 12/8 | 4.895 GHz | -0.077 degree | 0.51 degree | 50.17 to 50.54% |
| 48/44 (48/32) | 12/8 | 4.842 GHz | -0.077 degree | 0.46 degree | 50.23 to 50.47% |
| 36/17 (36/12) | 12/8 | 4.935 GHz | -0.085 degree | 0.55 degree | 52.18 to 52.31% |
| 36/33 (36/24), 80 fF coupling | 12/8 | 4.888 GHz | -0.077 degree | 0.51 degree | 50.35 to 50.47% |
| 36/33 (36/24) | 24/16 | 4.895 GHz | -0.079 degree | 0.50 degree | 50.41 to 50.44% |

We drew these conclusions.

- The edge shift per mV hardly moves as the first inverter grows, so its share falls as one over the square root of the fins while the load grows with the fins.
- A first pMOS below 11/12 of the nMOS lowers the trip point and lifts the duty by about 2 points, so N1p must grow with N1n.
- A coupling capacitor of 80 fF instead of 40 fF gave the same edge shift, so little of the ring's swing is lost across it, and it stays at 40 fF.
- Four times the fins would lower the total by about 0.04 degree and take range_high at ss to 5.26 GHz (runs below), too close to the 5.25 GHz kept for layout.

A longer first nMOS would match better for the same load, but the quad bench draws each offset from the fins alone (25 mV/sqrt(fins) at any length), so it could not show the gain. We kept 20 nm.

The same decks at ss (band 30, code 267, second inverter 12/8) gave -0.085 degree per mV on N1n and a qbuf share of 0.57 degree, and at ff (band 26, code 256, second inverter 24/16) -0.071 degree per mV and 0.46 degree.

### Load on the ring

The buffers' first inverters hang on every ring node through their 40 fF coupling capacitors. We read the load they put on the ring from short frequency runs (schematic, tt, band 24, code 264).

| Change | Ring frequency | Shift |
|---|---|---|
| First inverters as before | 5.000 GHz | |
| 10 fF more on every ring node | 4.785 GHz | -4.3% |
| First inverters three times larger | 4.880 GHz | -2.4% |

A ring node therefore carries about 223 fF, and the larger first inverters add about 5.5 fF to it. In the sizes tried above each step of 12 nMOS fins cost about the same frequency (-1.24%, -1.15%, -1.08%), so the load grows in proportion to the fins, about 0.064 fF a fin of first inverter, or 8.2 fF a node from both buffers now. At ss, band 31 and code 479, the point that sets range_high, the same runs fell from 5.443 to 5.318 GHz (-2.3%), and to 5.261 GHz with four times the fins. The vco bench with the new sizes (one-bench runs, schematic) gave the figures below, beside the sign-off run at commit ecf0d63, which came before the tail reference changed. Every vco row was met at each corner.

| Corner | range_high | Duty at 5.0 GHz | Buffer power | range_high at ecf0d63 | Buffer power at ecf0d63 |
|---|---|---|---|---|---|
| tt | 5.623 GHz | 50.41 to 50.52% | 1.73 mW | 5.825 GHz | 1.52 mW |
| ss | 5.319 GHz | 50.58 to 50.74% | 1.66 mW | 5.410 GHz | 1.46 mW |
| ff | 5.709 GHz | 50.34 to 50.36% | 1.84 mW | 5.979 GHz | 1.49 mW |

The pump bench feeds its sampler through two auxbufs. At tt (one-bench run, schematic) it met every row, with Kpd at 0.806 V/rad and the pair's linear range at 5.12 ps, against 0.805 V/rad and 5.34 ps at commit ecf0d63.

The vco bench's qbuf_cin_ff and auxbuf_cin_ff come from a small-signal run at 5 GHz with the input at its self-bias point. The table gives them before (sign-off run at commit ecf0d63) and after (the bench's AC deck in an exploratory run, and the vco bench at ss). qbuf's figure jumped from 0.41 to 5.5 fF between one and two times the fins at tt, while the ring's frequency moved in equal steps, so it does not follow the running load, which the frequency shift above measures.

| Corner | qbuf before | qbuf after | auxbuf before | auxbuf after |
|---|---|---|---|---|
| tt | 0.41 fF | 7.97 fF | 0.36 fF | 6.28 fF |
| ss | 0.42 fF | 5.87 fF | 0.33 fF | 4.75 fF |
| ff | 1.28 fF | 10.16 fF | 0.43 fF | 7.31 fF |

### Result

The quad bench with the new sizes (schematic, 30 seeds, one-bench runs).

| Corner | Band, code | rms | Worst | Duty over the seeds | Spacing with no mismatch |
|---|---|---|---|---|---|
| tt | 26, 270 | 0.59 degree | 1.79 degrees | 50.01 to 51.02% | 0.17 degree |
| ss | 30, 267 | 0.61 degree | 1.74 degrees | 50.22 to 51.27% | 0.25 degree |
| ff | 26, 256 | 0.56 degree | 1.66 degrees | 49.85 to 50.84% | 0.06 degree |

The budget's 0.7 degree is met at every corner, and the worst spacing is under 1.8 degrees against the row's 3. The stretch row's 1.5 degrees is still missed. The fit of each run gives these shares.

| Corner | N1n | N1p | N2n | N2p | Rest |
|---|---|---|---|---|---|
| tt | 0.44 degree | 0.13 degree | 0.07 degree | 0.14 degree | 0.35 degree |
| ss | 0.49 degree | 0.12 degree | 0.06 degree | 0.20 degree | 0.30 degree |
| ff | 0.41 degree | 0.15 degree | 0.02 degree | 0.08 degree | 0.36 degree |

N1n still gives the largest share, but the rest of the ring now comes close to it.

The spacing with no mismatch (zero_phase_error_deg) rose from 0.04 to 0.17 degree at tt and from 0.10 to 0.25 degree at ss. It is not a steady error. The self-biased inputs of the p and n halves start apart, by 0.046 vdd over the first nanosecond of the tt reference run against 0.013 vdd before the change, and meet with a time constant near 4 ns, so the 10 ns reference run ends less settled than before. In the 14 ns exploratory runs the same spacing fell to 0.09 degree at ss and 0.01 degree at ff. Every seed starts from the reference run's last instant, so this residue is inside the rms above.
