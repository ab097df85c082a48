# Slow settling of the ring after the operating point

## What we saw

In the vco bench decks the ring frequency was still falling 2 ns after the start of the transient. At ss, band 31 at the high clamp code, it went from 5.238 GHz in the fifth cycle to 5.210 GHz in the twelfth, and the settled-frequency check refused the run. The qbuf input nodes were still moving at the end of a 3 ns run, so the duty cycle read at that time was not the steady one.

## Cause

The operating point puts every ring node at the metastable level of the latched inverters (about 0.23 V at ss), while the running ring has a mean near 0.19 V. Every AC-coupled node follows the step in the ring's mean through its coupling capacitor, and then recovers through its bias resistor: the integral varactor gates in about 0.6 ns, the self-biased buffer inputs in several ns. The frequency and the duty cycle follow those nodes.

## Fix

Every deck now holds the ring nodes at 0.27 vdd, the mean of a running ring, while the operating point is found (a .ic line, released at the start of the transient). The coupling capacitors then start with their running charge. The same ss deck was within 0.2% of its final frequency after 0.7 ns, so the bench counts cycles from 0.7 ns and stops at 1.6 ns.
