# Pump disturbance while the sampler tracks

With the real tap buffers in the pump bench at tt, the pMOS pump left vp swinging from -45 mV to +8 mV about vref while the sampler tracked (2 to 4 ns of each reference cycle), with a mean near -18 mV, at zero timing error. That shift of the proportional control for half of every cycle is a phase wobble of about 11 mrad peak at 50 MHz/V, more than the architecture's whole spur budget of 10 mrad.

The hold nodes follow the taps rail to rail while tracking. With the tail off, the pair's common source floats, and each pMOS whose gate swings low connects it to its drain in turn, so the pair pumps charge from vp into the mirror diode twice a ring period. The gate-drain overlap of the 128-fin pair adds a direct ripple on top.

The pair drains now reach vp and the mirror through transmission gates that open only inside the pump window (enable from pump and pen). Outside the window the pair and its floating nodes are cut off from vp, and only the gates' off capacitance remains.
