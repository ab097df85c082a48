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

The specification's bandwidth is 6 to 20 MHz, so the model bench will miss it at tt and ff once it runs with the mended model, while peaking at ss comes inside 1.5 dB.

## Fix, not yet made

vref must be stiff against the pump's charge over the loop's bandwidth. In the same model runs at tt, ten times the buffer's output conductance and integral gain gives 13.5, 12.1 and 12.8 MHz with 0.58 to 0.76 dB, and ten times Cref gives 14.0, 12.6 and 13.4 MHz with 1.02 to 1.15 dB (model estimate). Either moves the gain back to where the trim table puts it. The other way is a trim that counts the vref path in G, which would tie G to the buffer's spread as well. The circuit change, and the trim table after it, are open.
