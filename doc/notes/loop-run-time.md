# Run time of the loop benches

Both loop benches must fit 30 minutes a corner on one core, fits and probes included. The cost of a transient is its devices times its time points times the Newton iterations a point, at 15 to 18 us for each BSIM-CMG evaluation, so we profiled both decks with `rusage all` and cut the points, the iterations and the devices that each lever could reach. Every figure below is a schematic run on this machine, at tt unless marked, while three other benches' runs shared it (load 6 to 8 on 8 cores), so times vary by about 20% from run to run.

## Settling deck

The deck holds the behavioural ring and divider, the sampler, gm pump, filter, comparator, PFD, charge pump, DAC, buffer and bias as transistors, and the integral path as RTL. We timed the first 41 ns of the deck that the landed bench built at tt (9 ns of reset, then 32 ns after the release).

| Solver, maximum step, PFD flip-flops | s a simulated ns | Iterations a point | Rejected points |
|---|---|---|---|
| sparse, 1 ps, extracted (as landed) | 80.6 (first 15 ns) | 14.2 | 11% |
| KLU, 2 ps, extracted | 8.7 | 3.02 | 0 |
| KLU, 3 ps, extracted | 6.5 | 3.20 | 0 |
| KLU, 4 ps, extracted | stops at 9.03 ns | | |
| KLU, 2 ps, CDL | 5.9 | 3.01 | 0 |
| KLU, 3 ps, CDL | 4.2 | 3.20 | 0 |

- With a 4 ps maximum step the deck stops with "timestep too small" at the first reference edge after the release, with KLU as with the sparse solver.
- Against KLU at 2 ps, a 3 ps step moves the tap crossings by at most 0.045 ps, the offsets at the reference edges by 0.05 ps, the held samples by 0.12 mV and vp by 0.3 mV.
- The PFD's two DFFASRHQNx1 from the kit's CDL move the tap crossings by 0.001 ps and the offsets by 0.017 ps (the lighter clock pins on refclk), because the PFD is silent in lock.

We then took one block at a time out of the KLU, 2 ps deck. Without the PFD and charge pump it ran at 2.9 s a ns, with an ideal vi in place of the DAC and its buffer at 6.5, without the comparator at 7.0 and without the gm pump at 7.2 (8.7 with all of them). The PFD with its extracted flip-flops is therefore about two thirds of the deck's cost. Its 106 devices and long-gate filter chains stay, and its flip-flops come from the CDL.

The bench runs the settling deck with KLU, a 3 ps maximum step and the PFD flip-flops from the CDL, for 62 reference cycles after the release (`--cycles` sets it). Without the CDL cells the deck alone would take about 28 minutes. The fits keep the extracted cells. With the first pump these runs took:

| Corner | Deck | Iterations a point | Whole bench |
|---|---|---|---|
| tt | 5.2 s a simulated ns, 22.4 minutes | 3.20 | 26.1 minutes |
| tt, lighter load | 3.3 s a simulated ns, 14.2 minutes | 3.20 | 16.9 minutes |
| ss | 4.2 s a simulated ns, 18.2 minutes | 3.14 | 21.4 minutes |

With the charge-share pump the deck's step collapses at some corners with some integration methods, so the bench tries trap at 3 ps, trap at 2.5 ps and gear at 2 ps in turn (the note on the start of the settling deck). With five to seven other runs on the machine:

| Corner | Integration | Deck | Whole bench |
|---|---|---|---|
| tt | trap, 3 ps | 5.37 s a simulated ns, 1382 s | 26.3 minutes |
| tt | gear 3 ps stopped at 21 ns, then gear 2 ps | 7.24 s a simulated ns, 1865 s | 35.6 minutes |
| ss | gear, 3 ps | 5.16 s a simulated ns, 1327 s | 24.9 minutes |
| ff | gear 3 ps stopped at 21 ns, then gear 2 ps | 7.28 s a simulated ns, 1874 s | 36.2 minutes |

## Fits of the ring

The landed fits took 25 minutes at tt: band runs of 3 ns and fit runs of 3 to 7 ns, each with the sparse solver and 1 ps steps, one at a time. They also started the ring at one instant of its cycle, from which it was still 0.5% slow after 3 ns, and the varactor load read 0.33 fF on vp, against 15.5 fF once the ring had settled.

The fit runs now start the ring nodes at their running mean, run with KLU and 2 ps steps, and find their operating point by source stepping alone, two ngspice processes at a time:

- an oscillator core run of 2.2 ns takes 18 s (13 s with CDL flip-flops) and is counted from 1.0 ns, when the ring is within 0.3% of its settled frequency and every point has settled alike, so the fitted gains hold;
- the band search runs two bands a round until two adjacent bands bracket 5.0 GHz, four runs at tt;
- the centre point carries the divider, a 10 mV step on vp at 2.2 ns and one on vi at 3.6 ns, so it gives f0, the tap's slope and swing, the divider's delay and edge and both varactor loads in one 5 ns run;
- the preset code comes from the operating points of the two DAC codes around it, since the straight-line transfer can be a few LSB off.

The fits now take 2.7 to 4 minutes at tt, by the machine's load.

## Ten-cycle deck

The whole pll holds 1305 devices and 22 kit flip-flops. With the extracted flip-flops its operating point fails with either solver. With the CDL flip-flops and KLU (band 19, code 317, first 3 ns, reference held low):

| Maximum step | s a simulated ns | Iterations a point | Tap crossings after 14 ring cycles, against 1 ps |
|---|---|---|---|
| 1 ps | 51 | 3.42 | |
| 2 ps | 29 | 3.98 | 1.0 ps late |
| 4 ps | 27.5 (24% rejected) | 4.57 | 2.6 ps late |

- On a probe deck with the reference running, a 3 ps step ran at 27 s a ns against 33 at 2 ps, but it ran the ring 3.1 MHz slower and, in a later probe, stopped with "timestep too small" at the third reference edge. Every whole-pll deck therefore keeps 2 ps.
- The operating point took 55 s, most of it in gmin stepping that then failed. With `gminsteps=0` source stepping converged in 5 s to the same state, and the waveforms were identical.

The bench runs three whole-pll decks, all at 2 ps: a run that stops at the first divided edge, a probe of two reference cycles and the run of ten cycles. Its fits of the oscillator core take the CDL flip-flops too, so the preset code comes from the same cells as the run. At tt the whole bench took 22.6 minutes:

| Part | Simulated | s a simulated ns | Iterations a point | Time |
|---|---|---|---|---|
| fits, DAC codes, operating points | | | | 1.5 minutes |
| run to the first divided edge | 0.94 ns | 21.5 | 3.99 | 0.4 minutes |
| probe | 8.84 ns | 24.6 | 4.12 | 3.7 minutes |
| ten cycles | 37.9 ns | 27.2 | 4.15 | 17.2 minutes |

A later run of the same bench, on a lighter load, took 18.5 minutes (the ten cycles at 20.9 s a ns). Under heavier load the two pll runs went at 31 to 33 s a ns, which puts the bench near 28 minutes. Once the divider started in a fixed state the first divided edge moved from 0.94 ns to 2.6 ns, which lengthens every pll run by 1.7 ns, and the bench took 25.8 minutes at tt and 24.3 minutes at ss with two of these benches running at once.

## Corners

With the first pump, at ff neither bench got past its first band run: every start failed after about 3 minutes. The oscillator decks now hold the ring at one instant with its coupled nodes preset and find the operating point by source stepping, and both benches start at tt, ss and ff.
