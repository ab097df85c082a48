# Time step of the oscillator bench

The vco bench ran its transients with KLU and a 4 ps maximum step, 50 steps a cycle at 5 GHz. At ff (0 C, 0.735 V, band 16, mid code) every deck stopped 0.17 to 0.68 ns into the run with "timestep too small", whatever the start and whichever single block was left out (divider, serializer flops or sampler). With two of the three left out it ran through. Each stop came on a step that had stayed at the full 4 ps since the start, and the last accepted point lay in the middle of a qbuf output edge that falls 0.42 V within one step at the flop's clock pin. From there no smaller step converged. The sparse solver stopped the same way, and gear integration stopped earlier.

Three changes each let the same deck through:

- a 3 ps maximum step (576 points in 1.7 ns, 25 s),
- a 2 ps maximum step (859 points, 4.2 Newton iterations a point, no rejected point, 30 s),
- `trtol=1` at 4 ps, which took 910 points of which 254 were rejected (37 s).

The bench now uses 2 ps, which costs no more than the tighter truncation control and leaves margin against the fastest clock edges at ff.

In the sign-off configuration's runs of the vco bench the 2 ps step took 3.6 to 4.1 Newton iterations a point with no rejected point at ff, tt and ss, and the bench finished in 13 to 18 minutes a corner on two ngspice processes.

## Range decks too short below 3.4 GHz

The range decks ran to 1.7 ns, three whole periods at 3.4 GHz after the 0.6 ns settle. With the quieter tail and the larger buffers, band 0 at code 32 came out at 3.355 GHz at tt, and in the sign-off run at commit 8b0d564 one of those decks held only three rising edges after the settle, so the bench stopped before its figures. A count of three whole periods needs four periods of window when the first edge can fall anywhere in the first one, so the decks now run to 1.82 ns, four periods at 3.3 GHz after the settle.
