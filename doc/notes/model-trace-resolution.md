# Reference edges in the model's trace

The first jitter-transfer sweep read the reference modulation back from the trace's edge times, and at 1 MHz it found 0.16 to 0.35 ps where 1 ps had been applied. The trace prints each edge time with seven significant digits, which is 10 ps once a run passes 10 us, so a 1 ps modulation is lost in the rounding.

The bench now rebuilds the modulation from the harness's sequence instead. The modulation starts with zero phase at the nominal edge of the row that lies settle_cycles after the first locked row, and only the edge count is read from the trace. Taken one cycle early or late, the measured transfer rose again above 20 MHz (to 1.08 and 1.42 at 50 MHz at N = 20, tt), which a sampled loop cannot do, while the aligned start gave a smooth low pass (model, tt, parameters from the model bench's fits). A trace that skips a cycle or never locks fails.

The harness now prints time_s with ten significant digits, 0.01 ps at 30 us, so the edge times in the trace can be read directly as well.

## Icarus and Verilator a last digit apart

With the parameter sets of the stiff vref and the comparator's own sample, the lock trace at tt printed error_s as -5.759968e-14 in Icarus and -5.759967e-14 in Verilator on two of 1703 lines, while every code, band, ptrim and state agreed. The two simulators agree on each real to a few ulp, and a value on a rounding boundary of the seven printed digits prints a last digit apart. The model test now compares the traces field by field: every integer field must be equal and every real within a part in a million, about one step of the seventh printed digit.
