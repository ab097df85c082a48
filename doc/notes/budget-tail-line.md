# Tail noise over its jitter line

The budget's tail and bias line was 2.08, 2.02 and 2.19 ps at tt, ss and ff against its 0.5 ps line (model bench of the sign-off run, schematic decks, estimate). Earlier, before the tail reference of the drift repair, it was 0.67, 0.48 and 0.85 ps (make budget).

## Cause

The ring moves 0.76 MHz for each uA of tail current at tt and ff and 0.63 to 0.66 MHz/uA at ss (kick run of the budget), so the tail's current noise acts as frequency noise that the loop's high-pass leaves in place from a few MHz down to the integral path's corner. Most of the line lies between 1 and 30 MHz, above the gate filter's corner. There the band switches' channel noise dominated, then the reference chain and the filter resistor passing the corner, and last the tail sources' own noise. The note on the tail noise of the band bank has the split by device.

The flicker figures are the BSIM-CMG defaults, since the kit's card has no noise parameters.

## Fix

The band switches' fins now follow the square of their weight (4 to 512 fins), and Rf grew from 20 to 80 kohm, which puts the gate filter's corner near 20 kHz. The note on the tail noise of the band bank has the steps and why Cf was not grown instead.

The budget after the change (make budget at bands 21, 24 and 20 and code 312 at tt, ss and ff, schematic decks, estimate):

| Figure | tt | ss | ff |
|---|---|---|---|
| tail and bias line (0.5 ps) | 0.31 ps | 0.24 ps | 0.35 ps |
| ring line (1.2 ps) | 0.52 ps | 0.47 ps | 0.56 ps |
| DAC and modulator line (0.45 ps) | 0.51 ps | 0.48 ps | 0.46 ps |
| total | 0.82 ps | 0.75 ps | 0.83 ps |
| phase-error rms solved for | 0.88 ps | 0.82 ps | 0.89 ps |
| ring frequency at the setting | 5.090 GHz | 5.060 GHz | 5.061 GHz |
| df/dI of the tail | 0.76 MHz/uA | 0.62 MHz/uA | 0.79 MHz/uA |

The model bench passes the phase-error rms of its own runs, which gives a larger tail line than make budget. At ss it gave 0.40 ps for the tail and bias line and 1.08 ps in all (one-bench run at ss). Weighted with the loop transfer of the sign-off run's model bench, the tail deck gives 0.40, 0.39 and 0.43 ps at the same bands (exploratory copy of the budget's tail deck, estimate).
