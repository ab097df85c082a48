# The model's pump ceiling and trim law at ss

## Failure

The whole sign-off run at commit 8dfc8ac gave a model agreement of 22.35% at ss against the 20% of row model_agreement (loop bench, schematic with the behavioural ring), with 2.95% at tt. A loop bench run at ss alone on the same commit gave the same settling run (start 29.52 ps, lock error 2.23 ps, N = 20, band 27, ptrim 11), and the model's step rerun from it on the committed ss parameter set gave 22.33%. The settling run took out 1.9 to 2.5 ps a cycle over its first twelve cycles, the model 1.46 to 1.8; the largest deviation, 6.6 ps, came at cycle 11.

## Causes

Two, both in how the model reads the pump's fits, and both seen only at ss, the one corner whose band at N = 20 takes ptrim 11 from the trim table (0x88BB; tt and ff sit in groups at code 8).

1. Trim law. Chain decks at ss with ±1 ps about the pump's zero give G(11)/G(8) = 1.710 and G(15)/G(8) = 1.932. The straight law from code 8 to code 15 gave 1.40 at code 11. The pair's gm falls behind its tail current as cells add up, so the law is concave.
2. Ceiling. The model clipped each pulse's area at the window's length times the highest mean level of vp over the window in the ceiling decks (0.5005 V at ss, 1.77e-10 V s above vref). The pump's slope, though, is fitted on whole-pulse areas, which take vp against vref from the reference edge over half a period and so hold the filter's tail after the window. In the settling run the first pulse held 2.78e-10 V s over the cycle, of which the window held 1.55e-10. Every one of the first twelve cycles of the model sat on that ceiling.

## Fix

- The model bench measures code 11 beside codes 0 and 15, and the law is a parabola in the step k = code & 7 through codes 8, 11 and 15 (parameter trim_bow, 0.31 at ss). The same law serves the jitter budget's loop gain and the trim code search.
- pump_high and pump_low are the levels whose window holds the ceiling decks' largest and least whole-pulse areas, taken against vref at the first reference edge.

The bow alone left the agreement at 22.33%, because the first twelve cycles stayed on the ceiling. With the ceiling in whole-pulse areas as well (0.598 and 0.066 V, set by hand from the chain decks at code 15) the same rerun gave 7.44%.

The model bench with both fixes (commit 5a792fb, one run at each corner) fitted trim_bow at 0.153, 0.311 and 0.112 and pump_high at 0.658, 0.591 and 0.685 V at tt, ss and ff, and met every model row: bandwidth 7.37 to 17.42 MHz, peaking at most 1.00 dB, lock time at most 7.68 us, offset spur at most -51.6 dBc. The model's step rerun on those parameter sets from stored settling runs (tt and ff from loop bench runs at commit 5e2a77f, ss from the run at 8dfc8ac; the circuits are the same) gave 2.69%, 6.61% and 4.76%. These reruns are not loop bench runs. The loop bench in the whole sign-off run of `.ci/run` at commit 77f9bb8 gave 2.69%, 6.62% and 4.76% at tt, ss and ff (row model_agreement met at every corner), with lock errors of 1.75, 2.23 and 1.49 ps.
