# Sampler kT/C at the hot, low-capacitance crossing

The hold capacitors (54 fF each, scaled by cscale) were sized for kT/C below 0.3 mV at 0 C and cscale 0.8, which is the fast corner. The crossings put the low capacitance at 100 C as well. There the pump bench gave 0.321 mV at ff_hot_low (ff, 0.665 V, 100 C, cscale 0.8) and 0.326 mV at ss_rc_low (ss, 0.665 V, 100 C, cscale 0.8) against the 0.3 mV row, while the sign-off corners gave 0.26 to 0.27 mV (pump bench, schematic).

Because kT/C scales with the square root of T over C, the miss follows at every crossing that pairs 100 C with cscale 0.8. A hold capacitance of about 64 fF at cscale 1.0 would meet the row at both. It also slows the track and raises the detector's load on the taps, so the change belongs with the pump's next revision and is not made yet.
