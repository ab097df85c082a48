# Slow settling of the ring after the operating point

## What we saw

In the first vco bench decks the ring frequency was still falling 2 ns after the start of the transient. At ss, band 31 at the high clamp code, it went from 5.238 GHz in the fifth cycle to 5.210 GHz in the twelfth, and the settled-frequency check refused the run. The qbuf input nodes were still moving at the end of a 3 ns run, so the duty cycle read at that time was not the steady one.

## Cause

The operating point put every ring node at the metastable level of the latched inverters (about 0.23 V at ss), while the running ring has a mean near 0.18 V. Every AC-coupled node follows the step in the ring's mean through its coupling capacitor, and then recovers through its bias resistor: the integral varactor gates in about 0.6 ns, the self-biased buffer inputs in several ns. The frequency and the duty cycle follow those nodes.

## Fix

Every deck now starts with the ring held at one instant of its running cycle and each coupling capacitor charged as the running ring leaves it (see the note on the operating point of the oscillator decks). The ring then runs from the first picosecond. In 12 to 20 ns runs at band 16 and mid code (schematic, ff, tt and ss), the first period was up to 1% fast and the second within 0.25% of the period twenty cycles later.

- The vco bench counts periods from 0.6 ns to 1.7 ns and refuses a run whose two halves differ by more than 0.2%.
- vi still creeps up by 4 to 5 mV over the first 10 to 20 ns at tt and ss, and the ring frequency follows it by about 0.15%. The DAC buffer's output settles that slowly once the ring runs, which has not been traced further. This offset is nearly the same at every band and code, so the band steps, the overlap and the gains hardly move, but an absolute frequency from a 1.7 ns run can differ by up to 0.2% from the value that the ring reaches later.
- The duty cycle needs longer runs, see the note on buffer input settling.
