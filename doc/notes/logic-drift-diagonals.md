# Drift along both diagonals

The logic bench used to drift only at N = 20, with the target wherever the table put 5.0 GHz, and only from 0 °C at 0.735 V to 100 °C at 0.665 V. On that diagonal the tail reference's PTAT rise cancels most of the supply loss. On the other one, from 0 °C at 0.665 V to 100 °C at 0.735 V, the two add. The bench now drifts along both diagonals at N = 16, 18 and 20, with the target where the table puts it and 0.45 of a band step either side of its band, at every corner (note Logic bench around the model). The model bench fits the second diagonal as drift_cross_rel with its own two decks.

## Second diagonal on the present netlists

The committed parameter sets predate the second diagonal, so we ran the model bench's drift decks alone on the netlists of this tree (schematic, DAC at code 324, one deck at each end of each diagonal, scratch runs at each corner). With the junction geometry on every transistor no band reaches 5.0 GHz on these netlists, so band 31 was used.

| Corner | Band 31 at the corner's own temperature and supply | drift_rel | drift_cross_rel |
|---|---|---|---|
| tt | 4.308 GHz | −0.44% | +11.36% |
| ss | 4.040 GHz | −3.34% | +9.88% |
| ff | 4.558 GHz | +2.11% | +12.90% |

On the first diagonal these agree with the committed fits (+0.42, −3.18 and +3.51% at their own bands). On the second the ring moves three to four times as far as the DAC can reach from the lock code (about 4% either way).

The drift decks first stopped with only four rising edges in their window, because band 31 now runs near 4.3 GHz and the decks stopped at 2.2 ns. They now run to the band table's stop of 2.6 ns.

## Logic bench on the committed fits

We ran the logic bench (model, Verilator for all eighteen drift cases, Icarus for the two at N = 20 mid) on scratch copies of the committed sets with drift_cross_rel from the table added. drift_rel is the committed fit. The ramp is 100000 cycles on the first diagonal and 215000 to 231000 on the second.

| Corner | First diagonal (vlow) | Second diagonal (vhigh) |
|---|---|---|
| tt | all nine pass, codes 274 to 355 | all nine fail, error 7 after the code reached 41 to 46 |
| ss | N = 16 fails at all three placements (one hop each, the code at the clamp 481); N = 18 and 20 pass, highest code 479 | all nine fail, one to four hops, then error 7, or three hops and lock again at N = 16 high |
| ff | all nine pass, lowest code 93 | all nine fail, error 7 after the code reached 31 to 96 |

On the second diagonal the loop follows the ring down until the varactor's gain flattens near the bottom of the DAC's range, loses lock, and the acquisition counter ends the run with error 7. The hops at ss come where the clamp is reached first.

## Fix

Not in the logic. The drift between any two of the four extremes must fit in the DAC's reach from the lock code, so the ring's re-size must cut the tail's supply sensitivity or the integral path must reach further. Half the sum and half the difference of the two diagonals give the parts: on these netlists the ring gains 5.4 to 6.6% from 0.665 V to 0.735 V and 3.3 to 7.5% from 0 °C to 100 °C. The failing cases stay in the bench as listed misses until the sets are generated again from the re-sized ring.
