# Pump disturbance while the sampler tracks

The pump's pair sits on the share capacitors, which the share switches disconnect from the hold nodes while the sampler tracks, so the rail-to-rail tap swing never reaches the pair. Outside the window the tails are off in their sources and only the output mirrors' falling residual current reaches vp. The pump bench gives 0.9 mV of vp ripple at zero timing error while tracking at tt, 1.5 mV at ss and 0.7 mV at ff (schematic).

## The old fault

The first pMOS pump had its pair gates on the hold nodes. While the sampler tracked, its floating common source was connected to each drain in turn as the gates swung, so the pair pumped charge from vp into the mirror diode twice a ring period. vp swung from -45 mV to +8 mV about vref at tt, a phase wobble of about 11 mrad peak at 50 MHz/V, more than the whole spur budget of 10 mrad. Transmission gates on the pair drains, open only inside the window, cut that path, and the charge share has since moved the pair off the hold nodes altogether.
