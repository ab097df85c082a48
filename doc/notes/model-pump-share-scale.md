# Pump scale at the low trim codes

The model's pump compresses with one tanh scale, fitted in the chain deck at ptrim code 8. The settling run at tt trims to code 7, where ptrim3 is low and Cxe is switched in, so the pair sees the held differential through a divider about three times larger. Its compression, referred to the ring, starts at a three times larger error. The model applied the code-8 scale at code 7 and pulled in too slowly.

## What the settling run shows

The figures below are read from the saved waveforms of the loop bench at tt (schematic, N = 20, code 7), one line a reference cycle. The share nodes are read 20 ps before the reference edge, and vp 50 ps before it, 2.9 ns after the window, when the filter (44 ps) has long settled.

| Cycle | Error (ps) | Held (mV) | Pair differential (mV) | Share nodes before the window (mV) | vp before the edge (V) |
|---|---|---|---|---|---|
| 0 | 27.39 | −619 | −41.4 | −0.009 | 0.3674 |
| 2 | 19.18 | −531 | −35.4 | −0.009 | 0.3765 |
| 4 | 11.98 | −342 | −22.8 | −0.008 | 0.3797 |
| 6 | 5.30 | −149 | −9.9 | −0.006 | 0.3752 |
| 8 | 1.46 | −38.6 | −2.6 | −0.004 | 0.3628 |
| 12 | 0.99 | −25.0 | −1.7 | −0.003 | 0.3408 |
| 16 | 1.83 | −49.2 | −3.3 | −0.004 | 0.3378 |
| 20 | 1.82 | −48.9 | −3.3 | −0.004 | 0.3407 |
| 30 | 0.03 | 2.1 | 0.1 | −0.003 | 0.3444 |

- The share capacitors carry no charge from cycle to cycle. Their differential before each window stays below 0.01 mV, and the pair sees exactly 0.067 of the held differential in every cycle, large or small. The pump's memory is therefore not in the share.
- The divider is 14.9 at code 7 against 4.6 at code 8. In the chain deck at code 8 (model bench, tt) the largest offset puts 151 mV on the pair, which is fully steered, and the area stops at 2.33e-10 V·s. In the settling run the pair never sees more than 41 mV, so the tail current of code 7's 12.75 cells is only partly steered.
- Over the window the pump's area follows the tanh of the code-7 scale up to 12 ps of error (1.52e-10 V·s measured at 8.2 ps against 1.53e-10 V·s from the corrected model, 2.10e-10 against 2.19e-10 V·s at 12.0 ps), where the code-8 scale gives 1.30e-10 and 1.61e-10 V·s. Above 15 ps vp stops near 0.60 V over the window (0.599 V in cycles 0 and 1), because the output mirror runs out of headroom, and the area stays near 3.0e-10 V·s.

## Change to the model

The sampler now multiplies the tanh scale by share_low at codes 0 to 7, the share divider with ptrim3 low over that with it high. The model bench fits it as the slope of the held against the pair differential in the trim deck at code 0 over the same slope in the chain deck's inner four offsets at code 8. From the saved decks at tt it gives 3.187, in both the loop bench's run and the model bench's run. Codes 8 to 15 keep the fitted scale, since the added pair gates move the divider by only 6% at code 15.

## Attempts at the agreement

Every figure is the model in step mode from the state of the saved settling run at tt, against that run's per-cycle errors (27.4 ps step), with the other parameters from the model bench's fits at tt.

| Model | agreement_pct | Largest deviation |
|---|---|---|
| One scale for every code (pump_scale 10.3 ps, twelve offsets) | 26.1 | cycle 7, model 10.1 ps, settling run 3.0 ps |
| share_low 3.187 | 12.3 | cycle 20, model −1.53 ps, settling run 1.82 ps |
| share_low 3.187, pump_scale 11.3 ps (inner offsets only) | 12.3 | cycle 20 |
| share_low 3.187, comparator offset zero | 12.1 | cycle 19 |

With share_low the pull-in agrees to within 2.5 ps, and the largest deviation has moved into the tail of the step.

## What is left

The remaining deviation comes from vref. Each pump pulse returns its charge through the filter resistor into vref, about 0.12 pC a cycle during pull-in against the 10 pF of Cref, and the regulator then restores it slowly and with an undershoot. vp before each edge rises 30 mV above its rest level during pull-in, falls 12 mV below it by cycle 15 and recovers over some 40 cycles (loop bench, tt, read from vp because vref itself was not saved). A second-order recursion fitted to that level from cycle to cycle has poles at 0.946 a cycle and ±0.23 rad (72 ns and 9 MHz). The bias alone at tt (schematic), with the settling run's pump current of each window, (vp less its level before the window) over 2.2 kΩ, driven into vref from cycle 0 on, gives the same course:

| Cycle | vref, bias alone (mV) | vp before the edge in the loop (mV) |
|---|---|---|
| 4 | +23.6 | +29.9 |
| 8 | +11.8 | +12.9 |
| 14 | −8.6 | −12.1 |
| 25 | −5.0 | −6.7 |
| 40 | −3.0 | −2.9 |

Both are referred to vref's rest level of 0.3498 V. The pulses before cycle 0, which left vp 17.6 mV high at the start of the step, are not in the bias-alone run. The ring sees that level as control voltage, and 12 mV below rest (0.6 ps of phase a cycle at 64 MHz/V) holds about 2 ps of standing error through the proportional path, close to the settling run's 1.8 ps near cycle 20. The model holds vref fixed. A vref node with its regulator's response, fitted from a pulse train into the bias alone, is the next repair. Near cycle 0 the model also pumps more than the output mirror allows (vp 0.77 V against 0.60 V), which a limit on the pump's level would remove. Both repairs, and the DAC's bow that set most of the deviation at ss, are in the note vref, the DAC's bow and the pump's headroom in the model.
