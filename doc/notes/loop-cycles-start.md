# Start of the ten-cycle run

## What we saw

The first ten-cycle runs on the whole pll did not start in lock. The logic saw one reference edge in reset, so its DAC code was 0 for a cycle. The divider ran for 4 ns before the first reference edge, so the PFD took that edge as a lead of nearly a whole cycle and kept dn on. The phase error then grew by about 2.5 ps a cycle, and every held sample lay beyond the detector's linear range.

## Causes

- The preset came from probes run with the reference held low. In such a probe the PFD sees the first divided edge with no reference edge to pair it with, so dn stays on and the charge pump holds vp near vref less 30 uA times the filter's 2.2 kohm. In a probe of the whole pll at tt vp fell from 0.350 V to 0.284 V within 1 ns of that edge, which is about 4 MHz at 57 MHz/V. A code chosen from the oscillator alone, probed with the reference running and the pump off, ran 3.4 MHz slow over the first reference period and 5.7 MHz slow over the second.
- The ring's frequency still falls after the start. With the ring started at its running mean and the reference running, it ran 0.9 MHz below 5.0 GHz over the first reference period, 5.7 MHz below over the second and 6.7 MHz below over four nanoseconds ending 11.8 ns after the start. The self-biased inputs of the sixteen buffers settle with a time constant near 3 ns (xq0.x from 0.316 V to 0.343 V), and vi falls by 0.6 mV as the ring's varactors pull it off the DAC's static level.
- The first held sample comes 0.84 ns after the start, before the ring's swing has settled. At tt it lay 80 mV short of the line through the later samples.

## Fix

- The bench first runs the whole pll until its first divided edge, with the reference held low, and places the first reference edge 8 ps ahead of the ring edge before it. The first edge the PFD sees is then a reference edge, and the bench checks it in every later run.
- rst_n stays low for two rising reference edges and rises on the falling edge after the second.
- A probe of two reference cycles, with the reference and the detector running, the pump off and the logic in reset, sets the preset code from the frequency over its second cycle. vi starts at the level that the probe held, and the code is the whole code whose own operating point is nearest, so no fraction is dithered at the release.
- The detector's zero is fitted from the samples after the first.

## Result and what remains

With this start at tt (cycles bench, schematic, CDL flip-flops) the probe found the ring 5.7 MHz slow at the first code and the run took code 242. Every divided edge followed its reference edge by 91 to 98 ps, so the count was exact. The ring crossed 8.4 ps after the first reference edge, 3.3 ps after the second, and then stayed 2.1 to 2.8 ps late, with held samples of -54 to -72 mV. That is beyond the pump's linear range, so the proportional path holds a standing error against the ring's remaining drift of about 1.5 MHz, with vp about 20 mV above vref.

- The detector's zero is fitted over samples that span only 1.2 ps of offset, so it is uncertain by about 2 ps (-1.6 ps here, against 2.0 ps from the settling run at tt). The start and end errors of 9.9 and 4.4 ps carry that uncertainty.
- The ring's drift after its first cycles must be settled by the oscillator decks' own start, for instance with the buffers' self-bias preset. An .ic on the buffer inputs at their running level made the operating point fail at tt.
