# Tail noise over its jitter line

The budget's tail and bias line is 0.67 ps at tt and 0.85 ps at ff against its 0.5 ps line, and 0.48 ps at ss (make budget, schematic decks, estimate).

## Cause

The band bank filters the gate of its tail sources below 100 kHz, but the sources' own channel noise reaches the tail unfiltered. At band 21 at tt the .noise of the bias block and band bank gives 4.0 nA/√Hz at 10 kHz, 0.95 nA/√Hz at 100 kHz and 61 pA/√Hz white at 1 GHz into the tail held at its running level. The ring moves 0.76 MHz for each uA of tail current at tt and ff and 0.66 MHz/uA at ss (kick run of the budget), so the flicker of the tail sources acts as frequency noise that the loop's high-pass leaves largely in place from a few MHz down to the integral path's corner. The flicker figures are the BSIM-CMG defaults, since the kit's card has no noise parameters.

## Fix

The tail sources need less flicker for their current: longer devices at a higher overdrive, or light source degeneration, as in the design review's case R3-4. The budget must then be run again at every corner, at the band that gives 5.0 GHz there.
