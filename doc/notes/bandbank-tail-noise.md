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
- Rf grew from 20 to 80 kohm with Cf at 100 pF, which moves the filter corner from 80 kHz to 20 kHz (31 kHz at ff's spread).
- The gate leakage of the tail sources now drops about 1.8 mV across Rf at ss, 100 C, and lowers the tail current there by about 1.2%. tailref's PTAT share grew from 8 to 12 fins (16% of its output at tt), which takes that up and centres ss and ff again.

Line of the same decks, in ps:

| Design | tt | ss | ff |
|---|---|---|---|
| Landed | 2.04 | 2.01 | 2.13 |
| Switches 2, 4, 16, 64, 256 fins | 0.66 | 0.59 | 0.81 |
| Switches 4 to 512 fins | 0.62 | 0.56 | 0.78 |
| Switches 4 to 512 fins, Cf 200 pF | 0.45 | 0.43 | 0.50 |
| Switches 4 to 512 fins, Cf 300 pF | 0.41 | 0.40 | 0.43 |
| Switches 4 to 512 fins, Rf 60 kohm | 0.44 | 0.42 | 0.48 |
| Switches 4 to 512 fins, Rf 80 kohm, PTAT 12 fins | 0.43 | 0.41 | 0.46 |

At the bands near 5.0 GHz with the last design (21, 24 and 20, as in make budget) the same decks gave 0.40, 0.39 and 0.43 ps. Band 31 at ff gave 0.53 ps, because the tail's own noise grows with its current, but no corner runs there at 5.0 GHz. What is left is mostly the own noise of the base source Nb and of the largest band source, and Rf at ff.

### A larger Cf

Cf at 300 pF with Rf at 20 kohm gave the lowest line and moved no DC level, and the drift stayed at 0.81%, 2.72% and 2.16% at tt, ss and ff. The fast bypass shorts Rf but not Cf, so the regulation amplifier then drove 320 pF during search, and the model bench's tail step with fast asserted took 0.18, 0.43 and 0.10 us at tt, ss and ff (66, 159 and 37 ns before). The circuit itself does not need that speed for a hop: a hop from band 15 to 16 with fast asserted settled to within 0.1% of its final current in about 60 ns with either Cf (transient of bias, tailref and band bank with the tail held at 0.44 V, ss), since a hop does not move pg. The loop model, however, settles every band change with the time constant of that step, and its band search at ss then chose band 5 instead of 7 at N = 16 and band 29 instead of 25 at N = 20. The model bench at ss missed lock_time with 13.9 us and peaking with 1.63 dB (one-bench run at ss). Rerunning its lock runs with only tail_tau_fast changed gave 6.4, 7.7, 7.3 and 14.4 us at N = 16 for 159, 180, 200 and 224 ns, so the model's search sits near a cliff at about 0.2 us at ss.

Three times the regulation amplifier's current with three times Cpa brought the step at ss only to 0.31 us and moved the tail current by 0.3%, so it was not kept. A larger Rf leaves the bypassed path as it was. With Rf at 60 kohm and the PTAT share at 8 fins, the drift at ss grew from 2.72% to 3.16% (ff 1.39%), which the larger PTAT share then centred.

### Checks

- Drift: the vco bench's four drift decks at code 312 (exploratory copies of the bench's decks with the bench's own starts, schematic, % of the frequency at the corner's own temperature and supply) gave 0.44% at tt (band 21), 2.83% at ss (band 23, code 327) and 2.82% at ff (band 20), and 2.64% and 2.31% at ff bands 19 and 21. The landed design gave 0.76%, 2.72% and 2.16% at its own bands.
- The vco bench at ss met every row: band 23 and code 327 at 5.0 GHz, drift_pct 2.81%, drift_margin_pct 2.33% (2.92% with the landed design), range 3.53 to 5.56 GHz, 4.49 mW of ring and buffers (one-bench run at ss, schematic).
- The model bench at ss met every row: tail and bias line 0.40 ps, jitter 1.08 ps, lock_time 8.64 us, peaking 1.44 dB, tail_tau 11.7 us and tail_tau_fast 0.16 us (one-bench run at ss, model with schematic fits).
- Band hops: the hop from band 15 to 16 at ss settled to within 0.13% at 60 ns and 0.04% at 300 ns (0.10% and 0.02% in the landed design), and pg moved by less than 0.1 mV.
- The model bench's slow tail step at ss has a record of 13 us against its 11.7 us time constant. The fit converged, but with less room than before.
- In a check of the vco bench's first start alone (ngspice straight to source stepping) at ff, 3 of 96 points failed their operating point with the 512-fin switch and 2 of 96 with the landed design. The bench tries two more starts, which ran at the point we repeated (band 23, code 312).

## Status

The budget's tail and bias line is 0.31, 0.24 and 0.35 ps at tt, ss and ff (make budget at bands 21, 24 and 20 and code 312, estimate), and 0.40 ps in the model bench at ss. The note on the budget's tail line has the other lines. The flicker figures are still the BSIM-CMG defaults.
