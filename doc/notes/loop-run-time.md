# Run time of the settling run

The architecture put the settling run near 15 minutes a corner. The first complete deck at tt (behavioural ring and divider fitted at the corner; sampler, gm pump, filter, comparator, PFD, charge pump, DAC, buffer and bias as transistors; the integral path as RTL) advanced at about 9 s a simulated nanosecond, so the 330 ns run needs about 50 minutes after about 20 minutes of ring fits. One run went past the bench's 40 minutes and another, started from the same deck by hand, was still running after more than an hour on a machine shared with seven other runs.

The cost sits in the detector path, not in the ring model: the sampler's ring-clocked register switches at 5 GHz, the PFD holds two of the kit's extracted flip-flops, and the adaptive step stays near 1 ps around every tap edge. The whole pll on transistors runs at about 2 minutes a nanosecond, so the ten-cycle run needs well over an hour.

Both runs therefore sit in benches/long.toml, outside the sign-off configuration, and their rows are listed as open. Cutting their cost (a longer step while the sampler holds, fewer cycles to settle from a smaller start error, fewer extracted flip-flops on the loop's path) is the next step before they can join the sign-off run.
