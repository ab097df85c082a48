# Counter bench start and time step

The kit flip-flops come as extracted netlists, and the twelve in the band counter made the counter deck about four times slower per time point than the same cells from the schematic netlist (63 ms against 17 ms a point at 1 ps steps, typical corner). KLU roughly halves the time, but with KLU the operating point of the counter deck failed with singular-matrix warnings on internal nodes of the flip-flop devices.

The first sweep deck at 7.8 GHz (sweep_7800mhz, typical corner) then stopped with "timestep too small" at 1.40 ns, with a 5 ps maximum step. It stopped at the same instant with gear integration and with the sparse solver, so the integration method was not the cause. A 2 ps maximum step ran it through, and both dividers and the counter worked.

At the fast corner the main deck (5.0 GHz, 4 ps steps) stalled the same way at 1.46 ns, with KLU and with the sparse solver. Without the band counter it stalled at 14 ps, and the 2/3 chains had to be in the deck for it to stall at all. Ramping the supplies from zero over 100 ps, in place of a step at time zero, let the deck without the counter pass its first 1.6 ns, but the whole main deck then stalled at 3.08 ns. The cause is not found yet, so the counter bench fails at the fast corner. The next step to try is a maximum step of a hundredth of the input period there.

The counter bench therefore starts from zero state (`uic`) with KLU, ramps its supplies over 100 ps, clears the counter in its first 0.6 ns, and limits the step to a fiftieth of the input period. It also puts 10 GΩ on every node (`rshunt`), far below any leakage that matters on the dynamic nodes of the TSPC divider. In the same work the clocked feedback inverters of div23 were replaced by an inverter and a pass gate, because their series node floated whenever both devices were off and KLU flagged it as singular.

Because of this cost, the gated count of the main run is 20 counts long (q0 to q4 toggle). A separate deck counts the whole gate of 640 counts so that every bit toggles (Counter bench full count).
