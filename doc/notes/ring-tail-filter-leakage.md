# Tail filter starved by gate leakage

## What we saw

In the vco bench decks at the slow corner (ss, 0.665 V, 100 C), band 31 at the high clamp code ran at 4.06 GHz against 5.60 GHz at tt. The tail current was 2.72 mA where the band bank should have given 4.97 mA.

## Cause

The tail mirror gate was filtered by 2.5 Mohm and 1 pF. Gate leakage of the tail sources and the off-state leakage of the band pull-ups (together about 25 nA at 100 C) all flow through that resistor, so the filtered gate sat 55 mV above the diode. The tail sources lost almost half of their current, and the loss grew with the number of bands switched on.

## Fix

The filter is now 100 kohm and 25 pF, the same 2.5 us time constant with a 40 times smaller leakage drop (under 3 mV at 100 C). The reference diode now carries 160 uA so that, with the fast bypass closed, the larger capacitor still settles in about 15 ns.

The tail sources later grew to six times the fins at twice the length (see the note on the ring drift and the tail reference). With four times the fins and 100 kohm the leakage dropped 3.7 mV across Rf at ss and 100 C (DC deck of bias and band bank, schematic), so the filter became 20 kohm and 100 pF, a fifth of that drop at the same corner frequency.
