# Charge pump source out of saturation at ss

The first chargepump used a 6-fin, 40 nm pMOS diode and source. In the pump sweep of the pfd bench at ss (0.665 V, 100 C) the source gave 23.6 uA against 28.0 uA from the sink at vp = vdd/2, a 17% mismatch, and fell to 17.9 uA at vp = vdd/2 + 0.15 V. The pMOS diode and the 3x nMOS copy that feeds it share the supply, and the source had too little drain voltage left above vp.

We widened the pMOS diode and source to 24 fins and the sinks to 12 fins, all at 40 nm, and widened both switches to 6 fins. The overdrive drops enough that the mismatch at vdd/2 is 0.2% at ss and 2.6% at ff, and the current stays within 14% over vp = vdd/2 +- 0.15 V at ss.
