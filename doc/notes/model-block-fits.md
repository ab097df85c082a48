# Block fits of the loop model

The model bench measures every block at the corner in short decks and writes the model's parameters into its own run folder, then runs the model at N = 16, 18 and 20. The loop bench runs the same fits on its second core while its settling deck runs, and starts the model from the settling run's state. Nothing is cached or committed.

## Where each parameter comes from

| Parameter | Deck | Fit |
|---|---|---|
| vref, vi_low, vi_mid, vi_high | DAC, buffer and bias at codes 32, 256 and 479, one operating point each | read directly |
| band_hz_00 to band_hz_31 | oscillator with its real loads at bands 0, 8, 16, 24 and 31, vp = vref, vi = vi_mid | quadratic in the band code, largest residual printed |
| kvp_rel | the band nearest 5.0 GHz at vp = vref ± 50 mV | slope over the centre frequency |
| kvi_rel, kvi2_rel | the same band at vi_low, vi_mid and vi_high | parabola through the three points |
| div_delay | the centre point with the 2/3 chain | ring edge to divided edge |
| drift_rel | the same band, DAC at the preset code, at 0 °C, 0.735 V and 100 °C, 0.665 V | difference over the centre frequency |
| drift_cross_rel | the same, at 0 °C, 0.665 V and 100 °C, 0.735 V | difference over the centre frequency |
| dac_tau | DAC and buffer, code 256 to 272, vi loaded by the integral varactor that the centre point measured | one exponential |
| tail_tau, tail_tau_fast | bias and band bank alone, a 5% step of the bias input with fast low and high | one exponential of the tail current |
| hold_slope, pump_area_n20, pump_scale, pump_start, pump_width | the pump bench's chain deck at code 8 and N = 20, offsets ±0.5, ±2, ±5, ±8, ±15 and ±25 ps about the detector's zero | slopes from the inner four, tanh scale from all twelve |
| pump_area_n16 | the chain deck at N = 16, inner four offsets | slope |
| trim_low, trim_high | the chain deck at codes 0 and 15, ±1 ps | slope over code 8's |
| share_low | the chain deck at code 0, ±1 ps, and the inner four offsets at code 8 | held over pair differential, code 0's over code 8's |
| pump_high, pump_low | the chain deck at code 15, offsets +25, +10, −10 and −25 ps | highest and lowest mean of vp over a window |
| vref_cap, vref_gm, vref_gi | bias and filter alone, eight 1 ns pulses of 80 µA into vp a reference period apart, then 40 cycles | least squares of the buffer's two paths to vref from 5 ns on |
| cmp_offset, pump_offset | none | zero in every normal run; the spur runs set them from the two sigmas below |
| comparator's offset sigma | the pump bench's bisection with each matched pair shifted | sigma from 25 mV for one fin, at the hold node |
| pump's offset sigma, by trim code | DC decks of the pump with one pair or mirror device shifted by 5 mV, at each code of the trim table | sigma from 25 mV for one fin at the pair, times the share attenuation at the code |
| hold_noise | the sampler's tap load | kT/C of both hold nodes, differential |
| da_eff, d_eff, cp_up, cp_dn | the pfd bench's search in two passes, and its charge-pump sweep | the narrower side of each window |
| r_filter | the filter alone, 1 µA into vp | operating point |

The tail decks have no clock, so their largest step is a fiftieth of the time constant. At 2 ps the slow filter would take seven million points. The vref deck has no clock either, and its fastest edge is the 20 ps edge of its current pulses, so it runs at 10 ps steps. vref recovers over some 27 ns at tt. The vref and ceiling decks took 2.1 minutes together at tt, run alone on a loaded machine, which the detector path of both benches now adds.

## Noise and the jitter estimate

ring_jitter, ref_jitter and hold_noise come from the jitter budget's own decks at the corner, run once with the integral path linearised at the budget's own phase-error rms. The model then runs with them, and the budget is evaluated again from the same decks' results at the rms of the model's quiet run at N = 20, which gives jitter_ps (DR9). No deck of the budget depends on the rms. The reference's noise is stated in the budget, not simulated. The budget's loop takes G from the pump's area at the logic's trim code for the 5.0 GHz band, and the integral step from the logic's KI.

## The comparison in the loop bench

The loop bench starts the same fits on its second core when its settling deck starts, and the two run side by side. The ring's gains and divider delay at the loop's band come from the loop's own fit, so those points are not run twice, and its behavioural ring stands in for the model's ring in the comparison. The model then runs in step mode from the settling run's band, trim code, integrator word, vp and first error, with the same KI, KF and KP and its noise off, and agreement_pct is the largest difference of the two per-cycle errors over the step.

The behavioural ring is fitted about the DAC line's level at code 256, which is not vi_mid, the DAC's own level there (0.66 mV higher at ss). The ring's parabola is therefore re-expanded about vi_mid, which is exact, and the model's DAC keeps its measured levels. The pump fires in the two reset cycles of the settling run too, so vref starts the step 14 to 25 mV high. Its state at the first counted edge (level and buffer current) comes from the fitted vref model driven by the settling run's own pump current before that edge, (vp less its level 50 ps before each edge) over r_filter for half a period after it.

## Band runs shorter than six periods

The first run of the band table stopped at band 0 with four rising edges in the 1.2 ns after the settling nanosecond, where the frequency measure wants four whole periods. Band 0 runs near 3.6 GHz at tt, so the band runs now stop at 2.6 ns, which holds six periods at band 0.

## Comparison with the settling run

The first comparison with the settling run at tt missed its 20%: 22.0%, the largest deviation at cycle 7 (model 9.0 ps, settling run 3.0 ps, from a 27.4 ps start), so the model pulls in more slowly than the transistors. Its tanh scale of 11.3 ps came from offsets out to ±8 ps. With the scale alone set by hand to 14, 18 and 25 ps the same comparison gave 14.9%, 12.1% and 12.2% (model against the saved settling run, tt).

The chain deck now reaches ±15 and ±25 ps, so the fit covers the errors of a settling start, but the static pump does not bear out a larger scale. At tt its area saturates near 2.3e-10 V·s (2.22e-10 V·s at 15.8 ps, 2.30e-10 V·s at 22.9 ps), and the fit over all twelve offsets gives 10.3 ps (chain deck, tt). The pump in the loop therefore corrects more at large errors than one isolated cycle of the chain deck shows. The settling run itself shows no charge carried on the share capacitors. The difference is its trim code 7, where the share divider is three times that of code 8, as the note Pump scale at the low trim codes describes, and the model now scales the tanh with the divider (12.3% from the same saved run).

The loop bench's own figure was lost in that run for another reason. The harness then wrote the cycles before its restart into the step trace, so the trace's time fell back once and the trace reader refused it. The harness now writes from the first stepped cycle, and the figure above was computed from that run's saved waveforms and a model run with the model bench's tt parameters.

## Peaking read from short records

The first sweep at tt ran 2000 modulated cycles a point, about 20 periods at 2.5 MHz. With the noise on (0.73 ps rms of phase error) single points of the sweep moved by about 0.5 dB, and the peak of the sweep, the largest of fourteen noisy points, read 1.28, 1.51 and 1.68 dB at N = 16, 18 and 20 (model bench, tt). With 20000 cycles a point two seeds gave 0.99 and 1.12, 1.06 and 0.89, and 0.88 and 0.91 dB, and bandwidths of 10.2 to 11.0 MHz (model, tt parameters of the same run). The sweep now runs at least 20000 cycles a point, which costs under a minute.

## No lock at N = 20 at ss

At ss the top band gives 4.92 GHz at mid code (model bench, ss), so the band search, which runs with the DAC at mid code, ends above the top band and the logic gives error code 1 at N = 20, although the DAC's upper half would reach 5.0 GHz on that band (kvi_rel 0.29/V over 0.147 V). N = 16 and 18 lock in 5.1 and 5.7 us. The bench then prints no worst case and fails, so none of its rows is judged at ss. The search's end rule, or a top band that reaches 5.0 GHz at mid code at ss, must change for the loop to lock there.

## Chain deck stopped at ff

At ff the twelve-offset chain deck at N = 20 stopped with "Timestep too small" on refclk at 39.5 ns, the reference edge of the +8 ps cycle (model bench, ff), so the detector's fits and the whole bench failed there. Trap had taken 5.9 Newton iterations a point up to there and rejected 14 points.

The pump bench's chain decks run at ff with the same 2 ps step, 3.5 ns start, trap integration and KLU. They differ in their offsets only. The pump bench stays within ±8 ps of the detector's zero over at most ten offsets, while this deck reaches ±25 ps over twelve. Coincident edges are not the cause on their own. The tap edge of the failing cycle starts 1.3 ps after the reference edge, and the pump bench's decks at ff run through cycles at 0.3 and 1.8 ps.

The same deck with gear integration ran to its end at ff in 342 s, at 3.0 iterations a point with no rejected point (chain deck, ff, schematic). Every chain deck therefore runs with trap first and again with gear only when trap's step collapses. The retry prints one line naming the deck and both methods, in its own words, so that ngspice's error text does not reach the bench's output. A collapse under gear, or any other failure, still fails the bench. Decks that run with trap, which include every chain deck of the pump bench at tt, ss and ff, are unchanged.

## DAC reference missing from the cell list

After the DAC's references moved into their own block (dacref), the model bench stopped in its first DAC deck at ss with "unknown subckt" on xdref, because its cell list, and that of the budget bench, did not name dacref. Both lists now include it.

## Tail operating point at ff

With the chain deck mended, the slow tail deck (fast low) failed its operating point at ff. Gmin stepping and source stepping both failed, with a singular matrix at the drain of the band bank's 2 LSB source and every bias node at nan. The same deck converged with a 1 Gohm shunt on every node, with a nodeset on the filter's two nodes, and with the sparse solver in place of KLU (tail deck, ff, schematic). The tail decks now carry the shunt, as the pump decks do. Beside the 100 kohm filter resistor it moves the tail gate by about 0.01%.
