# Time step of the oscillator bench

The vco bench ran its transients with KLU and a 4 ps maximum step, 50 steps a cycle at 5 GHz. At ff (0 C, 0.735 V, band 16, mid code) every deck stopped 0.17 to 0.68 ns into the run with "timestep too small", whatever the start and whichever single block was left out (divider, serializer flops or sampler). With two of the three left out it ran through. Each stop came on a step that had stayed at the full 4 ps since the start, and the last accepted point lay in the middle of a qbuf output edge that falls 0.42 V within one step at the flop's clock pin. From there no smaller step converged. The sparse solver stopped the same way, and gear integration stopped earlier.

Three changes each let the same deck through:

- a 3 ps maximum step (576 points in 1.7 ns, 25 s),
- a 2 ps maximum step (859 points, 4.2 Newton iterations a point, no rejected point, 30 s),
- `trtol=1` at 4 ps, which took 910 points of which 254 were rejected (37 s).

The bench now uses 2 ps, which costs no more than the tighter truncation control and leaves margin against the fastest clock edges at ff.

In the sign-off configuration's runs of the vco bench the 2 ps step took 3.6 to 4.1 Newton iterations a point with no rejected point at ff, tt and ss, and the bench finished in 13 to 18 minutes a corner on two ngspice processes.
