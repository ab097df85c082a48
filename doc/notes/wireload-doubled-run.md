# The doubled wire-load run on the schematic with junctions

## Run

`make wireload` ran every bench of the sign-off configuration at wireload = 2 at tt, ss and ff on a clean clone of commit 8dfc8ac, five benches at once (`-j 5`). It took 2 hours 28 minutes while the machine also carried a settling run, three model bench runs and their fits, up to 18 processes on 8 cores. Of the 71 rows it judged, 53 had a value at every corner it asks, 3 of them missed; 18 gave no value at one or more corners. doc/wireload.md is not yet written from this run: its generator sets every row beside the same row of a finished whole sign-off run at wireload 1, and none had finished on the present design when this note was written. The run's own table is build/wireload/spec/values.csv of that clone, not committed.

## Rows with no value

- Pump bench, every row at every corner: the bench had not finished after its 30 minutes under that load (with its mismatch run of 30 seeds and the N = 18 sweep it takes 8 to 15 CPU-minutes alone at wireload 1). A run of the pump bench by itself at wireload 2 would give these rows.
- Quadrature bench at ss: seed 2's deck found no operating point ("timestep too small" in the transient's operating point), so quad_error, quad_error_stretch, duty_low and duty_high have tt and ff only.
- pfd_hold_start at ss and ff: the PFD bench runs its hold check at tt alone, and the doubled run asks for the row at each of the three corners.

## Rows missed at wireload 2

- div_fmax_ff and counter_fmax_ff: 8.64 GHz at ss against 9 GHz (1.2 times the ring's highest frequency), from 10.8 GHz at tt. The first divider stage is the limit.
- pfd_narrow_high: 94.7 ps at ss against 60 ps.

Until the divider's first stage and the PFD's narrow chain are re-sized for it, the layout must keep the wire load of those two blocks below twice the estimate of 0.15 fF a local net at the slow corner. No block was changed for this run.
