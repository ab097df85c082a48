# Counter bench start and time step

The kit flip-flops come as extracted netlists, and the twelve in the band counter made the counter deck about four times slower per time point than the same cells from the schematic netlist (63 ms against 17 ms a point at 1 ps steps, typical corner). KLU roughly halves the time, but with KLU the operating point of the counter deck failed with singular-matrix warnings on internal nodes of the flip-flop devices.

The first sweep deck at 7.8 GHz (sweep_7800mhz, typical corner) then stopped with "timestep too small" at 1.40 ns, with a 5 ps maximum step. It stopped at the same instant with gear integration and with the sparse solver, so the integration method was not the cause. A 2 ps maximum step ran it through, and both dividers and the counter worked.

The counter bench therefore starts from zero state (`uic`) with KLU, clears the counter in its first 0.6 ns, and limits the step to a fiftieth of the input period. It also puts 10 GΩ on every node (`rshunt`), far below any leakage that matters on the dynamic nodes of the TSPC divider. In the same work the clocked feedback inverters of div23 were replaced by an inverter and a pass gate, because their series node floated whenever both devices were off and KLU flagged it as singular.
