# Cost of the kit flip-flops in the transistor runs

The first probe of the whole pll (6.5 ns, every block as transistors) ran for more than 11 minutes, which put the ten-cycle run near 80 minutes. A deck of eight DFFHQNx1 clocked at 5 GHz for 2 ns took 36.5 s with the kit's extracted netlist and 8.9 s with the same cell from the kit's CDL, so the extracted flip-flops dominate: the pll holds 22 of them (eight serializer flops, twelve in the band counter, two in the PFD).

Pointing the sign-off configuration at a schematic view of the kit cells does not help. signoff inlines the extracted netlist of every kit cell that one of our blocks instantiates, and ngspice keeps the first definition of a subcircuit, so the blocks would still simulate the extracted cells.

The loop benches therefore convert the kit's CDL of each flip-flop at run time, in their run folder, into an ngspice subcircuit with the extracted netlist's port order, N device names and 0.15 fF x wireload x cscale on every internal net, and include it ahead of the netlist. The settling run takes the PFD's two flip-flops from it, which cuts its deck by a third, and the ten-cycle run takes all of them, since the whole pll finds no operating point with the extracted ones. Both print which netlist they used. The fits of the settling run, the PFD windows and the clock-pin loads keep the extracted cells.
