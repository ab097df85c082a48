# Operating point of the oscillator decks

Every deck that holds the ring with its buffers (the vco bench, the ring fits of the loop bench and the ten-cycle run) starts from the same recipe, the `starts` and `run_started` functions of `howl/pllbench.py`. The operating point is found with these settings, and the transient then starts from it with the ring already running.

- gmin is 1 nS and every node has a 1 Gohm shunt (`rshunt`). Neither moves a figure.
- The sampler's ring-clocked register starts as a low reference leaves it (`.nodeset`).
- The ring is held by `.ic` at one instant of its cycle: p0, p2 and n1 at 0.4 V, n0, p1 and n2 at 0 V, p3 falling at 0.1 V and n3 rising at 0.3 V.
- Each varactor gate is held at vdd plus its share of its ring node's distance from the running mean (0.7 for the integral varactor, 0.75 for the proportional one), and the gates' filtered bias node at vdd.
- Each buffer input is held at its running level (0.498 vdd in qbuf, 0.481 vdd in auxbuf) plus 0.95 of its ring node's distance from the running mean, and the first inverter's output is held at the rail that this input gives.
- The first start goes straight to source stepping (`noopiter gminsteps=0`). At ss plain Newton and gmin stepping failed at nearly every point before source stepping converged, which made the operating point 8 s instead of 2 to 3 s.
- If that operating point or the transient fails, the same start is tried half a period later (every p and n level swapped), then at the first instant with ngspice's whole sequence of gmin and source stepping. A point that fails all three fails its bench.

The running mean of a ring node is taken as 0.255 vdd, unless a run at the same band has measured it. The running levels come from runs of 12 to 20 ns at ff, tt and ss: ring mean 0.24 to 0.27 vdd and auxbuf input 0.477 to 0.486 vdd at band 16 and mid code, qbuf input 0.497 to 0.499 vdd at the 5.0 GHz point.

## Why the old starts failed

The buffer inputs are AC-coupled, so at a plain operating point each one sits at its first inverter's trip point (0.336 V at ff, 0.322 V at tt, 0.309 V at ss with an 8-fin pMOS), whatever the ring does. Every flop clock, the sampler's register and the TSPC divider then stand part way between the rails. At ff (0 C, 0.735 V) this failed in three ways, all at band 16 and mid code:

- With the ring held at its mean level, as the vco bench did, the operating point converged only by source stepping with KLU and not at all with the sparse solver.
- With the ring held at one instant but the buffer inputs free, as the loop benches did, the operating point failed with "trouble with node xa2.x", which is what stopped the settling run at ff.
- Held at its mean level, the ring had to start from its metastable point and each buffer input stood 20 to 30 mV from its running level, which it approaches with a time constant of 100 kohm and about 42 fF.

A zero-state start (`uic`) was not used, because the band bank's gate filter (20 kohm, 100 pF) and the DAC and vref references would start empty and take microseconds to charge.

## Still fragile

In the vco bench at ff, tt and ss every point converged with the first start except the hot drift point at ff (100 C and 0.665 V on the ff models). It failed the first start and converged with the second after gmin and source stepping. With an earlier version of the start, which did not hold the first inverters' outputs, Newton diverged there to values near 1e50 V.
