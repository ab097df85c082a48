# Pump window from an inverter chain

The first sampler made the pump window and the comparator strobe from a chain of inverters on the reference clock, each stage a 1-fin inverter at twice the minimum length loaded by {3f*cscale}. A five-stage deck of that stage at each corner measured 67 ps a stage at tt, 118 ps at ss and 38.5 ps at ff. A window of 1.0 ns at tt therefore becomes 1.76 ns at ss and 0.58 ns at ff, a 3:1 spread in Tp and so in the loop gain G, against a trim range of about 2:1. At ss the strobe would also have risen near 2.3 ns, after the falling reference edge, when the sampler is already tracking the tap again.

Device delay and the corner's capacitor scale move together (slow devices with cscale 1.2, fast with 0.8), so no choice of stage helps much. An RC delay made with the filter's own resistor scale was no better, since G would then follow rscale and undo the V/R bias of the pump.

We now count the window in ring periods. A seven-stage C2MOS shift register, clocked by the 180 degree tap with the 0 degree tap as its complement, carries the buffered reference edge. The pump is high from the second stage to the seventh (five ring periods, 1.0 ns at 5.0 GHz). The first ring period is left to the comparator, whose strobe is the buffered reference itself (see "Comparator ahead of the share"). The clock edge comes half a ring period after the lock point, so the register samples the reference edge away from its own transition. Both taps see the same clock load. The window scales with the ring period, which follows the proportional gain of the ring over the tuning range and is left to the trim.

The register does not run while the ring is stopped, so the pump window exists only once the ring oscillates. The strobe follows the reference whether the ring runs or not.
