# Pump tail reference loop

The ivr output is a copy of the current that an amplifier loop forces through four copies of the 2 kohm filter resistor, with 0.2 vdd across them.

The first version drove an nMOS follower from a pMOS-input amplifier. The amplifier output cannot rise above its own tail node, which sits one source-gate voltage above the 0.14 V input, while the follower needed its gate a full threshold above that. In an exploratory op deck at tt the loop saturated, vs settled 49 mV below vtap and ivr came out at 11.7 uA instead of 17.5 uA.

A second version used a pMOS pass device feeding a diode-connected pMOS mirror. It regulated with a strong-inversion pair, but the 512 op runs of the dac bench then failed gmin stepping on a few codes, with singular-matrix warnings on the amplifier's nodes (vtap, va and the pair devices).

The loop now drives a pMOS common-source device whose drain feeds the resistor copy directly, and a matched pMOS (l = 80 nm) on the same gate sources ivr. This is the same form as the vref buffer, and it converges cleanly. The loop offset is -0.6, -5.4 and +3.0 mV at tt, ss and ff, and ivr is 16.9, 12.8 and 22.8 uA in the dac bench.
