# DAC noise over its jitter line

The budget's DAC and modulator line is 0.60 ps at tt and 0.78 ps at ss against its 0.45 ps line, and 0.36 ps at ff (make budget, schematic decks, estimate).

## Cause

The R-2R ladder of 120 and 60 kohm, with the buffer, puts 30 to 36 nV/√Hz on vi from 10 kHz to 10 MHz at code 249 at tt. Through the integral varactor's 1.56 GHz/V at tt and 1.74 GHz/V at ss this is a white frequency noise near 50 Hz/√Hz, which the buffer's RC passes well beyond the loop's bandwidth. The thermal part is 0.59 ps at tt and 0.77 ps at ss. The modulator's shaped quantisation adds only 0.09 to 0.10 ps.

## Fix

A ladder near 15 kohm from buffered references, as in the design review's cases R3-5 and R4-5, cuts the density by about half. The budget must then be run again at every corner.
