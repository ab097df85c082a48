# Reference spur with both offsets

In lock the integral path parks the phase where the comparator balances, and the proportional path then pumps toward its own zero in every cycle. A static difference between the two zeros makes the pump correct the same step once a reference cycle, and the integral path holds the ring's frequency so that it loses that step again over the rest of the cycle. The ring's phase is then a sawtooth at the reference rate, which is a reference spur. The model carries both offsets, and the model bench measures the spur with each at three sigma.

## Offsets in the model

Both offsets are voltages added to holdn − holdp, so each moves its own zero by the offset over hold_slope at the ring.

| Parameter | Block | Effect |
|---|---|---|
| cmp_offset | comparator | cmp = 1 when holdn − holdp + cmp_offset > 0 |
| pump_offset | sampler | the pump's error is (pump_offset + holdn − holdp)/hold_slope |

Both are zero in every normal run. The comparator used to run at one sigma of its offset (4.5 to 4.7 mV), so the normal figures moved a little when it went to zero. The row figures moved by at most 0.5% in bandwidth, 0.02 dB in peaking and 0.3 points in budget_bw_error_pct, and lock_time_us, jitter_ps and prop_ratio did not move (model bench at tt, ss and ff against the sign-off run at commit 5ce7237). At ff bw_max_mhz went from 20.68 to 20.72 MHz, still above its 20 MHz row. peaking_small_nN_db, one seeded run at one frequency, moved by up to 0.9 dB at ss. A set made before pump_offset existed runs with it at zero.

## Offset sigmas

The comparator's offset sigma is the one that the model bench already fitted (cmp_offset_sigma_mv). The comparator decides on the hold nodes ahead of the share, so it needs no share attenuation.

The pump's offset sigma comes from DC decks of the gm pump with the window held open, at the common mode of the pair in the chain deck. Each deck shifts the threshold of one device of the pairs or the output mirrors by 5 mV and finds the pump's zero at the pair at each code of the trim table. The move of the zero over the shift is the device's sensitivity, and each device draws 25 mV/sqrt(fins) of its own, with the fins read from the netlist. The sigma at the pair is multiplied by the share attenuation at the code (the chain deck's at code 8, times share_low at codes 0 to 7) to give the sigma at the hold node. The fifteen decks took 17 s at tt.

The pump bench's 30-seed run draws every device of the same groups at once. We ran its pump decks with the same seeds at codes 3, 4, 5, 8 and 11 beside the DC estimate (exploratory, tt, schematic, on the netlists of the sign-off run at commit 5ce7237, whose spice/ matches this tree).

| Code | DC estimate at the pair (mV) | 30 seeds at the pair (mV) |
|---|---|---|
| 3 | 3.83 | 3.91 |
| 4 | 3.67 | 3.48 |
| 5 | 3.53 | 3.36 |
| 8 | 4.52 | 4.42 |
| 11 | 3.83 | 3.91 |

The two agree within 5% at every code, inside the 13% to which 30 seeds know a sigma. At the hold node the estimate gives 47.2, 49.1 and 51.3 mV at codes 5, 4 and 3, against the pump bench's 47.3, 48.9 and 54.7 mV at tt. Most of the rest of the difference at code 3 is the attenuation, 13.4 from the code-8 figure times share_low against the 14.0 that the pump bench measures at each code. The trim table now uses codes 8 and 11, where the attenuation is 4.2 to 4.5 and the pump's sigma at the hold node falls to 16 to 20 mV.

## Spur runs

At each ratio the model first locks with both offsets at zero and noise off, which gives the trim code. It then runs again with the pump's offset at three sigma of that code and the comparator's at three sigma, with the signs that part the two zeros most. It settles for 500 cycles after the lock flag and records 2000 more, with `+ripple`, the pump's window and area in each cycle. The trim code must not change with the offsets.

The spur is the ten-cycle run's measure of the control ripple. The recorded pulses are rebuilt as vp over the 2000 cycles, the phase is integrated through the ring's proportional gain (kvp_rel × N × 250 MHz) with the mean removed, and its Fourier component at 250 MHz gives the sideband in dBc. For a pulse of area A and width w every cycle this is 20 log10(kvco_p·A·sinc(π·w/T)), which the tests check. vref's excursion is left out, because the model lumps it at the end of each cycle and its mean over a cycle is zero in lock. spur_offset_dbc is the worst ratio.

The lock point sits at the comparator's zero in every run (spur_lock_error_ps against −cmp_offset over hold_slope), as it should.

| Figure (model bench, one-bench runs, schematic) | tt | ss | ff |
|---|---|---|---|
| Comparator's offset sigma at the hold node (mV) | 4.54 | 4.67 | 4.53 |
| Pump's offset sigma at the hold node, codes 8 and 11 (mV) | 19.42, 16.45 | 18.94, 16.02 | 20.40, 17.28 |
| Pump's offset sigma at the pair, codes 8 and 11 (mV) | 4.52, 3.83 | 4.55, 3.85 | 4.50, 3.81 |
| Trim code at N = 16, 18 and 20 | 8, 8, 8 | 8, 11, 11 | 8, 8, 8 |
| Spur at N = 16, 18 and 20 (dBc) | −49.94, −50.02, −49.99 | −49.94, −47.18, −47.15 | −51.36, −51.50, −51.50 |
| spur_offset_dbc, worst ratio | −49.94 (N = 16) | −47.15 (N = 20) | −51.36 (N = 16) |
| Pump's offset used, worst ratio (mV, ps) | +58.26, +2.47 | +48.06, +3.62 | +61.21, +1.57 |
| Comparator's offset used, worst ratio (mV, ps) | −13.61, −0.58 | −14.02, −1.06 | −13.59, −0.35 |
| Lock point, worst ratio (ps) | 0.58 | 1.06 | 0.35 |
| CPU-minutes of the bench | 14.8 | 16.1 | 15.1 |

Every corner meets the −35 dBc row by 12 dB or more. At ss the held slope is 13.3 mV/ps against 23.5 at tt, so offsets of about the same size in millivolts part the zeros by 4.7 ps against 3.1 ps. G is smaller there, and the spur rises by only 2.8 dB.
