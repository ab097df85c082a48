# Pump output mirrors at the window edge

In the first version of the pump's output mirrors, the nMOS diodes on both pair drains and the pMOS diode on the holdp side were clamped to their rails outside the window, so that nothing reached vp between windows. At the window's start the pair drains (about 2200 fins a side at code 15) then took 150 ps to charge to 0.24 V. The holdn side sinks through one mirror and the holdp side sources through two, so the sink started about 40 ps first and vp dipped by 55 mV at zero error (pump bench at tt, pump_leak_mv).

The clamps are gone. Outside the window the tails are off and the diodes discharge on their own, so they hold near 0.11 V and the pair drains have less to charge. The dip is now 30 mV at tt and 32 mV at ss, and its area is about 2 ps V, which shifts the pump's zero by less than 0.1 ps. The diodes' falling residual current leaves 0.9 mV on vp while the sampler tracks at tt (1.5 mV at ss), against 0.005 mV with the clamps.

The holdp side's two mirrors also ran 5% above the holdn side's one, because Nma and Npo work at larger drain voltages than their diodes. Npo is now 152 fins against 160 for its diode.
