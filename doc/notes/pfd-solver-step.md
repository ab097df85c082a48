# Solver and step of the PFD decks

Every PFD deck runs with gear integration, because trap stops at ff with "timestep too small" on the clock pin of the kit flops. We tried KLU and 3 or 4 ps maximum steps when the bench joined the sign-off run. Each failure below stopped the run with the step collapsing to about 5e-24 s and "trouble with node refclk".

- KLU with a 4 ps step stopped the hold deck at tt and at ff at 32.92 ns, where the divided edge starts 70 ps ahead of the reference edge. The same deck ran at tt with the sparse solver at 4 ps.
- KLU with a 3 ps step stopped a flag sweep at ff at 29.1 ns.
- The sparse solver with a 4 ps step stopped the first search deck at ff at 17.03 ns, 30 ps after a reference edge that follows the divided edge by 100 ps. Tighter tolerances, `rshunt` and a larger `itl4` did not change the instant. The same deck at 3 ps ran through in 12400 points at 2.3 iterations a point.

KLU also gave no speed on these decks. At tt the first two search passes took 58 s and 139 s with KLU at 3 ps, and 53 s and 128 s with the sparse solver at 4 ps, and the whole bench took 7.3 and 6.7 minutes. These small decks already converge in 2.3 to 2.4 iterations a point, so the time goes into the points that the maximum step forces between edges.

The decks therefore use the sparse solver with a 3 ps maximum step, and rerun once at 2 ps when a run stops with "timestep too small". In one-bench runs of the final circuit no deck needed the rerun, and the bench took 9.4, 7.5 and 7.3 minutes at tt, ss and ff on one core, the hold deck included at tt.
