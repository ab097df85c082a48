# Quadrature buffer duty cycle below 48%

## What we saw

The vco bench at tt read 46.8% duty at the flip-flop clock pins at the 5.0 GHz point, against the specification's 50 ± 2%. The first inverter's input was still moving when the run ended.

## Cause

Two causes added up.

- Most of the error was the start of the run. The operating point left the ring at its metastable level, about 40 mV above the running ring's mean, and each AC-coupled buffer input took that step and then recovered through the 100 kohm self-bias in a few ns. With the input sitting low, the first inverter's output stayed high too long and the clock duty read low. Holding the ring at its running mean during the operating point removed this (see the note on slow settling of the ring).
- The rest was the buffer itself. With the self-bias, the mean of the first inverter's input equals the mean of its output, so the trip point and the unequal edges of both inverters still leave a steady error. Exploratory qbuf decks, driven by the ring waveform recorded in the vco bench and loaded by the kit flip-flop, gave 49.0% at tt, 49.4% at ss and 48.6% at ff with 8 fins in every device.

## Fix

The first inverter's nMOS and the second inverter's pMOS now have 12 fins. The same decks gave 50.0% at tt, 50.7% at ss and 49.5% at ff. A stronger first pMOS moved the duty the wrong way, so the sizes were set by those decks rather than by the trip point alone. auxbuf carries the same first inverter, so every ring node still sees the same load.

In the vco bench at ss, at the band and code that give 5.0 GHz, the eight clock pins then read 50.4% to 50.8%.
