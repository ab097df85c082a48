# Varactor gate bias from a filtered node

Each varactor gate is AC-coupled to its ring node and biased through its own resistor (2 kohm for the integral varactors, 20 kohm for the proportional ones). Those resistors returned straight to vdd. At the 250 MHz reference rate the integral gate's coupling capacitor (160 fF) is about 4 kohm, so the gate followed about 90% of any supply ripple, and the ring frequency with it.

The sixteen resistors now return to a node gb inside the ring, fed from vdd through 1 kohm and held by 6.4 pF to vss. That is a 25 MHz corner, so ripple at 250 MHz reaches gb about 20 dB down (estimate from the RC values, not simulated). The gates draw little current, so gb sits within 2 mV of vdd: 0.8 to 1.3 mV below it at ff and 1.7 mV above it at the cold point on the ss models (schematic, 4 ns runs at the 5.0 GHz point).

In a 12 ns deck at tt (band 19, code 328) the change moved the ring frequency by 0.004% and left the clock-pin duty at 49.99 to 50.01%. The start of every oscillator deck holds gb at vdd with the other coupled nodes.
