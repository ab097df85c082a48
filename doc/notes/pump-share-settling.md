# Share capacitors at the start of a pump run

The share capacitors have no DC path of their own. In the first charge-share pump bench they sat at whatever the operating point left, and the first sweep at ff read a linear range of 0 ps: its gain and zero came from cycles whose pair common mode was still 0.15 V high, with the tail out of saturation.

- A 20 Mohm bleed from each share node to its hold node now sets their level in the operating point. The hold nodes track the taps there, at about 0.48 V, while the sampled common mode is 0.30 to 0.33 V, so from that start the share nodes need about seven reference cycles (0.69 a cycle). The bleed is 3000 times the reference period with Cx and moves nothing within a cycle.
- The chain decks therefore start the share nodes from the level that the previous deck measured just before its last window (`.ic`, which holds only during the operating point).
- The tap buffers' AC coupling (100 kohm, 40 fF) settles with a 4 ns time constant. The first held sample after the operating point was 3.3 mV off, the next 1 mV. Each deck now lets the taps run 3.5 ns before the first reference edge and drops two settling cycles.

A sweep that alternated early and late offsets then showed a kink in the pulse area at the zero at N = 16, with a slope 25% lower on one side. The reset switch (a 2-fin transmission gate) left 11% of the last cycle's differential on Cx and Cxe with ptrim3 low. It is now 16 fins, 0.3 ns with both capacitors, well inside the 2.9 ns off-time.
