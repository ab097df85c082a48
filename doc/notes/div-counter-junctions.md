# Dividers and band counter with junction geometry

The TSPC /2, the three 2/3 cells and the band counter were run again in the counter bench once every transistor carried its junction geometry. They met every row at tt, ss and ff with their sizes unchanged, so none of the three blocks was re-sized. No run failed or stopped.

## Netlist basis of the kit flip-flops

The bench prints where each kit flip-flop comes from and how many of its transistors carry the four junction parameters, for the decks that simulate it. It fails when a cell is defined in no netlist of the deck or holds no transistor.

| Decks | Cell | Netlist | Transistors with junction geometry |
|---|---|---|---|
| main run, sweep | DFFHQNx1_ASAP7_75t_L | extracted, from signoff's netlist | 24 of 24 |
| main run, sweep | DFFASRHQNx1_ASAP7_75t_L | extracted, from signoff's netlist | 33 of 33 |
| full count | DFFHQNx1_ASAP7_75t_L | the kit's CDL | 24 of 24 |
| full count | DFFASRHQNx1_ASAP7_75t_L | the kit's CDL | 32 of 32 |

The extracted cells keep their own layout parasitics. The count's timing at the input rate is therefore judged on the extracted cells, and the full count on the CDL cells only shows that every ripple stage toggles and holds.

## Results

Counter bench, one-bench run at each corner (schematic, two corners at a time on a loaded machine):

| Figure | tt | ss | ff |
|---|---|---|---|
| Count error, hold error (20 counts) | 0, 0 | 0, 0 | 0, 0 |
| Ratio error over N = 16, 18, 20 | 0 | 0 | 0 |
| Full count: counts expected, count error, hold error | 640, 0, 0 | 640, 0, 0 | 640, 0, 0 |
| Bits that toggled in the full count | 10 | 10 | 10 |
| Delay from the tap to fdiv at N = 20 | 62.4 ps | 83.5 ps | 49.8 ps |
| Rise time of fdiv (20 to 80%) | 62.5 ps | 70.9 ps | 58.5 ps |
| Power of the /2, the N = 20 chain and the counter, inside the gate | 0.044 mW | 0.040 mW | 0.050 mW |
| Highest input at which the dividers work (row limit) | 9.36 GHz (7.8) | 8.64 GHz (7.2) | 10.8 GHz (9.0) |
| Highest input at which the counter counts and holds (row limit) | 9.36 GHz (7.8) | 8.64 GHz (7.2) | 10.8 GHz (9.0) |
| Run time of the bench | 24.8 min | 24.6 min | 24.9 min |

The sweep tries the rated input and 1.2 times it, so the top figures are the highest point tried and not the edge of operation. Each block therefore holds at least 20% above its rating at every corner. The ratings assume a highest ring frequency of 6.5, 6.0 and 7.5 GHz at tt, ss and ff.

The full-count deck at ff took 80,764 points at 3.51 iterations a point (7 rejected) and 1491 s of transient, and it sets the bench's run time as before.
