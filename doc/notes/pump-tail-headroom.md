# Pump tail headroom

The first charge-share pump ran its pMOS pair at 0.17 uA a fin. In the pump bench at tt the tail's source-drain voltage stood only 7 to 32 mV above its saturation voltage during the window, and at ss it fell to -9 mV for the larger held differentials. Two things took the room.

- The pair's common mode during the window is not the 0.29 V hold level that the plan assumed. The taps cross near 0.33 V at tt and 0.30 V at ss, and the tail's turn-on lifts the share capacitors' common mode by a further 5 to 40 mV through the pair's gate capacitance, more for a large differential.
- The model's saturation voltage in weak inversion is about 4 Vt, so 0.13 V at 100 C.

We halved the pair's density to 0.08 uA a fin, which lowers its source-gate voltage by about nVt ln 2 (25 to 30 mV), and ran the tails at 0.27 uA a fin. The headroom is now 63 mV at tt and 66 mV at ss (pump bench, schematic, least over every window of the code-8 and trimmed runs). The bench prints it as tail_headroom_mv, the tail's source-drain voltage less the model's vdssat, averaged over the second half of each window.

The pair's larger gate capacitance is part of the share capacitance, so the explicit Cx was cut by the same amount.
