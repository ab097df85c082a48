# Pump bench run time

In the whole sign-off run of `.ci/run` at commit ab3bfb4 the pump bench did not finish within its 30 minutes at two of the three corners, so every pump, comparator and kT/C row had no value there. The bench ran its decks one at a time apart from the mismatch seeds, and it starts late in the run, behind the oscillator, model and loop benches, while they still load the machine.

Only the coarse sweep and the two fine runs depend on one another (each fine run starts from the share level that the one before it ended at). The trim ends, the six table sweeps, the resistor-spread runs, the sign deck, the five comparator offsets, both load decks and the 30 mismatch seeds wait only on the fine runs, so they now go through one queue of three ngspice processes, each deck in a folder of its own.

| Pump bench, tt, schematic, alone on the machine | run_minutes | cpu_minutes |
|---|---|---|
| decks one at a time (commit ab3bfb4) | 19.0 | 21.8 |
| one queue of three after the fine runs (commit 3c11fc9) | 10.6 | 22.9 |

Every figure that the two runs printed agrees digit for digit.
