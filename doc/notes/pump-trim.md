# Trim of the proportional path

The pump is built of cells, each a pair of 176 fins a side and a tail of 110 fins at fixed current densities, so a cell's Gm does not depend on how many others pump. 3.68 cells pump at every code (four before the loop's bandwidth at N = 16 was refitted, note Loop gains and trim table) and ptrim0, ptrim1 and ptrim2 add 1.25, 2.5 and 5 cells. ptrim3 low adds 570 fF to each share capacitor, about 3.1 times the attenuation of code 8. Trimming the attenuation keeps the linear range in picoseconds at constant G, which suits the corners with a steep held slope, and they are the ones that use the low codes.

## Law

With k = code mod 8, r0 the measured ratio G(0)/G(8) and r15 the measured ratio G(15)/G(8):

    G(code)/G(8) = 1 + (r15 - 1) k/7           for codes 8 to 15
    G(code)/G(8) = r0 (1 + (r15 - 1) k/7)      for codes 0 to 7

With ideal cells r15 would be 12.43/3.68 = 3.4 (12.75/4 = 3.2 with the four fixed cells of the measurement below). The output mirrors' own conductance loads the 2.2 kohm filter resistor more as cells are added (an estimated 11% at code 8 and 29% at code 15, from the measured r15), and the added pairs' gate capacitance raises the attenuation a little, so the measured r15 is lower and the first steps are slightly larger than the law gives. trim_code() in the bench's measurement module picks the code whose G comes nearest the target as a ratio, and the loop bench's choice of ptrim should follow the same law.

| Figure (pump bench, schematic) | tt | ss | ff |
|---|---|---|---|
| r0 = G(0)/G(8) | 0.345 | 0.337 | 0.364 |
| r15 = G(15)/G(8) | 2.43 | 2.27 | 2.39 |
| Reach, G(15)/G(0) | 7.0 | 6.8 | 6.6 |
| G at code 8, N = 20 and N = 16, 50 MHz/V | 0.228, 0.361 | 0.141, 0.224 | 0.359, 0.561 |
| G at the chosen code, N = 20 and N = 16 | 0.228, 0.264 | 0.256, 0.280 | 0.277, 0.255 |

At 58 MHz/V, the oscillator's proportional gain at 5.0 GHz at tt, G at code 8 and N = 20 is 0.265.

G at code 8 spreads 4.0:1 from ss at N = 20 to ff at N = 16. About 1.6 of that is the window in ring periods (G grows as T squared at a given held slope) and the rest is the held slope, 15.3 to 46.8 mV/ps over the corners. Gm R Tp moves only from 840 ps at tt to 920 ps at ss and 770 ps at ff. The rows hold G at code 8 inside the trim's reach of G = 0.25 at the worst corners, 0.25/2.27 = 0.11 to 0.25/0.364 = 0.68.
