# Pump tail reference

The ivr output of the bias block is a constant-gm reference. A 1x pMOS diode and an 8x pMOS with two copies of the 2.2 kohm filter resistor in its source run at equal currents, forced by an nMOS mirror, so the current is about nVt ln 8 / 4.4 kohm. The pump's weak-inversion pair has Gm = I/2nVt, so Gm R is set by ln 8 and the mirror ratios, whatever the resistor spread, temperature and supply. A 2 Mohm resistor and a small nMOS start the loop, which also rests at zero current, and turn off once dr rises.

The dac bench at tt gives ivr = 17.0 uA (schematic), and the DAC's rows are met with it. The 1x device runs at 0.36 uA a fin, denser than the pair's 0.08, which holds the pump's gain within -2.5% and +3.9% over the resistor spread (the note Pump gain over the resistor spread).

## Earlier versions

The first tail reference forced 0.2 vdd across four copies of the filter resistor with an amplifier loop. Gm R then followed vdd/T, about 1.5:1 between ff and ss, which no band-keyed trim could see.

- An nMOS follower version saturated, because the pMOS-input amplifier could not drive the follower's gate a threshold above its own tail node. ivr came out at 11.7 uA instead of 17.5 uA at tt.
- A pMOS pass device into a diode-connected mirror regulated, but a few of the dac bench's 512 operating points then failed gmin stepping on the amplifier's nodes.
- A pMOS common-source stage into the resistor copy converged (loop offset -0.6, -5.4 and +3.0 mV at tt, ss and ff), and was replaced by the constant-gm reference for the Gm R spread above.
