# Operating point of the oscillator core in the loop benches

The first oscillator deck of the settling run (ring, band bank, bias, every buffer with its flip-flop or sampler load and the divider chain) failed its operating point after 5.7 minutes of gmin and source stepping, with NaN on every node. The ring alone converged, so did the ring with the eight quadrature buffers, and so did eight buffers with their flip-flops on a fixed input. Only the ring together with the eight buffers and flip-flops failed.

The self-biased first inverter of each quadrature buffer sits at its trip point at DC, so all eight flip-flop clocks sit at mid-rail with high loop gain around them. A gmin of 1 pS left Newton without a path. The same happened in the sampler's ring-clocked register.

The loop and cycles benches now start their oscillator decks as the vco bench does, with the ring held at one instant of its cycle and every buffer input, first-inverter output and varactor gate held where the running ring puts it (see the note on the operating point of the oscillator decks). The unused auxiliary buffers are loaded by a 70 fF capacitor, the sampler's tap load in track, instead of dummy samplers, which had tripled the run time of each oscillator point.
