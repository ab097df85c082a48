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

## Duty once the inputs settle

Those figures, and the vco bench's own, were read within 3 ns of the start, before the self-biased inputs had reached their running level (see the note on buffer inputs that settle slower than the duty run). With the inputs settled, the vco bench at the 5.0 GHz point read 50.36 to 50.37% at ff, 50.68 to 50.71% at tt and 51.21 to 51.31% at ss, so ss missed the 51% that leaves room for mismatch.

The running level of the input sets the duty. It sits where the first inverter's output has the same mean as its input, about 0.49 vdd, so the first inverter's output is high for a little less than half the period and the clock pin for a little more. A larger first pMOS raises the trip point and the running level with it, and lowers the pin's duty, the opposite of what the earlier unsettled decks suggested. The 8-fin row below is from the vco bench, the others from 12 ns decks at the same points (schematic, every clock pin, the last 2 ns):

| First pMOS | ff | tt | ss |
|---|---|---|---|
| 8 fins | 50.36 to 50.37% | 50.68 to 50.71% | 51.21 to 51.31% |
| 10 fins | 49.90 to 49.91% | | 50.67 to 50.76% |
| 11 fins | 49.71% | 49.99 to 50.01% | 50.41 to 50.50% |

One fin less on the second pMOS moved the duty by only 0.1 point. The first pMOS of qbuf now has 11 fins, which centres the three corners in the window. auxbuf keeps 8 fins, because the sampler and the divider use its edges and not its duty. Each ring node still carries one qbuf and one auxbuf, so every node sees the same load.

## Duty after the mismatch repair

The first inverter of qbuf later grew to 36 and 33 fins and the second to 24 and 16 fins, to bring the quadrature mismatch under 0.7 degree rms (see the note on quadrature error from the qbuf's first nMOS). N1p stays at 11/12 of N1n, which keeps the trip point and the duty. With a first pMOS at half the nMOS instead, the pin's duty rose to 52.2 to 52.3% at tt.
