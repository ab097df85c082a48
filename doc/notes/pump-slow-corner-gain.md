# Loop gain of the detector path at ss

At ss the pump bench (`signoff sim signoff/howlringclock.toml pump --corner ss`) gives G of 0.078 at 50 MHz/V and code 8, against 0.277 at tt. The loop gain budget is 0.17 to 0.33 after a trim of about 2:1, so ss is out of reach. This is not fixed yet. Two causes show in the run:

- The tap buffer cannot drive the hold capacitor through the switch at ss. While tracking, the 0 degree tap rises as an RC curve to 0.6 V and the hold node lags it by tens of picoseconds, reaching only 0.05 to 0.53 V. Kpd falls to 0.39 V/rad from 0.66 at tt (1.7:1, over the architecture's 1.6:1), and the held voltage is no longer a straight line of the error within 1 ps of the zero.
- Gm times R times Tp falls to 630 ps from 1330 ps. The held level drops to 0.27 V at 0.665 V supply, and the pMOS pair's common source comes within about 0.1 V of vdd, so the tail leaves saturation.

Candidate fixes are a larger hold switch with a smaller hold capacitor (kT/C is 0.24 mV at ss against the 0.3 mV limit, so little room), a stronger tap buffer, and a tail with less headroom, for instance a shorter tail device at a lower current density.
