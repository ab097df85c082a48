# Cost of the kit flip-flops in the transistor runs

The first probe of the whole pll (6.5 ns, every block as transistors) ran for more than 11 minutes, which put the ten-cycle run near 80 minutes. A deck of eight DFFHQNx1 clocked at 5 GHz for 2 ns took 36.5 s with the kit's extracted netlist and 8.9 s with the same cell from the kit's CDL, so the extracted flip-flops dominate: the pll holds 22 of them (eight serializer flops, twelve in the band counter, two in the PFD).

Pointing the sign-off configuration at a schematic view of the kit cells does not help. signoff inlines the extracted netlist of every kit cell that one of our blocks instantiates, and ngspice keeps the first definition of a subcircuit, so the blocks would still simulate the extracted cells. The runs keep the kit's extracted flip-flops, and the ten-cycle run is cut to what it must show instead.
