# Proportional varactor shunted by its bias resistor

## What we saw

The proportional varactors were cut from 100 fins and 30 fF of coupling to 16 fins and 5 fF, to bring the proportional gain down toward the 50 MHz/V that the gm pump is sized for. In exploratory vco decks at tt (band 22, mid code) the frequency then moved by less than 1 MHz between vp of 0.25 V and 0.45 V, and slightly the wrong way.

## Cause

Each varactor gate is held at vdd through its bias resistor. With 2 kohm against 5 fF of coupling and about 2 fF of varactor, the high-pass corner of the gate sat near 12 GHz, above the ring frequency. The gate was pinned to vdd and the ring node no longer saw the varactor at all. The larger first sizes had their corner near 2 GHz, so the fault only showed once the coupling capacitor shrank.

## Fix

The proportional bias resistors are now 20 kohm, which puts the gate's corner near 1 GHz and still lets it settle in about 0.2 ns. The same decks then gave 36 MHz/V at 16 fins, and the varactor was scaled to 24 fins with 7.5 fF of coupling for about 50 MHz/V at the band that gives 5.0 GHz. The integral varactors keep 2 kohm, because their 160 fF coupling capacitors put the corner well below 1 GHz.
