# Operating point of the oscillator bench

## What we saw

The vco bench starts every transient from the DC operating point. At tt the point for band 31 at code 32 failed outright (dynamic and true gmin stepping, source stepping and the transient fallback all gave up), while band 0 converged after 1600 Newton iterations. At ff (0 C, 0.735 V) the point for band 16 at mid code failed the same way, and band 0 failed even when started from another band's node voltages.

## Cause

The ring sits at its metastable point, and the self-biased first inverters of qbuf and auxbuf park every buffer output at mid-rail. The eight flip-flop clocks and the sampler's pulse chain are then all latches held half open, with high loop gain, and Newton diverges from a cold start. Runs with the sampler or the flip-flops left out converged, with both in they failed.

## Fix

- Every deck sets gmin to 1 nS. This alone made the failing ff and tt points converge, and 1 nS moves nothing that the bench measures.
- The bench first finds the operating point at band 16, mid code, and passes its node voltages (less the ring nodes) to every other point as .nodeset lines.
- The ring nodes are held at the running ring's mean level while the point is found, which also shortens the settling (see the note on slow settling of the ring).
- Every point runs with KLU first. At ff, band 0, a KLU transient once stopped with a time step too small on the bias input, so a point that fails is retried with the default solver, then without the guess, and last without holding the ring nodes. Each try overwrites the point's deck and log, so the log kept is the one that completed. A point that fails every way fails the bench.

## Still open at 0 C and 0.735 V

- In the vco bench at ss, the cold drift point (0 C, 0.735 V on the slow models) failed the first three recipes: gmin stepping, source stepping and the transient ramp all gave up, with trouble on vp and on the bias input. A fourth recipe, without the ring hold, was added for it.
- In exploratory ff decks every recipe failed at band 0 and band 31, either in the operating point or about 0.2 ns into the transient with a time step too small on the bias block's nodes (ib, pb, idac). A 100 fF pin capacitance on ib did not help. With the first-cut buffer sizes (8 fins in every device) band 0 converged at ff and the ss cold point converged with the first recipe, but band 31 at ff still failed, so the buffer sizes only move a fragile point from one side to the other. The cause has not been found.
