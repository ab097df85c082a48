# howlringclock datasheet

howlringclock is the transmit clock of a 20 Gb/s quarter-rate serializer. It multiplies a 250 MHz reference by N = 16, 18 or 20 to 4.0, 4.5 or 5.0 GHz and gives four quadrature phases (ck0, ck90, ck180, ck270), each buffered into the clock pin of one serializer input flop. It is designed on the ASAP7 predictive PDK with low-threshold FinFETs at 0.70 V ± 5%, 0 to 100 °C. The analog blocks are hand-written SPICE and the control logic is synthesisable SystemVerilog. Nothing is drawn yet, so every figure below is from the schematic, the model or an estimate, and says which.

## How it works

The oscillator is a four-stage pseudo-differential ring with cross-coupled latch inverters. A bank of 32 tail-current bands sets its coarse range, and two MOS varactors tune it: the proportional one from vp and the integral one from vi.

The loop is a sub-sampling PLL with a hybrid loop filter:

- The proportional path samples the 0 and 180 degree taps on the reference edge, and a pulsed differential-pair gm pump turns the held difference into a charge on a resistor filter (vp). This path sets the phase noise.
- The integral path replaces the loop-filter capacitor. A StrongARM comparator gives the sign of the held difference, the logic integrates it, and a second-order feed-forward delta-sigma modulator dithers a 9-bit R-2R DAC, whose buffer drives vi.
- A dead-zone PFD and a plain charge pump pull the frequency in before the sampler takes over. They stay silent at the sampler's lock point.
- The divider (a TSPC divide-by-2, then three 2/3 cells set to 8, 9 or 10) feeds the PFD and a band counter, which the logic reads during the band search.

The logic `pllctl` runs from the reference. After reset it searches the band by counting divided cycles against the reference, acquires frequency with the PFD, then widens the PFD window, starts the pump and turns the integrator on. It trims the pump current by ratio and band group so that the bandwidth holds, asserts `locked`, and recovers from a loss of lock or an integrator clamp by itself, hopping one band where needed. The sequence and its cycle counts are in the note Control logic.

## Pins

The IP is the analog top `pll` and the logic top `pllctl`. The pins that a user connects are these:

| Pin | Block | Direction | Function |
|---|---|---|---|
| vdd, vss | pll | supply | 0.70 V ± 5% |
| refclk | pll, pllctl (clk) | in | 250 MHz reference, rising edge sampled |
| ibias | pll | in | 20 µA bias current from vdd |
| ck0, ck90, ck180, ck270 | pll | out | quadrature phases, each loaded by one serializer input flop |
| rst_n | pllctl | in | reset, asserted asynchronously, released synchronously inside, held low for at least 20 µs after power-up (section Operating conditions) |
| addr[3:0], wdata[15:0], we | pllctl | in | register write on the rising clock edge while we is high |
| rdata[15:0] | pllctl | out | register at addr, combinational |
| locked | pllctl | out | lock flag |

The two tops are joined by these nets, named as the ports of `pll`:

| Net | From | Function |
|---|---|---|
| band0..band4, fast | pllctl | tail band, and the bypass of the tail mirror's filter during START, search and hops |
| sel0..sel2 | pllctl | divider ratio, N/2 = 8 + 4 sel2 + 2 sel1 + sel0 |
| ptrim0..ptrim3, pen | pllctl | pump trim and pump enable |
| wide, clear, hold | pllctl | PFD window select, flag clear and PFD hold |
| code0..code8 | pllctl | DAC code from the modulator |
| gate, cclear | pllctl | band counter gate (64 reference cycles) and clear |
| cmp | pll | comparator decision, 1 when the ring is late |
| upflag, dnflag | pll | sticky PFD flags, asynchronous |
| q0..q9 | pll | band count |
| fdiv | pll | divided clock, for observation |

## Registers

Sixteen 16-bit registers sit on a 4-bit address. Unlisted bits read 0, and every register reads 0 while reset is asserted.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0 auto start after reset, 1 restart (write 1, reads 0), 2 band override from BANDSET, 3 code override from CODESET, 4 trim override from BANDSET | 0x0001 |
| 1 | RATIO | rw | 1:0 ratio: 0 for N = 16, 1 for N = 18, 2 for N = 20, 3 invalid | 2 |
| 2 | GAIN_I | rw | 7:0 KI in 1/256 code for each comparator decision | 1 |
| 3 | GAIN_F | rw | 7:0 KF in 1/8 code for each flag, 15:8 KP in codes for one cycle | KF 4, KP 16 |
| 4 | TRIM16 | rw | ptrim at N = 16 for band groups 0 to 3 (band[2:1]), 4 bits each from bits 3:0 | 0x8888 |
| 5 | TRIM18 | rw | as TRIM16 at N = 18 | 0x988B |
| 6 | TRIM20 | rw | as TRIM16 at N = 20 | 0x88BB |
| 7 | BANDSET | rw | 4:0 band, 11:8 ptrim, used under the overrides | 0 |
| 8 | CODESET | rw | 8:0 DAC code, used under the code override | 256 |
| 9 | STATUS | r | 0 locked, 1 busy, 2 failed, 7:4 state, 12:8 band, 15:13 error code | |
| 10 | READBACK | r | 8:0 DAC code, 15:12 ptrim | |
| 11 | COUNT | r | 9:0 last band count | |
| 12 | EVENTS | r | 7:0 band hops since start, 15:8 losses of lock, both saturating | |

The error codes in STATUS are:

| Code | Meaning |
|---|---|
| 0 | none |
| 1 | the search ended above the top band (target too high) |
| 2 | the search ended below the bottom band (target too low) |
| 3 | the top band clamped high, or any band under the band override |
| 4 | the bottom band clamped low, or any band under the band override |
| 5 | RATIO was 3 at the start |
| 6 | a fifth band hop was due without a lock since the last one |
| 7 | acquisition (FREQ, SETTLE and PHASE) ran 4000 reference cycles without lock |

RATIO is taken at the start of calibration, so a new ratio needs a restart. Registers accept writes from the third rising edge after reset is released.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 0.665 to 0.735 V (0.70 V ± 5%) |
| Temperature | 0 to 100 °C |
| Reference | 250 MHz |
| Ratio and output | N = 16, 18, 20 for 4.0, 4.5, 5.0 GHz |
| Bias input | 20 µA into ibias |
| Clock loads | one kit flip-flop clock pin (DFFHQNx1) on each quadrature phase |
| Reset after power-up | rst_n low for at least 20 µs once vdd and ibias are up |

The 20 µs cover the power-up of the bias and the tail current in the note Block interfaces, section Logic top. The band search needs a running ring, so rst_n released at power-up ends the search above the top band with error 1, and no lock follows until a restart.

Every figure is taken at three corners:

| Corner | Process | vdd | Temperature | Resistors | Capacitors | Wire load |
|---|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 °C | nominal | nominal | 0.15 fF a net |
| ss | ss | 0.665 V | 100 °C | +20% | +20% | 0.15 fF a net, +20% |
| ff | ff | 0.735 V | 0 °C | -20% | -20% | 0.15 fF a net, -20% |

The resistors and capacitors are ideal with a 20% spread, since the PDK has none, and each local net carries an estimated 0.15 fF. Threshold mismatch is 25 mV sigma for one fin, scaled by one over the square root of the fin count.

## Performance

We hold every row of the specification, and the project's own rows, at the corners above. In these tables "schematic" means transistors with estimated wire loads, "model" means the real-number model of the loop with parameters fitted to schematic benches at the same corner, "RTL" means the logic in Verilator and Icarus around that model, "layout" means the routed flow of the logic, and "estimate" means a figure computed from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and its devices are silent in transient. A row is met only when signoff met it at every corner it is held at.

<!-- BEGIN GENERATED TABLES -->
<!-- Generated by howl/datasheet.py (make datasheet); rerun it rather than editing. -->

The tables below are generated by `make datasheet` from the sign-off run at commit 6a373bc, its values.csv and report.json, with the rows of the locked limits and of the project's configuration. Status is signoff's verdict on the row over every corner it is held at. A cell reads not run where the run gave no figure, and n/a at a corner where the row is not held.

### Rows of the specification

| Row | Quantity | Limit | Unit | tt | ss | ff | Basis | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| `range_low` | lowest frequency of the band bank | at most 4 | GHz | 3.394 | 3.447 | 3.395 | schematic | vco bench | met |
| `range_high` | highest frequency of the band bank | at least 5 | GHz | 5.803 | 5.487 | 5.922 | schematic | vco bench | met |
| `band_overlap` | least overlap of adjacent bands, as a share of a band's span | at least 15 | % | 81.99 | 82.02 | 80.05 | schematic | vco bench | met |
| `quad_error` | quadrature phase error at 5.0 GHz, worst of the mismatch run | at most 3 | deg | 1.753 | 1.688 | 1.517 | schematic | quad bench | met |
| `quad_error_stretch` | quadrature phase error, stretch | at most 1.5 | deg | 1.753 | 1.688 | 1.517 | schematic | quad bench | missed (stretch) |
| `duty_low` | least buffer duty cycle over the mismatch run | at least 48 | % | 50.01 | 50.19 | 49.82 | schematic | quad bench | met |
| `duty_high` | greatest buffer duty cycle over the mismatch run | at most 52 | % | 51.06 | 51.23 | 50.83 | schematic | quad bench | met |
| `lock_time` | reset release to lock flag, worst ratio | at most 10 | us | 6.843 | 7.083 | 5.975 | model | model bench | met |
| `bandwidth_low` | least closed-loop bandwidth after trim, over the ratios | at least 6 | MHz | 10.33 | 7.371 | 12.83 | model | model bench | met |
| `bandwidth_high` | greatest closed-loop bandwidth after trim, over the ratios | at most 20 | MHz | 15.93 | 10.45 | 17.09 | model | model bench | met |
| `peaking` | jitter-transfer peaking after trim, worst ratio | at most 1.5 | dB | 0.7718 | 1.243 | 0.6263 | model | model bench | met |
| `jitter` | integrated jitter 10 kHz to 100 MHz at 5.0 GHz, an estimate from simulated sensitivities and device noise | at most 3.5 | ps | 0.8067 | 0.717 | 0.7992 | estimate | model bench | met |
| `jitter_stretch` | integrated jitter, stretch | at most 2.5 | ps | 0.8067 | 0.717 | 0.7992 | estimate | model bench | met (stretch) |
| `bringup_lock` | bring-up code reaches lock on the model (1 = every ratio locked) | at least 1 |  | 1 | 1 | 1 | model | model bench | met |
| `bringup_unreachable` | bring-up code returns its failure code when no band reaches the target (1 = reported) | at least 1 |  | 1 | 1 | 1 | model | model bench | met |
| `lock_tt` | peak phase error over the last 40 reference cycles of the settling run, typical corner | at most 5 at tt | ps | 1.707 | n/a | n/a | schematic | loop bench | met |
| `lock` | peak phase error over the last 40 reference cycles of the settling run | at most 5 | ps | 1.707 | 2.348 | 1.17 | schematic | loop bench | met |
| `lock_start` | phase error at the start of the settling run | at least 20 | ps | 26.87 | 29.56 | 23.86 | schematic | loop bench | met |
| `lock_count` | divided cycles less reference cycles in the ten-cycle transistor run, magnitude | at most 0 |  | 0 | 0 | 0 | schematic | cycles bench | met |
| `lock_sign` | 1 when the ten-cycle transistor run corrects a phase error in the right direction | at least 1 |  | 1 | 1 | 1 | schematic | cycles bench | met |
| `model_agreement` | model against the settling run on the phase-step response, largest deviation as a share of the step | at most 20 | % | 5.79 | 7.924 | 6.769 | schematic | loop bench | met |
| `spur` | reference spur, worst ratio, from the control ripple of the ten-cycle transistor run | at most -35 | dBc | -46.58 | -43.14 | -45.05 | schematic | cycles bench | met |
| `power_analog` | analog power at 5.0 GHz from the ten-cycle transistor run | no limit at tt | mW | 5.823 | n/a | n/a | schematic | cycles bench | no limit |
| `power_logic` | logic power from the routed flow | no limit at tt | mW | 0.332 | n/a | n/a | layout | flow bench | no limit |
| `logic_bench` | failed checks of the self-checking logic bench, calibration failure case included | at most 0 at tt |  | 0 | n/a | n/a | RTL | logic bench | met |
| `logic_reset` | outputs still unknown after reset | at most 0 at tt |  | 0 | n/a | n/a | RTL | logic bench | met |
| `flow_routing` | violations left by the router | at most 0 at tt |  | 0 | n/a | n/a | layout | flow bench | met |
| `flow_setup` | worst setup slack at the slow and fast corners with a 5% derate | at least 0 at tt | ns | 0.8716 | n/a | n/a | layout | flow bench | met |
| `flow_hold` | worst hold slack at the slow and fast corners with a 5% derate | at least 0 at tt | ns | 0.0174 | n/a | n/a | layout | flow bench | met |
| `power_total_mw` | sum of `power_analog` and `power_logic` | at most 26 at tt | mW | 6.155 | n/a | n/a | schematic and layout | sum of its rows | met |

### Project rows

| Row | Quantity | Limit | Unit | tt | ss | ff | Basis | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| `power_analog_corner` | analog power at 5.0 GHz from the ten-cycle transistor run at every corner, for the figure of merit beside the jitter | no limit | mW | 5.823 | 5.655 | 6.32 | schematic | cycles bench | no limit |
| `tail_fast_shift` | ring frequency with the tail filter's bypass closed over open, less one, at the band nearest 5.0 GHz and mid code, from the model bench's pair of oscillator decks without node shunts | -0.1 to 0.1 | % | -0.01254 | -0.006525 | -0.01682 | model | model bench | met |
| `lock_hold` | falls of the lock flag over 50 us after the first lock, worst ratio, on the loop model from reset release with noise on, as the lock-time row runs it (R8-1) | at most 0 |  | 0 | 0 | 0 | model | model bench | met |
| `prop_ratio` | proportional correction of one pump pulse as the ring sees it, vp's deflection from rest integrated over the reference cycle with vref's own recovery, over the filter's deflection alone (vp less vref, as with an ideal vref) | at most 1.2 |  | 1.009 | 1.013 | 1.005 | model | model bench | met |
| `budget_bandwidth` | \|budget's bandwidth - model's measured bandwidth\| over the model's, at N = 20 | at most 10 | % | 1.932 | 2.592 | 3.894 | model | model bench | met |
| `spur_offsets` | reference spur at the ring, first sideband at the reference rate, worst ratio, from the loop model locked with the pump's own offset and the comparator's offset each at three sigma of 25 mV/sqrt(fins) mismatch at the trim code it locks at, signs opposed so that their zeros part most, noise off | at most -35 | dBc | -53.63 | -51.63 | -57.13 | model | model bench | met |
| `dac_dead_codes` | DAC codes whose vi step is below a quarter of the mean step | at most 0 |  | 0 | 0 | 0 | schematic | dac bench | met |
| `dac_monotonic` | negative vi steps over the 512 DAC codes (DR2) | at most 0 |  | 0 | 0 | 0 | schematic | dac bench | met |
| `dac_ref_source` | source impedance of the buffered DAC references, the larger of vrefl and vrefh, worst over codes 0, 256 and 511 and frequencies up to the ladder's bandwidth | at most 90 | ohm | 15.27 | 14.29 | 19.68 | schematic | dac bench | met |
| `dac_ref_settle` | time after a DAC code step (255 to 256, 32 to 479 and back) until vrefh and vrefl both stay within 0.1 LSB of their level at the end of a 100 ns hold, worst of the steps | at most 4 | ns | 1.723 | 1.104 | 2.969 | schematic | dac bench | met |
| `band_count` | band counter on the /2 of a 5.0 GHz input over a known gate, counted less expected (DR1) | exactly 0 |  | 0 | 0 | 0 | schematic | counter bench | met |
| `band_hold` | change of the band count after the gate closes while the clock keeps running (DR1) | exactly 0 |  | 0 | 0 | 0 | schematic | counter bench | met |
| `band_count_full` | band counter over a whole gate of 64 reference cycles on the /2 of 5.0 GHz (640 counts), counted less expected, kit flip-flops from the CDL (R3-6) | exactly 0 |  | 0 | 0 | 0 | schematic | counter bench | met |
| `band_hold_full` | change of the full count after the gate closes while the clock keeps running (R3-6) | exactly 0 |  | 0 | 0 | 0 | schematic | counter bench | met |
| `band_bits` | counter outputs q0 to q9 that change level during the full count | at least 10 |  | 10 | 10 | 10 | schematic | counter bench | met |
| `divide_ratio` | largest \|measured - set\| ratio of the /2 and 2/3 chain over N = 16, 18, 20 at 5.0 GHz | at most 0 |  | 0 | 0 | 0 | schematic | counter bench | met |
| `div_fmax_tt` | highest input frequency at which the /2 and the 2/3 chain at N = 20 and 16 divide correctly | at least 7.8 at tt | GHz | 9.36 | n/a | n/a | schematic | counter bench | met |
| `div_fmax_ss` | highest input frequency at which the /2 and the 2/3 chain at N = 20 and 16 divide correctly | at least 7.2 at ss | GHz | n/a | 8.64 | n/a | schematic | counter bench | met |
| `div_fmax_ff` | highest input frequency at which the /2 and the 2/3 chain at N = 20 and 16 divide correctly | at least 9 at ff | GHz | n/a | n/a | 10.8 | schematic | counter bench | met |
| `counter_fmax_tt` | highest input frequency at which the /2 and band counter count and hold exactly | at least 7.8 at tt | GHz | 9.36 | n/a | n/a | schematic | counter bench | met |
| `counter_fmax_ss` | highest input frequency at which the /2 and band counter count and hold exactly | at least 7.2 at ss | GHz | n/a | 8.64 | n/a | schematic | counter bench | met |
| `counter_fmax_ff` | highest input frequency at which the /2 and band counter count and hold exactly | at least 9 at ff | GHz | n/a | n/a | 10.8 | schematic | counter bench | met |
| `pump_r_spread_low` | change of the pump's pulse area per unit timing error at rscale 0.8 against 1.0 (DR8) | -5 to 5 at tt | % | -2.56 | n/a | n/a | schematic | pump bench | met |
| `pump_r_spread_high` | change of the pump's pulse area per unit timing error at rscale 1.2 against 1.0 (DR8) | -5 to 5 at tt | % | 2.538 | n/a | n/a | schematic | pump bench | met |
| `pump_gain_n20` | G at trim code 8, N = 20 and a proportional Kvco of 50 MHz/V, inside the reach of the 0.36 to 2.27 trim for G = 0.25 (R3-1) | 0.11 to 0.68 |  | 0.2043 | 0.1304 | 0.3172 | schematic | pump bench | met |
| `pump_gain_n16` | G at trim code 8, N = 16 and a proportional Kvco of 50 MHz/V, inside the reach of the 0.36 to 2.27 trim for G = 0.25 (R3-1, R3-6) | 0.11 to 0.68 |  | 0.3107 | 0.1966 | 0.4859 | schematic | pump bench | met |
| `pump_trim_reach` | G at ptrim code 15 over G at code 0 (R4-2) | at least 4 |  | 7.235 | 5.86 | 6.52 | schematic | pump bench | met |
| `pump_linear` | smaller offset, early or late, at which vp area over timing error leaves its small-signal slope by 10%, through sampler, share and pump at the trim table's reset code for each ratio, worst of N = 16, 18 and 20 (R3-3, R6-11) | at least 3 | ps | 4.677 | 4.538 | 3.604 | schematic | pump bench | met |
| `pump_tail_headroom` | least source-drain voltage of the pump tail over its saturation voltage in the window, at code 8 and at the trim table's codes (R4-1, R6-11) | at least 0 | mV | 82.57 | 86.49 | 86.28 | schematic | pump bench | met |
| `cmp_sign` | cmp is 1 for holdn 2 mV above holdp and 0 for 2 mV below | at least 1 |  | 1 | 1 | 1 | schematic | pump bench | met |
| `detector_sign` | through sampler, window and strobe, cmp follows the sign of every held differential above 1 mV | at least 1 |  | 1 | 1 | 1 | schematic | pump bench | met |
| `cmp_delay` | rising strobe to the comparator's latched decision, which reaches cmp when the strobe falls | at most 1 | ns | 0.1014 | 0.1363 | 0.07422 | schematic | pump bench | met |
| `cmp_offset_mv` | comparator offset sigma from 25 mV/sqrt(fins) on each matched pair | at most 5 | mV | 4.535 | 4.705 | 4.512 | schematic | pump bench | met |
| `cmp_offset` | sigma over 30 fixed seeds of the pump's zero less the comparator's zero, both as held differentials referred to the ring by the held slope, with delvtrand of 25 mV/sqrt(fins) on the pump's pairs and output mirrors and on every comparator device, at the trim table's code, worst of N = 16, 18 and 20 (R6-2, R7-2) | at most 1 | ps | 0.4373 | 0.7496 | 0.2668 | schematic | pump bench | met |
| `sampler_ktc` | kT/C of one hold node at the corner temperature | at most 0.3 | mV | 0.2545 | 0.264 | 0.2653 | schematic | pump bench | met |
| `pfd_window_margin` | effective wide window less effective narrow window less 150 ps, so the PFD stays silent at the sampler's lock point (DR3, DR4) | at least 0 | ps | 134.9 | 262.7 | 78.7 | schematic | pfd bench | met |
| `pfd_narrow_low` | least effective narrow window, either sign | at least 20 | ps | 32.3 | 49.7 | 24.8 | schematic | pfd bench | met |
| `pfd_narrow_high` | greatest effective narrow window, either sign | at most 60 | ps | 34.7 | 53.5 | 26.3 | schematic | pfd bench | met |
| `pfd_flag_min` | the narrowest filtered pulse of each kind sets its flag, and a one-cycle clear resets it (DR5) | at least 1 |  | 1 | 1 | 1 | schematic | pfd bench | met |
| `cp_up_current` | charge pump source current at vp = vdd/2 | 20 to 50 | uA | 30.94 | 29.61 | 32.55 | schematic | pfd bench | met |
| `cp_dn_current` | charge pump sink current at vp = vdd/2 | 20 to 50 | uA | 30.57 | 29.59 | 31.78 | schematic | pfd bench | met |
| `pfd_hold_start` | the PFD started from hold with the divided edge 120 ps late, and again 70 ps early, pairs each reference edge with its own divided edge and gives no filtered pulse and no flag | at least 1 at tt |  | 1 | n/a | n/a | schematic | pfd bench | met |
| `band_step` | largest step between adjacent bands, the larger of the two clamp codes (DR1) | at most 3 | % | 2.055 | 1.814 | 2.192 | schematic | vco bench | met |
| `dac_span_steps` | least DAC span between the clamp codes, in band steps | at least 1.6 |  | 4.977 | 5.117 | 4.407 | schematic | vco bench | met |
| `kvco_p` | proportional gain at the band and code that give 5.0 GHz | 40 to 74 | MHz/V | 52.9 | 49.74 | 44.53 | schematic | vco bench | met |
| `drift_margin` | DAC span at the 5.0 GHz band (code 32 to 479) less twice the drift, one band step and two DAC counts | at least 0 | % | 6.926 | 4.359 | 2.076 | schematic | vco bench | met |
| `vco_duty_low` | least clock-pin duty at 5.0 GHz with no mismatch, leaving 1% of the specification's 2% for mismatch (DR7) | at least 49 | % | 50.42 | 50.59 | 50.33 | schematic | vco bench | met |
| `vco_duty_high` | greatest clock-pin duty at 5.0 GHz with no mismatch (DR7) | at most 51 | % | 50.52 | 50.74 | 50.36 | schematic | vco bench | met |

### Run cost

| Bench | tt run, CPU (min) | ss run, CPU (min) | ff run, CPU (min) |
|---|---|---|---|
| counter | 11.1, 12.0 | 11.8, 12.8 | 12.6, 13.7 |
| cycles | 31.6, 23.6 | 29.5, 21.5 | 26.8, 20.7 |
| dac | 3.6, 3.0 | 3.0, 2.6 | 4.0, 3.1 |
| flow | 9.2, 13.3 |  |  |
| logic | 2.7, 3.5 |  |  |
| loop | 21.3, 22.3 | 21.2, 20.3 | 19.4, 21.8 |
| model | 24.8, 24.9 | 24.1, 23.9 | 20.7, 24.3 |
| pfd | 6.6, 5.1 | 7.0, 5.6 | 5.3, 4.1 |
| pump | 16.0, 25.8 | 14.5, 22.9 | 12.3, 22.3 |
| quad | 14.4, 12.3 | 12.4, 11.0 | 14.7, 12.4 |
| vco | 22.3, 23.2 | 19.0, 19.8 | 23.0, 24.3 |

The benches took 456 CPU-minutes in all.

<!-- END GENERATED TABLES -->

### The sign-off run

The tables above are from the whole sign-off run of `.ci/run` at commit 6a373bc, on a clean clone with an empty HOME, which took 69 minutes on 8 cores and ended SIGNOFF PASS: every row's limit was met at every corner, both planted faults of the run were caught, and the quadrature error missed its stretch goal of 1.5 deg at every corner (1.52 to 1.75 deg). The list of open items (signoff/pending) holds what stands open beside the rows, each with its reason.

The band bank gives the reference's gate the same leakage drop as the tail filter's through a replica (design note Ring drift after fast is released), so the ring holds its frequency when fast falls. In the model bench runs of 2026-12-24 from which the committed parameter sets were made (schematic fits, one run a corner), the ring ran -0.013%, -0.007% and -0.017% faster with fast high at tt, ss and ff, against the row's 0.1% either way. The worst lock took 6.84, 7.08 and 5.98 µs and the lock flag never fell in the 50 µs after it. The bandwidth was 10.3 to 15.9, 7.4 to 10.4 and 12.8 to 17.1 MHz, with at most 0.77, 1.24 and 0.63 dB of peaking, and every model row was met at every corner. At N = 18 tt and ss now lock in one band group, which takes code 9 (TRIM18 0x988B, design note Loop gains and trim table). On those sets the logic bench failed no case.

The routed flow of the logic gave 0.332 mW at the typical corner in the run at 6a373bc (flow bench, routed layout, asynchronous resets on every flop). With 5.82 mW of analog supply power at 5.0 GHz and tt in that run's ten-cycle run on transistors, the total was 6.16 mW against the 26 mW row. The half-rate 2.5 GHz output mode is later work.

## Plots

Each plot is drawn by `make plots` (howl/plots.py) from the saved output of the run named under it. `make plots SIGNOFF_OUT=...` takes another sign-off run, and `VCO_RUN`, `LOOP_RUN`, `MODEL_RUN`, `BUDGET_RUN` and `LAYOUT_GDS` name single run folders.

### Tuning range

![Ring frequency at the DAC clamp codes against band](plots/tuning.png)

Ring frequency at the DAC clamp codes 32 (solid) and 479 (dashed) for each of the 32 bands, with vp at its rest level. Schematic with junctions, vco bench of the sign-off run at commit ecf0d63 at tt, ss and ff. The frequencies are measured again from the saved band runs and agree with the bench's own table. The dotted lines mark 4.0, 4.5 and 5.0 GHz, which every corner reaches.

### Lock from reset

![Model lock transient at N = 20](plots/lock.png)

Lock from reset release at N = 20 and tt. Model, its parameters fitted by the model bench of the sign-off run at commit ecf0d63 at tt, with the logic as RTL, seeded noise on (seed 21, as the model bench) and a trace. The run locks after 5.71 µs on band 22 at code 303. The search tries band 16 first and keeps band 22, FREQ and SETTLE pull the frequency in with the PFD, and PHASE hands over to the sampler. The noise of this run comes from the budget's estimates of the ring, reference and held noise, so its phase error in lock is an estimate too.

### Settling on transistors

![Phase error per reference cycle in the settling run](plots/settling.png)

Phase error at each reference cycle of the settling run at N = 20 and tt, from a start 26.7 ps late, against the model started from the same state and step. Schematic for every block but the ring and divider, which are behavioural and fitted at the corner, with the logic as RTL through d_cosim. Loop bench of the sign-off run at commit ecf0d63 at tt. The errors are measured again from the saved waveforms and give the bench's own 26.71 ps at the start and 1.60 ps peak over the last 40 cycles (right of the dotted line, limit 5 ps shaded). The run has no noise, so these errors are settling and not jitter.

### Phase noise by source

![Phase noise of each line of the jitter budget](plots/budget.png)

Output phase noise of each line of the jitter budget at 5.0 GHz and tt, with the rms jitter of each line from 10 kHz to 100 MHz. Estimate, from the budget that the model bench of the sign-off run at commit ecf0d63 runs at tt for its `jitter` row, with the loop linearised at the model's own phase-error rms. It gives 2.22 ps in total, of which the tail and bias line is 2.08 ps, the largest at every offset above a few tens of kHz, then the ring (0.61 ps) and the DAC and modulator (0.50 ps).

### Routed layout of the logic

![Routed layout of pllctl](plots/layout.png)

The logic `pllctl`, with its asynchronous resets, as routed by the flow bench of the sign-off run at commit ecf0d63 (routed layout, 38.9 um square die), drawn by `make layout-plot LAYOUT_GDS=<routed GDS>` with the klayout module and the kit's layer properties.
