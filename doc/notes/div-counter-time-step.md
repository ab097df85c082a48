# Counter bench time step

The counter bench limited every deck to a fiftieth of its input period. That is 4 ps for the main run and the full count at 5.0 GHz, and 2.56 and 2.14 ps for the sweep at 7.8 and 9.36 GHz (tt). Only the main run reads timing (delay, rise time and power). The sweep and the full count read counts and ratios alone, so we tried a fixed 4 ps on them.

## Comparison at tt

We ran the whole bench at tt twice with the maximum step fixed (HOWL_COUNTER_STEP_PS), once at 2 ps and once at 4 ps, on the schematic with junction geometry. The two runs overlapped for about 13 minutes on a loaded machine. CPU is the sum of the decks' analysis times from ngspice's `rusage all`.

| Figure | 2 ps | 4 ps | Resolution |
|---|---|---|---|
| Count error, hold error, ratio error | 0, 0, 0 | 0, 0, 0 | 1 |
| Full count: counts, count error, hold error, bits toggled | 640, 0, 0, 10 | 640, 0, 0, 10 | 1 |
| Dividers and counter at 7.8 and 9.36 GHz | work | work | one sweep point |
| Highest input, dividers and counter | 9.36 GHz | 9.36 GHz | one sweep point |
| Delay from the tap to fdiv at N = 20 | 61.8 ps | 62.4 ps | 0.1 ps |
| Rise time of fdiv | 61.7 ps | 62.5 ps | 0.1 ps |
| Power inside the gate | 0.043 mW | 0.044 mW | 0.001 mW |

| Deck | 2 ps: points, iterations a point, seconds | 4 ps: points, iterations a point, seconds |
|---|---|---|
| main | 6747, 3.23, 522 | 3745, 3.66, 371 |
| sweep at 7.8 GHz | 4596, 3.36, 278 | 2682, 3.77, 130 |
| sweep at 9.36 GHz | 3987, 3.42, 185 | 2317, 3.86, 134 |
| full count | 145,832, 3.12, 2191 | 80,736, 3.52, 1227 |
| Bench, wall | 36.6 min | 20.5 min |
| Bench, CPU | 52.9 min | 31.0 min |

Every count and ratio is the same at both steps. The delay and the rise time move by 0.6 and 0.8 ps, and the power by one unit of its last digit, so the main run's timing figures are not settled at 4 ps. Note that the bench's own main deck at 5.0 GHz is already at 4 ps, and its delay and rise time carry that error.

## What we changed

- The sweep and the full count take a 4 ps maximum step. The full count was at 4 ps already, so the saving is in the sweep (about 300 s of CPU at ff, below).
- The main run keeps a fiftieth of the period.

Before the change, steps above a fiftieth of the period had stalled the sweep at ff. We therefore ran the ff sweep points alone at 4 ps (10.8 and 9.0 GHz, fixed step, sweep decks of the bench). Both dividers and the counter worked at both points, in 114 and 135 s against 312 and 233 s at a fiftieth of the period.

## Bench at the new step

The bench as changed was run at ss and ff, one-bench runs with two at a time. At tt the 4 ps run above has the same decks. Every figure equals that of the runs at a fiftieth of the period (note Dividers and band counter with junction geometry).

| Corner | Wall | CPU | Full-count deck: points, iterations a point, seconds |
|---|---|---|---|
| tt | 20.5 min | 31.0 min | 80,736, 3.52, 1227 |
| ss | 15.7 min | 23.2 min | 80,736, 3.50, 940 |
| ff | 12.4 min | 18.6 min | 80,764, 3.51, 740 |

The machine was less loaded for the ss and ff runs than for tt, so their minutes are not comparable with the tt row.
