# Pump gain over the resistor spread

The pump's tail current comes from the constant-gm reference in the bias block, on two copies of the filter resistor, so G holds when every resistor moves by 20%. The pump bench reruns pump, filter and bias at rscale 0.8 and 1.2 at tt and gives -2.5% and +3.9% of pulse area per unit timing error (schematic). The remainder is the pair's slope factor. In an operating-point deck of the pump and bias at tt it fell from 1.20 to 1.16 as the current fell with a larger resistor, so Gm/I rose by about 4% over the spread. The reference's 1x device runs at 0.36 uA a fin, above the pair's density, so that its own I R falls with the current and takes back part of that.

## Tail source switch

The first constant-gm pump lost 20% of its tail current, and the loss followed the current, so the rscale runs gave -4.9% and +6.9%. Each tail group is turned off outside the window by a pMOS switch in its source, and the 8 mV across the switch came straight off the tail's source-gate voltage against the diode Npref, at about 36 mV of nVt. Npref now has an always-on copy of the switch in its source, at the same 0.9 uA a fin, so both see the same drop.

## Earlier pumps

The first pump had an nMOS pair of 64 fins over an nMOS tail, biased from a fixed voltage across a copy of the filter resistor. In the fine and rscale runs of the pump bench at tt its pulse area per unit timing error moved by -10.5% at rscale 0.8 and +7.2% at rscale 1.2. The held taps sit near 0.3 V, so the common source was near 0.08 V and the tail was in triode, and the pair was in moderate inversion, where Gm grows more slowly than the current.

A pMOS pair of 128 fins a side over a pMOS tail then left about 0.2 V across the tail at tt, in weak inversion, and gave -5.5% and +4.2% in a deck with the pump, filter and bias alone. Its tail came from 0.2 vdd across the resistor copy, so Gm R still followed vdd/T, about 1.5:1 between ff and ss.
