# DAC reference buffers

The dacref block buffers the two divider taps of the bias block into vrefh and vrefl. Each side has a slow amplifier and a fast flipped follower. The follower gives the low source impedance over the whole band, and the amplifier moves the follower's gate until the output equals its tap, which removes the follower's gate-source offset.

| Side | Amplifier input pair | Sense device | Shunt | Standing source |
|---|---|---|---|---|
| vrefh (sources the ladder current) | nMOS | pMOS common gate, 128 fins, 40 uA | nMOS to vss, 48 fins | pMOS from vdd, about 100 uA |
| vrefl (sinks the ladder current) | pMOS | nMOS common gate, 128 fins, 40 uA | pMOS from vdd, 48 fins | nMOS to vss, about 100 uA |

## First cut

The first follower on vrefh was the usual pMOS flipped follower, with a pMOS shunt from vdd. That shunt has only vdd less vrefh across it, 0.175 V at tt and 0.15 V at ss, and the sense device had to fit between the shunt's gate and vrefh. Both ran in triode. Exploratory AC decks of dacref with the 15 kohm ladder and dacbuf (schematic) gave 196 ohm at tt and 420 ohm at ss on vrefh with the amplifier loop open, and the same figures as a peak near 10 to 20 MHz with it closed. A wider sense device brought tt to 59 ohm, but ss stayed at 137 ohm, and a wider shunt made ss worse because it raised the sense device's drain.

## Fix

Each shunt is now of the opposite type, so it hangs from the far rail and stays saturated (0.5 V across it). A plain current source from the near rail feeds the shunt and the ladder, and it may leave saturation without harm because the loop gain does not depend on it. The sense devices are 128 fins wide, so they run in weak inversion with a low saturation voltage. The same exploratory decks then gave 25 to 43 ohm on vrefh and 29 to 51 ohm on vrefl from tt to ss, flat up to about 100 MHz. Above that the 10 pF on each output takes over, so the impedance does not peak.

The dac bench measures the row dac_ref_source with a 1 A AC current into each reference at codes 0, 256 and 511, worst up to the ladder's bandwidth (9 to 25 GHz, set by the ladder's own node capacitance). It gives 30.3 ohm at tt, 52.0 ohm at ss and 33.5 ohm at ff (dac bench, schematic), with vrefl the worse side at every corner.

## Noise

The amplifiers add noise below a few MHz. At 1 MHz the ladder output reads 24.4 nV/rtHz at tt and 27.2 nV/rtHz at ss at the worst clamp code, against 16 and 19 nV/rtHz from the ladder alone, while at 10 MHz it is within 1.5 nV/rtHz of the ladder (dac bench, schematic). The .noise contributions between 300 kHz and 3 MHz at tt come mostly from the ten devices of the low-side amplifier, each about equal, then the divider's lower resistor.

We tried a lower amplifier current, a longer channel in the amplifiers, a larger compensation capacitor and filtered bias gates (exploratory, at tt). None moved the 1 MHz figure by more than 20%. Because the loop suppresses noise at the VCO input well below its bandwidth, the density near 10 MHz matters most, and the jitter budget weighs the whole spectrum.
