# vref adds to the proportional gain

The pump's current returns through the filter resistor into vref, and the ring's proportional varactor sees vp against ground, so every excursion of vref moves the ring as much as the pump pulse itself. The vref buffer of the bias block holds 10 pF (Cref) with an output stage of about 0.74 mS and an integrating first stage. A pump charge therefore lifts vref for some 27 ns (about seven reference cycles at tt) before the buffer restores it, and over that time the ring gains a phase comparable to that of the pulse itself. Below a few MHz the proportional gain is then well above the G that the pump and trim were sized for.

## What shows it

- The settling run shows vref 26, 31 and 47 mV above rest at tt, ss and ff during the pull-in, and 14, 9 and 31 mV below it afterwards (loop bench, sign-off run, schematic, read from vp before each edge). At ss cycle 5 vref's excess gives 1.23e-10 V·s over the cycle against 2.19e-10 V·s from the window.
- With vref in the model (note vref, the DAC's bow and the pump's headroom in the model) the model's jitter transfer on the committed parameter sets, seed 1 and noise on, gives these bandwidths and peaking (model, model runs alone, no SPICE):

| Corner | Without vref, N = 16, 18, 20 | With vref, N = 16, 18, 20 |
|---|---|---|
| tt | 13.7, 11.0, 12.7 MHz; 0.67, 1.05, 0.72 dB | 22.1, 19.8, 21.5 MHz; 0.51, 0.54, 0.48 dB |
| ss | 9.0, 7.5, 8.4 MHz; 1.21, 1.55, 0.93 dB | 14.0, 12.4, 12.9 MHz; 0.77, 0.83, 0.59 dB |
| ff | 17.4, 14.9, 16.0 MHz; 0.57, 0.81, 0.60 dB | 31.5, 27.6, 30.2 MHz; 0.24, 0.58, 0.43 dB |

Both columns use the trim table of the time, codes 8, 8 and 9. The specification's bandwidth is 6 to 20 MHz, so with that table the model bench would miss it at tt and ff, while peaking at ss comes inside 1.5 dB.

## Fix: lower trim codes

vref must either be stiff against the pump's charge over the loop's bandwidth, or the trim must count the vref path in G. In the same model runs at tt, ten times the buffer's output conductance and integral gain gives 13.5, 12.1 and 12.8 MHz with 0.58 to 0.76 dB, and ten times Cref gives 14.0, 12.6 and 13.4 MHz with 1.02 to 1.15 dB (model estimate). Either circuit change would move the bandwidth back to where the trim table put it, but it changes the bias block that every loop bench runs, so the settling, ten-cycle and model benches would all have to be run again at every corner. The circuit was therefore left as it is, and the trim table was lowered to take the 1.7 to 1.9 times of extra proportional gain back out.

We ran `howl.modelbench.model_runs` (seed 1, noise on) on the committed parameter sets tests/cases/params_{tt,ss,ff}.args, which held the last sign-off run's fits with the vref parameters added. Bandwidth and peaking at N = 16, 18 and 20 (model, model runs alone, no SPICE):

| Codes at N = 16, 18, 20 | tt | ss | ff |
|---|---|---|---|
| 8, 8, 9 (0x8888, 0x8888, 0x9999) | 22.5, 20.3, 21.3 MHz; 0.42, 0.50, 0.29 dB | 13.9, 12.2, 12.9 MHz; 0.27, 0.52, 0.46 dB | 31.3, 27.5, 30.1 MHz; 0.23, 0.36, 0.34 dB |
| 4, 4, 5 | 14.5, 12.3, 12.3 MHz; 0.87, 0.82, 0.65 dB | 8.7, 7.4, 7.8 MHz; 0.83, 1.09, 1.12 dB | 20.7, 17.3, 18.7 MHz; 0.51, 0.74, 0.67 dB |
| 3, 3, 4 | 12.7, 10.7, 11.3 MHz; 0.92, 0.94, 0.80 dB | 8.0, 6.9, 7.2 MHz; 0.98, 1.49, 1.45 dB | 18.1, 15.4, 16.7 MHz; 0.66, 0.83, 0.72 dB |

N = 16 takes code 3, because code 4 gives 20.7 MHz at ff. N = 18 takes code 4 and N = 20 code 5, because the next code down gives 1.49 and 1.45 dB at ss, which leaves almost no margin below 1.5 dB. The registers are 0x3333, 0x4444 and 0x5555. With them the bandwidth lies between 7.4 MHz (ss) and 18.7 MHz (ff), and the worst peaking is 1.12 dB at ss (model, as above). The model bench's own run at every corner is still to confirm these figures.

The settling and ten-cycle runs take ptrim from this table at N = 20, which is now code 5.

## Fix: a stiff vref

The lower codes left ss at 7.3 to 7.7 MHz with up to 1.54 dB of peaking in the model bench of the last sign-off run, and with an ideal vref they would have put ss near 5.5 MHz. vref is now a flipped follower that sources and sinks the pump's whole current, with its own loop at 126 to 562 MHz (note A stiff vref for the proportional filter). One pulse's correction as the ring sees it is then 1.009 times that of the pump and filter alone at tt (model bench, prop_ratio), and the trim codes are back at 7 and above (note Loop gains and trim table).
