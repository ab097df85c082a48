# Operating point of the oscillator core in the loop benches

The first oscillator deck of the settling run (ring, band bank, bias, every buffer with its flip-flop or sampler load and the divider chain) failed its operating point after 5.7 minutes of gmin and source stepping, with NaN on every node. The ring alone converged, so did the ring with the eight quadrature buffers, and so did eight buffers with their flip-flops on a fixed input. Only the ring together with the eight buffers and flip-flops failed.

The self-biased first inverter of each quadrature buffer sits at its trip point at DC, so all eight flip-flop clocks sit at mid-rail with high loop gain around them. A gmin of 1 pS left Newton without a path. The same happened in the sampler's ring-clocked register.

The loop and cycles benches now find the operating point with gmin at 1 nS, a 1 Gohm shunt on every node, the sampler's register started as a low reference leaves it, and the ring's nodes held at one instant of its cycle. A plain start with the same settings is tried if that fails. The unused auxiliary buffers are loaded by a 70 fF capacitor, the sampler's tap load in track, instead of dummy samplers, which had tripled the run time of each oscillator point.
