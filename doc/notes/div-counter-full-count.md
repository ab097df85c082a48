# Counter bench full count

The band search counts the /2 of the ring over a gate of 64 reference cycles, which is 640 counts at 5.0 GHz and N = 20. The counter bench counted only 20 of them, so bits q5 to q9 never toggled in any run and a fault in the upper ripple stages would have passed.

A gate of 256 ns at the bench's 4 ps step is about 80,000 time points. On the extracted kit flip-flops the main deck ran at about 20 s a simulated ns (main run, 12 ns with three chains, 4.0 minutes at tt), so the whole gate would have taken well over an hour. We therefore measured the cost of a separate deck first. With the kit flip-flops from the CDL netlist, KLU and a 4 ps maximum step, and the /2 driving the counter alone, a 20 ns gate took 3.2 minutes at tt (7,576 points, 3.6 iterations a point). That deck still carried the ratio-20 chain. Without the chain the deck holds about 410 devices.

The bench now runs a full-count deck beside the main run and the sweep, as a second ngspice process. It gates 640 counts, reads the count 1.5 ns after the gate closes and again at the end of the run, and counts the outputs that changed level during the gate. The count's timing at the input rate stays with the main run and the sweep, which use the extracted cells and load the /2 with every chain.

| Figure (full-count deck, schematic, CDL flip-flops) | tt |
|---|---|
| Counts expected in the gate | 640 |
| Count error, hold error | 0, 0 |
| Bits that toggled | 10 |
| Time points, iterations a point | 80,742, 3.56 |
| Run time of the deck alone | 26.4 min |
| Run time of the whole bench, one-bench run | 22.1 min |

The figures come from the deck run alone and from a one-bench run of the whole counter bench at tt, which gave the same count, hold and bits. The full-count deck sets the bench's run time, because the main run and the sweep take about 12 minutes at tt. It leaves little room under the 30 minutes on a loaded machine. The next saving would come from fewer forced points at the clock source's edges, since the deck averages 3.2 ps a point against its 4 ps limit.
