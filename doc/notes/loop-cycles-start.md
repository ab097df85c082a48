# Start of the ten-cycle run

## What we saw

The first ten-cycle runs on the whole pll did not start in lock. The logic saw one reference edge in reset, so its DAC code was 0 for a cycle. The divider ran for 4 ns before the first reference edge, so the PFD took that edge as a lead of nearly a whole cycle and kept dn on. The phase error then grew by about 2.5 ps a cycle, and every held sample lay beyond the detector's linear range.

## Causes

- The preset came from probes run with the reference held low. In such a probe the PFD sees the first divided edge with no reference edge to pair it with, so dn stays on and the charge pump holds vp near vref less 30 uA times the filter's 2.2 kohm. In a probe of the whole pll at tt vp fell from 0.350 V to 0.284 V within 1 ns of that edge, which is about 4 MHz at 57 MHz/V. A code chosen from the oscillator alone, probed with the reference running and the pump off, ran 3.4 MHz slow over the first reference period and 5.7 MHz slow over the second.
- The ring's frequency still falls after the start. With the ring started at its running mean and the reference running, it ran 0.9 MHz below 5.0 GHz over the first reference period, 5.7 MHz below over the second and 6.7 MHz below over four nanoseconds ending 11.8 ns after the start. The self-biased inputs of the sixteen buffers settle with a time constant near 3 ns (xq0.x from 0.316 V to 0.343 V), and vi falls by 0.6 mV as the ring's varactors pull it off the DAC's static level.
- The first held sample came 0.84 ns after the start, before the ring's swing had settled. At tt it lay 80 mV short of the line through the later samples.
- At the operating point the latches of the first 2/3 cell sit at mid-rail (0.326 V at ss), with the ring held at its mean and the divider's clock at mid-rail, so they resolve one way or the other with any change to the deck. At ss the first divided edge came at 2.19 ns with the pump on and at 1.39 ns with it off, so a reference placed from the first run came 0.69 ns after the divided edge in the probe.

## Fix

- Every latch of the divider starts in one fixed state through .ic, so every deck of the bench has its first divided edge at the same ring edge (2.79 ns at ss with the pump on and off).
- The bench first runs the whole pll until its first divided edge, with the reference held low, and places the first reference edge 8 ps ahead of the ring edge before it. The first edge the PFD sees is then a reference edge, and the bench checks it in every later run.
- rst_n stays low for two rising reference edges. It first rose on the falling edge after the second, which raced the PFD hold that the logic releases on that same falling edge; it now rises a quarter period after the second rising edge, and the bench checks from the waveforms that the release lies an eighth of a period or more from both edges and that hold falls on the next falling edge (62 ps after it at every corner).
- A probe of two reference cycles, with the reference and the detector running, the pump off and the logic in reset, sets the preset code from the frequency over its second cycle. vi starts at the level that the probe held, and the code is the whole code whose own operating point is nearest, so no fraction is dithered at the release.
- The detector's zero is fitted from the samples after the first, and the sign test reads the held differential.

## Result with the first pump

With this start (cycles bench, schematic, CDL flip-flops) the first reference edge comes at 2.64 ns at tt and 2.68 ns at ss, and every divided edge follows its reference edge by 89 to 112 ps, so the count is exact.

| | tt | ss |
|---|---|---|
| Probe, ring against 5.0 GHz at the first code | -6.5 MHz | +0.9 MHz |
| Preset code | 243 | 317 |
| Ring crossing after each reference edge | 8.1, 4.8, 3.1, 2.1, 1.5, 1.1, 0.6, 0.3, 0.2, 0.6 ps | 8.7, 6.9, 6.3, 6.0, then 6.1 to 6.3 ps |
| Held differential, first and last sample | -152 mV, -20 mV | -160 mV, -135 mV |
| Detector's fitted zero | -0.4 ps | -3.8 ps |

- The sign test reads the held differential, which is the detector's own measure and needs no zero.
- At tt the ring pulls in to within 1 ps of the detector's zero. At ss the held samples stay beyond the pump's linear range and the proportional path holds a standing error against what remains of the ring's drift.
- The zero is fitted over the samples after the first. At ss they span only 0.7 ps of offset, so that zero and the errors in ps taken from it are uncertain by a few ps.
- What remains of the ring's drift must be settled by the oscillator decks' own start, for instance with the buffers' self-bias preset. An .ic on the buffer inputs at their running level made the operating point fail at tt.

## Result with the charge-share pump and the PFD hold

The pump's linear range (R3-3) and the PFD hold (R5-1 to R5-3) ended the standing error at ss. The trim code comes from the pump bench's G at code 8 and trim law at the corner, and the first reference edge is placed 14 ps ahead of the ring edge, so that the run starts 7 ps or more from the detector's zero at every corner (at 8 ps it started 1.6 ps from it at ff, too little to show a sign). cycles bench, schematic, CDL flip-flops, one-bench runs:

| | tt | ss | ff |
|---|---|---|---|
| Probe, ring against 5.0 GHz at the first code | -0.5 MHz | +3.1 MHz | -5.7 MHz |
| Preset code, trim code | 247, 7 | 321, 11 | 229, 7 |
| Phase error at the first and last sample, from the detector's zero | 10.5, 1.4 ps | 14.5, 1.2 ps | 6.9, -4.0 ps |
| Held differential, first and last sample | -23.5, -2.9 mV | -65.4, -5.3 mV | -23.2, +11.4 mV |
| Detector's fitted zero | 3.0 ps | -0.2 ps | 6.5 ps |
| Count error, correction sign | 0, 1 | 0, 1 | 0, 1 |
| Run time | 28.0 min | 26.5 min | 28.9 min |

At ff the error passes through zero and ends 4 ps the other side. Ten cycles do not tell whether a frequency offset left after the code's correction or an overshoot of the proportional path causes it; the settling run at ff holds within 1.3 ps over its last 40 cycles.

## The same instant of the ring in every run

The ten-cycle run takes the ring's phase at the first reference edge from the edge run, which holds the reference low. Each run tries the starts of the operating point in turn, and the second start holds the ring half a period later than the first. In a one-bench run at tt after the comparator took its own sample, the edge run's first start failed and its second completed, while the probe and the ten cycles completed on the first, so the ten cycles began 89.5 ps off and ended 50 ps off, with 460 mV of vp ripple and a spur of -39.7 dBc. The probe and the ten cycles now take the start that the edge run completed on (or the same instant with ngspice's whole sequence), and fail rather than begin elsewhere. The rerun at tt began 9.8 ps off and ended at -2.0 ps.

## Probing until no other code is wanted

At ss the first probe found the ring 14.8 MHz fast, and the code that it asked for left the ring 7.6 MHz off, because near the preset the step per code is not the mean step of the three codes that gave the guess. The ten cycles then ended 47 ps off with the wrong sign of correction (sign-off run at commit 8b0d564). The probe now repeats, at most three times, until it asks for no other code. A one-bench run at ss with three probes gave 14.8, 7.6 and -1.8 MHz, the right sign and -41.3 dBc. Taking the step per code that the last correction gave, in place of the mean step, overshot at ss in the sign-off run at commit 5ce7237 (14.8, 7.6 and -10.2 MHz), so the mean step stays. Why one correction gives only half the change that the mean step predicts is not traced.
