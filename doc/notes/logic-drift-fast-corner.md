# Drift at the fast corner

## What we saw

On the logic bench around the model with the model bench's parameter sets, drift_ff fails in Icarus and in Verilator. The loop locks at N = 20 on band 17 at code 265, then hops twice during the drift and ends at code 129. drift_tt and drift_ss pass with no hop (codes 181 and 259 at the end).

## Cause

With the tail reference the ring still drifts by +5.0% at ff over the case's sweep from 0 °C at 0.735 V to 100 °C at 0.665 V (drift_rel of the ff set, model bench fit), against +2.1% at tt and -1.5% at ss. The loop must lower the code to follow it, but the DAC's reach is not symmetric because the varactor gain is quadratic in vi. At ff code 32 gives only -2.5% from mid code while code 479 gives +7.3%, so from code 265 the loop has about 2.6% of room below and clamps low.

## Fix

Not made here, since the trim table cannot move the band or the DAC's reach. The residual drift of the tail reference at ff has to come down below the room under the lock code, or the DAC's range has to be centred on the drift. The case stays as it is. The preset code was later moved towards the middle of the DAC's range (note Drift and the lock code).
