# Buffer inputs that settle slower than the duty run

## What we saw

In a 12 ns run at ff (schematic, band 16, mid code, 4.90 GHz), started with every qbuf input about 20 mV below its running level, the duty at the ck0 pin read 49.0% over the first nanosecond, 49.6% over the second and 50.3% from 8 ns on. The mean of the qbuf input rose from 0.342 V to 0.361 V over the same time. Each millivolt at the input moved the duty by about 0.07 points.

The former vco bench read its duty between 0.6 and 2.6 ns after an operating point that left each input at its trip point, so its duty figures (49.0 to 49.3% at tt, 50.4 to 50.8% at ss) were not the steady ones.

## Cause

A self-biased input does not run at its DC trip point. It settles where the first inverter's output has the same mean as its input, which lay 21 to 26 mV above the trip point at tt and ff and 13 mV above it at ss for qbuf, and a few mV lower for auxbuf, whose larger second inverter slows the first one's output. The input gets there through its 100 kohm bias resistor against the 40 fF coupling capacitor and the gate, a time constant of about 2.7 ns at ff, 4.2 ns at tt and 6 ns at ss.

## Fix

- Every deck starts each buffer input at its running level, measured in the runs above (see the note on the operating point of the oscillator decks).
- The duty run at the 5.0 GHz point starts from the ring mean that the clamp runs of its band measured, runs for 10 ns, and takes the duty, the power and the tap edges from the last 2 ns.
- The duty of every clock pin over those 2 ns must agree within 0.1 point with the 2 ns before, or the bench fails.

The frequency runs are not lengthened, because the input level moves the ring frequency by less than 0.02%.
