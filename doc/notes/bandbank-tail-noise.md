# Tail noise of the band bank

The tail current's noise is read from a short .noise deck of bias, tailref and band bank alone, at the band that gives 5.0 GHz at the corner. The tail node is held at the ring's running tail voltage by a source, whose current a current-controlled voltage source turns into the output. The deck has no KLU. The kit's model cards carry no noise parameters, so flicker noise is the BSIM-CMG default and its level is only indicative.

## What we saw

The review's estimate put the tail sources' own noise at 0.75 to 1.3 ps through the loop, against the 0.5 ps line for tail and bias. The drift repair then made it worse. Its tail sources run near threshold (1.7 uA a fin, 80 nm) to stay in saturation at ss, 100 C and 0.665 V, and there gm/I is highest, so the white noise rose by 1.4 times at ff and 2.6 to 2.9 times at tt and ss.

Short-circuit noise current of the tail, in pA/rtHz (schematic, .noise at the corner's temperature and supply):

| Corner | Design, band | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt | first cut, 19 | 3880 | 921 | 105 | 62 | 61 |
| tt | tail reference, 18 | 4460 | 1230 | 204 | 166 | 159 |
| ss | first cut, 31 | 2980 | 548 | 71 | 51 | 50 |
| ss | tail reference, 22 | 4610 | 950 | 170 | 151 | 143 |
| ff | first cut, 18 | 3910 | 1340 | 174 | 79 | 78 |
| ff | tail reference, 15 | 3890 | 1490 | 221 | 111 | 109 |

Below the filter corner (about 80 kHz) the noise of the bias block and tailref reaches the tail, and above it the tail sources' own noise dominates.

## Cause

The noise and the headroom pull against each other. A tail source's white noise current follows its gm, which falls only with a higher overdrive or with degeneration, and both spend the source-drain voltage that the drift repair needs at ss. In DC decks of the bank (tt, band 19 and ss, band 31) the trade looked like this:

- Four times the fins at 80 nm, no degeneration: 125 pA/rtHz white at tt, and 3.5% of supply loss at ss with an ideal reference.
- The same with about 60 mV of source degeneration: 72 pA/rtHz white, but 3.9% of supply loss, and in the oscillator decks at ss (band 31) the drift was 2.3% worse than with six times the fins and none.

## Band switches in the noise path

With the regulated reference and the PTAT share in place, the budget's tail and bias line was 2.08, 2.02 and 2.19 ps at tt, ss and ff against its 0.5 ps line (model bench of the sign-off run, estimate). The line comes almost wholly from 1 to 30 MHz, above the gate filter's corner, where the loop's high-pass leaves the ring's frequency noise in place.

We split the tail noise by device with .noise on a copy of the budget's tail deck (schematic, at the band and tail voltage that the model bench used: band 23 at 0.416 V at tt, 28 at 0.440 V at ss, 22 at 0.397 V at ff), weighting each device's spectrum by the loop transfer of that model bench run. The deck gave 2.04, 2.01 and 2.13 ps and 174, 161 and 201 pA/rtHz at 3 MHz.

| Device | tt | ss | ff |
|---|---|---|---|
| Ns4, pass switch of the 16 LSB source | 85% | 71% | 81% |
| Ns0 to Ns3, the other pass switches | 7% | 22% | 6% |
| Rf, filter resistor | 2.5% | 1.5% | 4.6% |
| Nd, Npo, Npr, Nin, Nm4, reference chain | 3% | 2% | 5% |
| Nb and the tail sources, own noise | 2% | 2% | 2% |

The shares are of the line's power.

### Cause

Each band's pass switch (Ns0 to Ns4) sits between the filtered gate pg and its source's gate, and the source's gate capacitance puts the switch's own RC corner far above 100 MHz. The switch passes pg at about 0.36 V of gate overdrive, so its channel conductance gives its source's gate a white voltage of sqrt(4kT Ron), which the source's gm turns into tail current. The 160 pA/rtHz that Ns4 gave at tt against Nt4's gm of about 39 mS means about 4 nV/rtHz, or Ron near 1 kohm (estimate). With the switches quiet, the reference chain and Rf then passed the 80 kHz corner at about 460 times the reference's relative noise.

### Fix

- The switches' fins follow the square of their source's weight (4, 8, 32, 128 and 512 fins), so each band adds the same noise power and Ns4's Ron falls by 256 times.
- Cf grew from 100 pF to 300 pF, which moves the filter corner from 80 kHz to 27 kHz (40 kHz at ff's spread). Rf stays at 20 kohm.

Line of the same decks, in ps:

| Design | tt | ss | ff |
|---|---|---|---|
| Landed | 2.04 | 2.01 | 2.13 |
| Switches 2, 4, 16, 64, 256 fins | 0.66 | 0.59 | 0.81 |
| Switches 4 to 512 fins | 0.62 | 0.56 | 0.78 |
| Switches 4 to 512 fins, Cf 200 pF | 0.45 | 0.43 | 0.50 |
| Switches 4 to 512 fins, Cf 300 pF | 0.41 | 0.40 | 0.43 |

Over bands 15 to 31 the same decks gave at most 0.45, 0.43 and 0.49 ps, at band 31. What is left is mostly the own noise of the base source Nb and of the largest band source, 45% of the line's power at tt.

### What we did not use

- A larger Rf instead of Cf. With 60 kohm and the 256-fin switches the line was 0.49, 0.46 and 0.53 ps, but the tail sources' gate leakage through Rf lowered the tail current at ss, 100 C by 0.8% (4.544 to 4.507 mA), which slows the ring at the point where ss already runs slowest. Cf moves no DC level.
- Narrower switches. The 256-fin set misses the line at ff band 31 (0.55 ps with Cf 300 pF).

### Checks

- Drift: the vco bench's four drift decks at the 5.0 GHz band and code 312 (exploratory copies of the bench's decks with the bench's own starts, schematic) gave 0.81% at tt (band 23), 2.72% at ss (band 26) and 2.16% at ff (band 23), as % of the frequency at the corner's own temperature and supply. The landed design gave the same within 0.01%: the change moves no DC current.
- The vco bench at ss met every row with this change: drift_pct 2.69% and drift_margin_pct 2.97% at band 26 and code 308, 4.50 mW of ring and buffers (one-bench run at ss, schematic).
- Band hops: a hop from band 15 to 16 with fast asserted (transient of bias, tailref and band bank with the tail held at 0.44 V, ss) settled to within 0.1% of its final current in about 60 ns, as in the landed design, and pg moved by 0.08 mV.
- The model bench's tail step (its own deck, exploratory) gave tail_tau 6.2, 9.0 and 3.9 us and tail_tau_fast 0.18, 0.43 and 0.10 us at tt, ss and ff, against 2.1, 3.0 and 1.3 us and 66, 159 and 37 ns in the sign-off run. That step moves the reference, which a band hop does not. Three times the regulation amplifier's current with three times Cpa brought tail_tau_fast at ss only to 0.31 us and moved the tail current by 0.3%, so it was not kept.
- In a check of the vco bench's first start alone (ngspice straight to source stepping) at ff, 3 of 96 points failed their operating point with the 512-fin switch and 2 of 96 with the landed design. The bench tries two more starts, which ran at the point we repeated (band 23, code 312).

## Status

The budget's tail and bias line is 0.33, 0.25 and 0.38 ps at tt, ss and ff (make budget at the band and code that give 5.0 GHz after this change, estimate). The note on the budget's tail line has the other lines. The flicker figures are still the BSIM-CMG defaults.
