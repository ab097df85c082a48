# Ring re-sized for junction capacitance

With the junction geometry on every transistor, each ring node carried about 2400 fins of drain junction (about 80 fF) on top of the gates, and the landed ring lost a quarter of its speed. range_high failed at every corner. We cut the fins of the inverters, which lowers the node capacitance faster than the current density rises, and then moved the tail current onto regulated mirrors for the drift.

## What changed

- The main inverters went from 800 to 600 fins and the latch inverters from 400 to 200, so the latch is a third of the main inverter instead of half.
- The band bank's reference source is no longer a diode. A small amplifier holds its drain at the voltage of the bank's input diode, which does not follow vdd, so the reference loses or gains source-drain voltage with the supply as the tail sources do (see the note on the ring drift and the tail reference).
- The tail reference lost its PTAT share. Its output pair is regulated the same way, with the diode side's drain held at the band bank's input voltage, and the constant share grew from 8 to 10 fins to keep the current.
- The integral varactors grew from 640 to 768 fins and their coupling capacitors from 160 to 192 fF, for the DAC span at ss that the drift margin needs. Their bias resistors went from 2 to 1.33 kohm, so the gates settle in the vco bench's count at ss (section below).
- The proportional varactors, the buffers and the band weights are unchanged.

The new tail reference and the regulation raised the ring's supply current at band 0 and code 32 by 4% at tt and 6% at ss and lowered it by 3% at ff, and the larger integral varactor took about 2% off every band.

## Range before and after

Exploratory decks of the vco bench's oscillator at one band and code (schematic, 2.2 ns runs, counted from 0.6 ns). The power is that of the ring's supply, which feeds the ring and the band bank.

| Design | Corner | Band 0, code 32 | Power | Band 31, code 479 | Power |
|---|---|---|---|---|---|
| Landed sizes, junctions in | tt | 2.686 GHz | 1.93 mW | 4.454 GHz | 3.50 mW |
| Landed sizes, junctions in | ss | 2.639 GHz | 1.77 mW | 4.148 GHz | 3.14 mW |
| Landed sizes, junctions in | ff | 2.817 GHz | 2.21 mW | 4.737 GHz | 4.04 mW |
| 600/200 fins, landed tail | tt | 3.510 GHz | 1.92 mW | 5.905 GHz | 3.46 mW |
| 600/200 fins, landed tail | ss | 3.424 GHz | 1.74 mW | 5.409 GHz | 3.05 mW |
| 600/200 fins, landed tail | ff | 3.693 GHz | 2.20 mW | 6.313 GHz | 4.01 mW |
| Committed design | tt | 3.443 GHz | 1.98 mW | 5.881 GHz | 3.57 mW |
| Committed design | ss | 3.421 GHz | 1.85 mW | 5.446 GHz | 3.20 mW |
| Committed design | ff | 3.460 GHz | 2.15 mW | 6.052 GHz | 3.90 mW |

Band 0 now moves by only 1% across the corners, because the tail current no longer rises with the supply as it did.

## Sizes that were tried

The same decks at tt (band 0 at code 32 and band 31 at code 479), ss (band 31 at code 479) and ff (band 0 at code 32), all with the landed tail:

| Main / latch fins | tt, band 0 | tt, band 31 | ss, band 31 | ff, band 0 |
|---|---|---|---|---|
| 800 / 400 (landed) | 2.686 GHz | 4.454 GHz | 4.148 GHz | 2.817 GHz |
| 800 / 200 | 3.285 GHz | 5.528 GHz | 5.170 GHz | 3.444 GHz |
| 600 / 200 | 3.510 GHz | 5.905 GHz | 5.409 GHz | 3.693 GHz |
| 400 / 200 | 3.647 GHz | 6.100 GHz | 5.390 GHz | 3.863 GHz |
| 400 / 200, integral varactor and its coupling halved | 4.170 GHz | 6.574 GHz | 5.804 GHz | 4.441 GHz |
| 400 / 100 | 4.382 GHz | 7.484 GHz | 6.627 GHz | 4.624 GHz |

- The latch share is the strongest lever. It adds capacitance and fights every transition.
- With 400 main fins the tail voltage rose by 50 to 80 mV against the landed ring, and at ss, 100 C and 0.665 V the tail current of band 31 fell from 4.7 to 4.4 mA because the tail sources ran out of headroom. With 600 fins the tail sat at 0.44 V there and carried 4.6 mA.
- Halving the integral varactor and its coupling bought 8% at band 31 but cuts the DAC span, which the drift margin needs. The span went the other way in the end (see above).

## vco bench

One-bench runs of the vco bench on the schematic. tt is at the committed design, ff one commit earlier with 2 kohm integral bias resistors. ss stopped in its range runs (see below), so only its clamp points that settled are given.

| Figure | tt | ss | ff |
|---|---|---|---|
| f_low (band 0, code 32) | 3.424 GHz | 3.405 GHz | 3.460 GHz |
| f_high (band 31, code 479) | 5.859 GHz | about 5.43 GHz, not settled | 6.052 GHz |
| Band overlap | 83.4% | | 83.3% |
| Largest band step | 2.04% | | 2.11% |
| DAC span in band steps | 5.40 | | 5.30 |
| Band and code at 5.0 GHz | 21, 314 | | 19, 327 |
| kvco_p at 5.0 GHz | 54.0 MHz/V | | 45.2 MHz/V |
| Clock-pin duty at 5.0 GHz | 50.47 to 50.50% | | 50.33 to 50.34% |
| Ring and buffer power at 5.0 GHz | 4.58 mW | | 4.72 mW |
| Drift, largest excursion | 2.40% | | 2.41% |
| Drift, first and second diagonal | -2.40%, +1.09% | | -0.34%, +2.41% |
| DAC span at the 5.0 GHz band | 11.17% | | 11.81% |
| drift_margin | +5.13% | | +5.64% |
| DAC code at the span's centre | 316 | | 330 |

## Integral varactor gates that settled too slowly

With the larger coupling capacitors and the 2 kohm bias resistors, every band from 24 to 31 at code 479 failed the vco bench's settling check at ss. Band 27 went from 5.164 GHz in its first period to 5.276 GHz in its eighth and was still rising by 0.2% between the halves of the count. The gate's time constant had grown with the coupling capacitor by 1.2 times, and at the high clamp code the varactor's share of the node is largest. With 1.67 kohm, the landed product of resistor and coupling capacitor, the same deck at ss ran at 5.255 GHz and passed the check (exploratory deck with the bench's 1.7 ns window and 0.2% tolerance). The range figures in the tables above are from 2 kohm.

This is not enough. In the vco bench at ss with 1.67 kohm, bands 28 to 31 at code 479 still moved by 0.21 to 0.23% between the halves of the count against 0.2% (band 31 from 5.425 to 5.437 GHz), and the bench stopped before its gains, duty and drift. Bands 24 to 27 passed. Either the gates need a shorter time constant still, at a cost in frequency, or the start must put the integral varactor gates nearer their running charge at the high clamp code. With 1.33 kohm, band 31 at code 479 passed the check at ss at 5.410 GHz and ran at 5.979 GHz at ff (exploratory decks with the bench's window and tolerance), so the design now has 1.33 kohm. The vco bench at ss then met every range row, and one of its four drift points, run away from the corner's own temperature and supply, was still 0.21% off its settled frequency in the 1.7 ns window. The drift points now run 2.6 ns and are counted from 1.2 ns. The sign-off run gives the bench's figures at every corner with these changes.

## Still to check

The tail sources keep their density of 1.7 uA a fin, so the tail noise of the band bank was not measured again. The two regulation amplifiers add their own noise ahead of the gate filter.

## In the sign-off run

The vco bench of the sign-off run at commit ecf0d63, with 1.33 kohm integral bias resistors and the longer drift points (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| f_low (band 0, code 32) | 3.393 GHz | 3.380 GHz | 3.413 GHz |
| f_high (band 31, code 479) | 5.825 GHz | 5.410 GHz | 5.979 GHz |
| Band overlap | 82.5% | 82.9% | 80.7% |
| Largest band step | 2.07% | 1.79% | 2.20% |
| DAC span in band steps | 5.12 | 5.38 | 4.56 |
| Band and code at 5.0 GHz | 21, 334 | 27, 304 | 20, 327 |
| kvco_p at 5.0 GHz | 54.0 MHz/V | 51.2 MHz/V | 45.9 MHz/V |
| Clock-pin duty at 5.0 GHz | 50.48 to 50.52% | 50.69 to 50.78% | 50.31 to 50.32% |
| Ring and buffer power at 5.0 GHz | 4.59 mW | 4.51 mW | 4.77 mW |
| Drift, first and second diagonal | -2.41%, +1.15% | -5.65%, -0.44% | -0.17%, +2.78% |
| drift_margin | +4.82% | -2.96% | +4.20% |
| DAC code at the span's centre | 317 | 304 | 330 |

At ss the ring slows by 5.65% from 0 C at 0.735 V to 100 C at 0.665 V at band 27, more than the 3.7% of the exploratory decks at band 16, so drift_margin is missed there. The preset code 324 lies within the centre codes of tt and ff and 20 codes above that of ss.
