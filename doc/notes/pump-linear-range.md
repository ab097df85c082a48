# Linear range of the proportional path

The gm pump sees the held differential through a capacitive divider. While the pump window is high, each hold capacitor (54 fF) shares its charge with an input capacitor Cx on its own side, and the pair's gates sit on Cx. Their gate capacitance is therefore part of Cx and never loads the hold node while the sampler tracks. While the window is low, Cxp and Cxn are shorted. That clears their differential and leaves their common mode at that of the hold nodes over a few cycles, so no bias voltage is needed. The reset and share switches come from two cross-coupled NOR gates, which keep them apart by about 26 ps at tt, because overlap would short holdp to holdn.

The pair runs in weak inversion at 0.08 uA a fin, from a constant-gm tail. Its drains go into nMOS diodes, the holdp side is turned twice to source into vp and the holdn side once to sink from it, so vp can swing around vref without taking the pair out of saturation. The tails are switched off in their sources outside the window.

## Figures

From the pump bench (schematic), before junction geometry, when the linear range and the comparator offset were taken at the code that trimmed G nearest 0.25 at 50 MHz/V.

| Figure | tt | ss | ff |
|---|---|---|---|
| Held slope at the zero (mV/ps) | 27.1 | 15.3 | 46.8 |
| Hold common mode (V) | 0.331 | 0.299 | 0.361 |
| Attenuation at code 8 | 4.63 | 4.33 | 5.08 |
| ptrim at N = 20 and N = 16 | 8, 5 | 12, 9 | 5, 1 |
| Linear range at N = 20 and N = 16 (ps) | 5.06, 6.95 | 6.80, 4.70 | 4.51, 4.48 |
| Tail headroom over vdssat (mV) | 63 | 66 | 62 |
| Comparator offset sigma referred to the ring (ps) | 0.80 | 1.41 | 1.54 |

## Measuring the range

The bench sweeps the tap's phase over ten offsets from -7 to +7 ps around the pump's zero, one reference cycle each, through the real tap buffers, sampler, share, pump and filter. The small-signal slope of vp area against timing error is the straight-line fit of the four offsets nearest the zero. The linear range is the smaller offset, early or late, at which area over offset leaves that slope by 10%, interpolated between sweep points. This is the chord gain, the measure behind the 10% compression at 3 ps that the loop's pull-in is sized for.

The range is taken at the trim table's code for each ratio (N = 16, 18 and 20), read from the logic's reset values, because that is where the loop runs. The codes in the table (3, 4 and 5) switch in Cxe, with about 3.1 times the attenuation of code 8.

## The detector's own curvature

The held slope is not constant over a few picoseconds. The tap buffers' edges are steeper in their upper half falling and lower half rising, and the taps cross below mid-rail, so a late ring samples both edges where they are steeper. At ff the held slope rises from 35 mV/ps at -6 ps to 64 mV/ps at +5 ps, and the held differential alone leaves its line by 10% at 3.35 ps (kpd_linear_ps). With 15 times attenuation at ff the pair adds little. The late side then ends the range near 4.5 ps, where the pump's compression partly offsets the detector's expansion. A flatter detector would need the tap buffers' edges or a slower sampled edge.

## Comparator offset

The comparator used to strobe after the window, on hold nodes that kept the shared value, so its offset reached the ring multiplied by the share's attenuation. It now decides on the hold nodes before the share, and the offset between its zero and the pump's is measured by a mismatch run (see "Comparator ahead of the share").
