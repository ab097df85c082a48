# Noise deck of the dac bench

The dac bench runs .noise at the ladder output and at vi, at codes 32, 256 and 479, from 10 kHz to 1 GHz, without KLU.

The first run stopped with "no such vector onoise_spectrum". After a noise analysis ngspice leaves the integrated noise plot current, which holds only the totals. The deck now selects the spectrum plot (noise1) before it writes the density, and the bench fails if the spectrum is missing or does not cover its band.
