# vref, the DAC's bow and the pump's headroom in the model

The model's agreement with the settling run was 12.3, 20.06 and 14.0% at tt, ss and ff in the sign-off run (loop bench, schematic), against 20%. At ss the largest deviation came at cycle 22, where the model stood at −4.97 ps and the settling run at +1.16 ps. We read the cause from the saved waveforms of that run rather than from the block fits. Every figure below is from those waveforms (loop bench, schematic, N = 20), with the model run again in step mode on the loop bench's own fits from the same run.

## What the settling run shows at ss

The ring's phase over each reference cycle splits into a part from vi and a part from vp, since the behavioural ring is a sum of the two. Per cycle:

| Cycle | Error, settling (ps) | Error, model (ps) | vp before the edge less vref (mV) | Phase from vi, settling (ps) | Phase from vi, model (ps) |
|---|---|---|---|---|---|
| 0 | 30.53 | 30.53 | +15.5 | −0.60 | +0.89 |
| 5 | 11.92 | 7.14 | +30.8 | −0.04 | +1.03 |
| 10 | −0.66 | −1.97 | +14.9 | −0.01 | +1.38 |
| 19 | 0.62 | −4.84 | −9.5 | −0.02 | +1.28 |
| 30 | 0.43 | −4.24 | −5.7 | +0.22 | +0.94 |
| 40 | −0.46 | −3.33 | −5.0 | +0.30 | +0.82 |

The held pair follows the error and is not the cause. Read 0.5 ns after each edge, when the share capacitors have taken their part, it falls monotonically with the error over the whole step (−99.1 mV at 30.5 ps, −29.4 mV at 8.0 ps, +4.1 mV at −1.1 ps), at −3.57 mV/ps within ±3 ps. Three other things differ from the model.

- The model's DAC was the straight line through codes 32 and 479. The buffer bows below that line at mid range, so at the preset code 238 it gave 0.3138 V against 0.3128 V from the DAC's own operating point. Over cycles 10 to 30 the model's vi stood 0.6 to 1.2 mV above the settling run's, which at 1.49 GHz/V is about 1.2 MHz, or 1 ps of phase a cycle. The proportional path holds that with a standing error near −4.8 ps, the deviation that the row read. The behavioural ring was fitted about the DAC line's level at code 256 (0.3252 V), which the comparison also handed the model as vi_mid, while the DAC's own level there is 0.3245 V.
- vref is not fixed. vp 50 ps before each edge, 2.9 ns after the window, is vref's own level. It starts 15.5 mV high from the two pump pulses of the reset cycles, rises to 30.8 mV by cycle 5, falls to 9.5 mV below rest by cycle 19 and recovers over some 40 cycles. Over a whole cycle that excess is up to 1.23e-10 V·s, against 2.19e-10 V·s from the window itself at cycle 5, so the ring gets about 1.5 ps a cycle more pull-in than from the window alone, and after cycle 14 about 0.45 ps a cycle less.
- The pump's output stops near the top of the supply. Over cycles 0 to 3 (20 to 30 ps of error) the mean of vp over the window stays at 0.59 V, while the model's tanh gave 3.86e-10 V·s at 30.5 ps against 2.97e-10 V·s in the settling run. The same shows at ff (0.67 V over cycles 0 to 3, 5.0e-10 against 3.1e-10 V·s at 24.5 ps). At tt the window stops at 0.57 V at code 8, where the tail is fully steered first.

## Changes to the model

- The DAC follows the parabola in the code through vi_low, vi_mid and vi_high. At ss it gives the preset code's level within 4 µV, at tt within 70 µV. The comparison re-expands the behavioural ring's parabola about vi_mid, which is exact, instead of moving vi_mid.
- A vref buffer (model/vrefbuf.sv) takes the pump's area over r_filter as a charge into vref_cap and restores it through two paths, the output stage at once through its Miller capacitor (vref_gm) and the first stage by integration (vref_gi). The ring sees vref's excess over each cycle as area on vp.
- The sampler holds vp over the window between pump_low and pump_high, with vref's excess included.

The model bench measures the new parameters in two short decks of its detector fits. The vref deck drives eight pulses of 80 µA for 1 ns into vp of the bias and filter alone, a reference period apart, and fits the three parameters to vref over 200 ns. The ceiling deck is the chain deck at code 15 with offsets of ±25 and ±10 ps.

| Corner | vref_cap (pF) | vref_gm (mS) | vref_gi (S/s) | pump_high (V) | pump_low (V) |
|---|---|---|---|---|---|
| tt | 9.99 | 0.740 | 1.54e4 | 0.630 | 0.068 |
| ss | 11.92 | 0.591 | 7.70e3 | 0.582 | 0.086 |
| ff | 7.98 | 0.817 | 2.51e4 | 0.670 | 0.063 |

The capacitance is Cref scaled by cscale. At tt the fit is within 1.1 mV of a 23 mV excursion. Driven by the settling run's own pump current, (vp less its level before the edge) over r_filter, the fitted vref at ss gives 15.1, 26.6, 27.8, 16.3, 1.1, −7.8 and −10.6 mV at cycles 0, 3, 6, 9, 12, 15 and 18, against 15.5, 27.6, 30.8, 20.6, 4.5, −5.8 and −9.4 mV read from vp (model of the fitted block against the settling run, ss).

## Attempts

Every figure is agreement_pct recomputed from the saved settling runs of the sign-off run at each corner, with the model on the loop bench's own fits of that run. The vref and ceiling decks were run alone on the same netlists.

| Model | tt | ss | ff |
|---|---|---|---|
| As in the sign-off run | 12.30 | 20.06 | 14.01 |
| Comparator offset zero, nothing else changed | 12.22 | 18.94 | 14.01 |
| DAC through three codes, vi_mid still the ring fit's centre | 14.42 | 15.82 | 13.52 |
| DAC through three codes, ring re-expanded about vi_mid | 19.41 | 12.07 | 12.54 |
| The same with the vref buffer | 4.54 | 19.68 | 19.42 |
| The same with the pump held between pump_low and pump_high | 4.54 | 6.44 | 6.86 |

- The comparator offset alone barely moves the figure. The model applies cmp_offset, one sigma of mismatch (1.45 ps at ss), while the settling run has no mismatch.
- With the DAC mended alone, tt got worse. There the DAC's bow had hidden a pull-in that was slower than the transistors', the missing vref excess.
- With vref added, tt came to 4.54% but ss and ff pulled in too fast (cycle 4 at ss, model 9.96 ps against 15.96 ps), because the tanh overstates the pump at large errors where its output runs out of headroom. The clamp does not bind at tt.

The largest deviations left are at cycle 6 at tt (model 8.94 ps, settling run 10.19 ps), cycle 58 at ss (−1.82 against +0.15 ps) and cycle 10 at ff (1.52 against −0.16 ps). At ss what is left is the comparator offset that the model applies and the settling run lacks. With it set to zero the same comparison gives 3.16% at ss, and tt and ff are unchanged. The model now runs with the comparator's offset at zero, as the note Reference spur with both offsets describes.

## Consequence for the loop

With vref in the model the jitter transfer widens, to 19.8 to 22.1 MHz at tt and 27.6 to 31.5 MHz at ff (model runs alone on the committed parameter sets), beyond the specification's 20 MHz. The note vref adds to the proportional gain has the figures and the fix. vref has since become a stiff follower, and the same two-state model now fits a recovery within about a nanosecond (note A stiff vref for the proportional filter).

## Limits

- The charge pump's pulses return through vref too. The model spreads their charge over the cycle, which the step runs never exercise, since the PFD stays silent there.
- The parameter sets in tests/cases carry the new parameters from the same decks run alone on the sign-off run's netlists until the model bench generates them again.
