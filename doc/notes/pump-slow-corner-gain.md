# Loop gain of the detector path at ss

At ss the pump bench gives G = 0.141 at code 8, N = 20 and 50 MHz/V, against 0.228 at tt (schematic). The trim reaches 0.256 at code 12, and G at code 8 lies inside the trim's reach at every corner and ratio. What is left of the spread is the held slope, 15.3 mV/ps at ss against 27.1 at tt and 46.8 at ff.

- The tap buffer still drives the hold capacitor through the switch as a slow RC at ss, and the held slope follows its drive. The hold capacitor is now 54 fF (kT/C 0.274 mV at ff, the worst corner) and no longer carries the pair's gates, and the slope at ss rose from 12 to 15.3 mV/ps. The tap buffer's output stage sets the rest, so the slope spreads 3.1:1 from ss to ff at 5.0 GHz, against the 1.6:1 that the architecture allows within a band. The trim covers it, at the cost of codes 0 to 7 at ff.
- Gm R Tp is now 920 ps at ss against 840 ps at tt. The tail comes from the constant-gm reference, so it no longer follows vdd/T, and the pair runs at 0.08 uA a fin, where the tail keeps 66 mV over its saturation voltage at 0.665 V and 100 C.

## The old fault

The first pump gave G = 0.078 at ss and 0.277 at tt, and later 0.12 against 0.26 with the same trim of about 2:1. The hold node reached only 0.05 to 0.53 V behind an RC-like tap edge, Kpd fell to 0.39 V/rad from 0.66 at tt, and Gm R Tp fell to 630 ps from 1330 ps, because the held level dropped to 0.27 V at 0.665 V and the pMOS tail left saturation.
