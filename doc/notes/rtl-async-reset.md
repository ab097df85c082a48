# Asynchronous reset of the logic's outputs

## What we saw

The reset test asserted rst_n between clock edges and checked most outputs only after two edges of reset. band, fast, pen, wide, gate, cclear, ptrim, sel and locked came from flops with a synchronous reset, so with the reference absent in reset they stayed unknown and reached the analog blocks. Only hold, clear and the DAC code followed rst_n at once, through gates.

With the reset test changed to assert rst_n 0.5 ns after time zero and to check every output 0.2 ns and 1.3 ns later, before the first rising edge at 2 ns, the old logic left seven outputs unknown: band, fast, sel, ptrim, pen and wide before the first edge, and the state after a reset in lock (Icarus, reset_unknowns = 7).

## Fix

Every flop behind the reset synchroniser now takes the gated reset (the synchroniser's output and rst_n together) as an asynchronous reset. The clears that the sequencer drives during operation (the search's run, the lock detector's run, the integrator's and modulator's run) stay synchronous, as a second branch below the reset.

The kit's asynchronous flop (DFFASRHQNx1) can only reset to a constant, while the integrator's reset value is its preset, a register. The integrator and the modulator therefore reset to a constant and load the preset synchronously while run is low. In pllctl the sequencer holds run low for at least the 24 cycles of START, and the code shown in reset comes from WORD_MID through the output gate. In intpath, whose reset from the co-simulation spans whole clock edges, their asynchronous reset is tied off and rst_n drives run, so the co-simulation keeps its timing.

## Result

| Check | Result |
|---|---|
| Reset test, Icarus (`make logic-reset`) | reset_unknowns = 0, every output at its reset value before the first edge and at once on a reset in lock |
| Yosys (`make rtl-synth`) | no latch; pllctl has 354 flops with an asynchronous reset or set and one on the falling edge |
| OpenROAD synthesis and floorplan of the flow | 354 DFFASRHQNx1 and one DFFLQx4, the constraints' synchroniser patterns found |
