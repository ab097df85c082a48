# Frequency gain at the fast corner

With the junction capacitance in every circuit, the model bench at ff found no lock at N = 20. The logic stayed in FREQ and SETTLE with the phase error swinging between about -70 and +100 ps, far outside the 25 ps narrow window, until the acquisition time-out ended the run with error 7 after 3000 cycles. N = 16 and 18 locked.

The model's parameters at ff (model bench run, schematic fits) give the integral varactor 1724 MHz/V against about 1472 MHz/V before, so one DAC code moves the ring further, and the flag gain KF of 8 (one code a flag) made the frequency loop limit-cycle about the narrow window.

We ran the model around the logic at every ratio and five noise seeds at each corner's fitted parameters, with KI at 1 (Verilator, model):

| KF, KP | tt, slowest lock | ss, slowest lock | ff, slowest lock |
|---|---|---|---|
| 8, 16 (before) | 7.32 us | 7.56 us | no lock at N = 20 (1 of 5 seeds), 11.8 us |
| 8, 12 | 8.96 us | 10.06 us | 8.21 us |
| 8, 8 | 12.76 us | no lock at N = 18 (4 of 5 seeds) | 12.23 us |
| 4, 16 | 6.85 us | 7.13 us | 6.43 us |
| 4, 8 | 10.15 us | 9.82 us | 9.78 us |

KF is now 4 (half a code a flag) and KP stays 16. Every run locked within 7.2 us.

## The time-out against the start 100 MHz fast

In the sign-off run with KF of 4, the model bench at ss stopped in its DR6 case: from 100 MHz fast with band 28 forced, the integrator walked the code from the preset 324 down to about 150 at an eighth of a code a cycle, and the acquisition time-out of 3000 cycles ended the run with error 7 just as PHASE began. The same case with the gains written through the registers locked after 10.6 us at KF of 4 and of 8 (the loop model at the run's ss parameters). The ring now needs about 175 codes for 100 MHz at ss, because the DAC span in frequency is smaller there. The time-out is now 4000 cycles (16 us). The model bench at ss then locked from 100 MHz fast after 13.4 us (one-bench run, model with schematic fits), a little over 3340 cycles, so the time-out leaves a fifth of margin.
