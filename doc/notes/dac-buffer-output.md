# DAC buffer output resistance and range

The dacbuf is a single-stage follower with an nMOS and a pMOS input pair whose outputs are joined, so that the input range reaches both 0.15 V and 0.50 V at 0.665 V.

The first cut ran each pair at 10 uA. The follower's output resistance is about 1/gm, which came to about 4 kohm and added to the 4 kohm of the RC. In the dac bench at tt the 32-code step settled in 35.7 ns, where the RC alone gives 18 ns, and the corner fell to about 15 MHz.

We raised each tail to 40 uA (a 1:4 copy of idac) and cut the RC resistor to 3 kohm. The 32-code step now settles in 19.1 ns at tt (19.3 ns with the junction geometry, 28.6 ns at ss and 13.0 ns at ff), and the corner with a 0.3 pF varactor is near 30 MHz.

A sweep of the buffer alone at ss then showed the low end too weak. With 8-fin mirror loads, the output device of the pMOS pair left saturation near 0.17 V, and vi sat 20 mV above a 0.15 V input with a slope of 0.66. The mirror loads now have 24 fins each and run in weak inversion. At ss the buffer follows within 10 mV, with a slope above 0.8, from 0.145 V to 0.54 V.
