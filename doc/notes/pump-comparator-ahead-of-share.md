# Comparator ahead of the share

The comparator decides on the hold nodes themselves, before the pump's share divides them, so its offset reaches the ring undivided. Its strobe is the buffered reference four inverters late. It rises about 45 ps after the reference edge at tt and 60 ps at ss, once the hold switches are open. The pump window now runs from the shift register's second stage to its seventh, so the share starts one ring period later than before (0.33 ns after the reference edge at tt). By then the StrongARM has decided and both its drains are back at ground, so the hold nodes keep only a common-mode kick. In an exploratory chain deck at ss the drains were within 0.1 mV of ground at the share's start in every cycle (schematic). The strobe falls with the reference, after the window, so the precharge kick lands on hold nodes that track again.

The decision is ready about 0.1 ns after the reference edge, inside the hold window of the logic's flop that samples cmp on that edge. A latch in the comparator therefore holds cmp while the strobe is high and passes the new decision when it falls. cmp then changes 2.06 to 2.11 ns after the rising reference edge at every corner and at both ratios, where it used to change 1.36 to 1.72 ns after it.

The loads are those of the design before. The input pair sits on the hold nodes as it did, and the shift register's clock load is unchanged, so the tap load in tracking is 64.9 fF at tt, as before.

The other rows of the pump bench with this design, at the trim table's codes, are below. The pump's rows hardly moved. The vp ripple while the sampler tracks rose, because the window now ends a ring period closer to the falling reference edge. It has no row.

| Figure (pump bench, one-bench runs, schematic) | tt | ss | ff |
|---|---|---|---|
| G at code 8, N = 20 and 16, 50 MHz/V | 0.208, 0.327 | 0.129, 0.199 | 0.332, 0.522 |
| G at the table's codes, N = 20, 18 and 16, 50 MHz/V | 0.155, 0.175, 0.195 | 0.090, 0.102, 0.114 | 0.261, 0.294, 0.331 |
| Linear range at the table's codes, N = 20, 18 and 16 (ps) | 6.68, 6.99, 6.84 | 6.37, 6.18, 4.90 | 4.83, 4.88, 4.99 |
| Tail headroom (mV) | 78.2 | 79.9 | 85.2 |
| Comparator decision delay (ns) | 0.095 | 0.128 | 0.070 |
| Comparator offset sigma from the pairs' sensitivities (mV) | 4.54 | 4.70 | 4.51 |
| cmp change after the rising reference edge (ns) | 2.08 | 2.11 | 2.06 |
| Hold kT/C (mV) | 0.254 | 0.264 | 0.265 |
| vp ripple while tracking (mV) | 2.96 | 5.06 | 2.18 |
| CPU-minutes of the bench | 12.8 | 11.1 | 12.4 |

## Offset between the two zeros

In lock the integral path parks the phase where the comparator balances, and the proportional path then pumps toward its own zero every cycle. The standing correction is set by the difference between the two zeros, so the pump bench measures that difference over a mismatch run.

- Each of 30 fixed seeds draws delvtrand of 25 mV/sqrt(fins) sigma on every comparator device and on the pump's pairs and output mirrors.
- The comparator's zero is bisected at its input in short transients at the hold common mode.
- The pump's zero is read in DC with the window held open at each code of the trim table. The share switches are then closed, so the pair sees the driven differential. The zero is multiplied by the share's attenuation at that code, measured in the transient sweep, to give a held differential.
- Both held differentials are referred to the ring by the held slope at each ratio, and cmp_offset_ps is the sigma of their difference at the worst ratio.

The run adds about 3 CPU-minutes a corner. With 30 seeds a sigma is known to about 13%.

| Figure (pump bench, one-bench runs, schematic) | tt | ss | ff |
|---|---|---|---|
| Trim table codes at N = 20, 18 and 16 | 5, 4, 3 | 5, 4, 3 | 5, 4, 3 |
| Share attenuation at those codes | 14.07, 14.03, 13.98 | 14.03, 14.01, 13.99 | 14.07, 14.02, 13.97 |
| Held slope at 5.0, 4.5 and 4.0 GHz (mV/ps) | 24.7, 24.9, 25.1 | 14.2, 14.5, 14.9 | 41.8, 41.8, 41.7 |
| Pump's zero, sigma at the held node (mV), N = 20, 18, 16 | 47.3, 48.9, 54.7 | 47.4, 49.1, 54.9 | 47.1, 48.6, 54.4 |
| Pump's zero, sigma at the ring (ps), N = 20, 18, 16 | 1.92, 1.96, 2.18 | 3.34, 3.37, 3.68 | 1.13, 1.16, 1.30 |
| Comparator's zero, sigma at the held node (mV) | 5.12 | 5.18 | 5.12 |
| Comparator's zero, sigma at the ring (ps), N = 20, 18, 16 | 0.21, 0.21, 0.20 | 0.36, 0.36, 0.35 | 0.12, 0.12, 0.12 |
| Difference of the zeros, sigma at the ring (ps), worst ratio (cmp_offset_ps) | 2.18 | 3.69 | 1.31 |
| Difference of the zeros, mean at the ring (ps), same ratio | 0.29 | 0.46 | 0.12 |

For the model's spur with both offsets at three sigma, the pump's zero is therefore 142 to 165 mV at the held node (3.4 to 11.1 ps at the ring, worst at ss and N = 16) and the comparator's 15.4 to 15.5 mV (0.37 to 1.1 ps).

The pump's own offset sets the figure. At the trim table's codes (3, 4 and 5) ptrim3 switches in Cxe, and the share multiplies the pump's offset at its pair by about 14 on the way to the held node.

## The pump's own offset

DC decks of the pump with the bench's mismatch on one group of devices at a time gave these sigmas at the pair, over 16 seeds at tt (exploratory, schematic).

| Devices shifted | Code 3 | Code 5 | Code 8 |
|---|---|---|---|
| Output mirrors as built (160 fins, l = 40 nm) | 3.92 mV | 3.63 mV | 4.53 mV |
| Pairs | 1.00 mV | 0.94 mV | 1.09 mV |
| Mirrors with 4 times the fins | | 2.43 mV | 2.69 mV |
| Mirrors at l = 160 nm | | 2.55 mV | 3.46 mV |
| Mirrors with twice the fins at l = 80 nm | | 2.70 mV | 3.29 mV |

Larger mirrors run at a lower current density, and their larger gm/I takes back much of what their smaller threshold spread gives, so four times the fins gains only a factor of 1.5. More to the point, the pairs alone give about 1 mV at the pair, which is 14 mV at the held node at codes 3 to 5 and about 1 ps at ss. No mirror size meets the 1 ps row at those codes. Off the codes with Cxe the attenuation is about 4.5, and four times the mirror fins would bring the difference near 0.5 ps at tt and 0.9 ps at ss (estimate from the figures above). The mirrors were therefore left as they were while the table used Cxe. The table has since moved to codes 8 and 11, and the mirrors are now degenerated (see Degenerated output mirrors).

## Latch at the lower hold level

The comparator used to see the pair's common mode, 0.300 V at ss in the sign-off run at commit ecf0d63 (4.76 mV of offset sigma there), and now sees the hold level, 0.285 V at ss. With 8-fin latch devices its offset sigma at ss rose to 5.35 mV against the 5 mV row, 2.15 mV of it from the nMOS latch (pump bench, one-bench run at ss, schematic). A 96-fin input pair made it worse (5.9 mV in an exploratory deck), because the latch's share grew. The latch devices now have 16 fins a side, which gave 4.52, 4.45 and 4.52 mV at tt, ss and ff in exploratory comparator decks (schematic).

## First attempt: a sample of its own

The comparator first took its own copy of the held differential, through 16-fin transmission gates onto 16 fF a side, which opened at the strobe's rise. That added 20 fF to each tap's load (84.7 fF against 64.9 fF at tt), and the held slope fell from 25.3 to 18.3 mV/ps, so G at code 8 and N = 20 fell from 0.21 to 0.15 at tt (pump bench, one-bench run at tt, schematic). At ss it would have fallen to about 0.09, below the row's 0.11 (estimate). The comparator's own kick-back also pulled its 16 fF down by about 46 mV at tt (exploratory comparator deck), which starved the input pair. At ss its offset sigma rose to 6.95 mV against the 5 mV row, 5.67 mV with 6 fF, and with no capacitor it never decided (exploratory comparator decks at ss, schematic).

Deciding on the hold nodes, with the window a ring period later, keeps the 54 fF hold capacitors as the kick-back's load and leaves the tap load alone.
