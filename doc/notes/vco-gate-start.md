# Varactor gates at the start of the vco bench

## What we saw

In a sign-off run the vco bench stopped at ss after 19.5 minutes: one band point at the high clamp code counted 3.663 GHz over the first half of its periods and 3.654 GHz over the second, 0.24% apart against the 0.2% that the count allows after 0.6 ns. The same bench had settled every point at tt, ss and ff in the sign-off run before.

## Cause

Between the two runs the start of every oscillator deck changed: the varactor gates took their swing from the mean of the held ring levels, not from the ring's running mean, so that the integral varactors together start with the charge they hold while the ring runs. That start serves the whole pll, where vi comes from the DAC buffer and a disturbance of a few mV takes about 10 ns to recover. In the vco bench's 1.7 ns band runs it left one point at ss still moving after 0.6 ns.

## Fix

ring_preset takes the gates' centre as a choice: the held levels' mean for the loop decks, the running mean for the vco bench, each the start with which its own runs settled at every corner. The vco bench's limits and its settling test are unchanged.
