# DAC reference loading

A voltage-mode R-2R ladder draws a current from vrefh into vrefl that changes with the code. Any source resistance on the two references turns that current into a code-dependent error, and the error is largest at the major carries.

We first sized the references as a plain divider of about 200 uA with a 20 kohm ladder. A nodal model of the ladder and divider (exploratory, outside the bench) gave up to 87 negative steps at 0.665 V and a DNL of 3.3 LSB. The error scales with the ratio of the reference source resistance to R. The next version used R = 60 kohm and a 1.2 kohm divider string (about 220 ohm at each tap), which was monotonic but put about 31 nV/rtHz of ladder noise onto the integral varactor.

The ladder now uses R = 15 kohm, so that its 4kTR at the output is 16 nV/rtHz at tt and 19 nV/rtHz at ss. Each code then toggles about 8 uA through the references, and monotonicity needs them below about 90 ohm, so they come from the dacref buffers (see the note DAC reference buffers). The divider string only drives the buffers' amplifier gates, so it is 60 kohm and carries 12 uA.

The leg switches were doubled (48 pMOS and 32 nMOS fins) with the ladder, so their 0.2 kohm stays under 1% of 2R, and each series arm carries R plus half a switch. The dac bench gives no dead or negative step, with a DNL of 0.17 LSB at tt, 0.36 LSB at ss and 0.12 LSB at ff (one-bench runs with the junction geometry, schematic). The DAC with its buffer, references and the whole bias block draws 0.33 mW at tt, of which dacref is 0.17 mW.
