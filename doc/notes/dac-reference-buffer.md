# DAC reference buffers

The dacref block buffers the two divider taps of the bias block into vrefh and vrefl. Each side has a slow amplifier and a fast flipped follower. The follower gives the low source impedance over the whole band, and the amplifier moves the follower's gate until the output equals its tap, which removes the follower's gate-source offset.

| Side | Amplifier input pair | Sense device | Shunt | Standing source |
|---|---|---|---|---|
| vrefh (sources the ladder current) | nMOS | pMOS common gate, 128 fins, 40 uA | nMOS to vss, 144 fins | pMOS from vdd, about 300 uA |
| vrefl (sinks the ladder current) | pMOS | nMOS common gate, 128 fins, 40 uA | pMOS from vdd, 144 fins | nMOS to vss, about 300 uA |

## First cut

The first follower on vrefh was the usual pMOS flipped follower, with a pMOS shunt from vdd. That shunt has only vdd less vrefh across it, 0.175 V at tt and 0.15 V at ss, and the sense device had to fit between the shunt's gate and vrefh. Both ran in triode. Exploratory AC decks of dacref with the 15 kohm ladder and dacbuf (schematic) gave 196 ohm at tt and 420 ohm at ss on vrefh with the amplifier loop open, and the same figures as a peak near 10 to 20 MHz with it closed. A wider sense device brought tt to 59 ohm, but ss stayed at 137 ohm, and a wider shunt made ss worse because it raised the sense device's drain.

## Fix

Each shunt is now of the opposite type, so it hangs from the far rail and stays saturated (0.5 V across it). A plain current source from the near rail feeds the shunt and the ladder, and it may leave saturation without harm because the loop gain does not depend on it. The sense devices are 128 fins wide, so they run in weak inversion with a low saturation voltage. The same exploratory decks then gave 25 to 43 ohm on vrefh and 29 to 51 ohm on vrefl from tt to ss, flat up to about 100 MHz.

With 10 pF on each output, the impedance at ff rose from its flat 19 ohm to a peak of 30 ohm near 1 GHz (dac bench, ff, schematic), which points to a low phase margin in the follower's own loop. Each output now carries 20 pF, which leaves a rise of 1.1 times (exploratory AC deck at ff, schematic).

The dac bench measures the row dac_ref_source with a 1 A AC current into each reference at codes 0, 256 and 511, worst up to the ladder's bandwidth. That bandwidth is taken from v(dout) over v(vrefh) at code 256 and is 5.9 to 9.5 GHz, set by the ladder's own node capacitance.

| Corner | vrefh | vrefl | dacref power |
|---|---|---|---|
| tt | 25.8 ohm | 29.2 ohm | 0.17 mW |
| ss | 43.1 ohm | 52.0 ohm | 0.15 mW |
| ff | 26.8 ohm | 31.2 ohm | 0.18 mW |

These come from the dac bench with the junction geometry on every device (one-bench runs, schematic), with the first shunts of 48 fins, about 100 uA from each standing source and 20 pF on each output. The shunts now run at three times that current with 40 pF on each output, so that a code step settles within a reference period (see the note DAC reference settling), and the same bench gives 15.3, 14.3 and 19.7 ohm at tt, ss and ff. At ss the worst point lies near 10 MHz, on the follower's flat region. At tt and ff it lies near 250 to 450 MHz at code 511, where the junction capacitance has brought back a small rise of the follower's own loop (before the geometry, 22.7 and 25.9 ohm at tt and 18.8 and 22.2 ohm at ff). The amplifier loop brings the impedance below 2 ohm under 10 kHz. Each amplifier's input pair has 16 or 24 fins, so mismatch moves each reference by about 9 mV (one sigma, estimate), which shifts the DAC's span and does not affect its monotonicity.

## Noise

The amplifiers add noise below a few MHz. At 1 MHz the ladder output reads 24.4 nV/rtHz at tt and 27.2 nV/rtHz at ss at the worst clamp code, against 16 and 19 nV/rtHz from the ladder alone. At 10 MHz it reads 17.2 and 20.9 nV/rtHz (dac bench, schematic). The .noise contributions between 300 kHz and 3 MHz at tt come mostly from the ten devices of the low-side amplifier, each about equal, then the divider's lower resistor.

We tried a lower amplifier current, a longer channel in the amplifiers, a larger compensation capacitor and filtered bias gates (exploratory, at tt). None moved the 1 MHz figure by more than 20%. Because the loop suppresses noise at the VCO input well below its bandwidth, the density near 10 MHz matters most, and the jitter budget weighs the whole spectrum.
