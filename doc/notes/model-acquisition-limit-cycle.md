# Frequency acquisition limit cycle

## What we saw

With the first reset gains (KI = 4, KF = 16, KP = 8) the logic bench around the model never locked at tt. The sequencer stayed in frequency acquisition for 12 µs while the code swung between about 226 and 296, roughly ±38 MHz.

## Cause

A flag is read at most once every four cycles and carries only a sign. KF = 16 adds 2 codes a read, which slips the phase by another 1.8 ps every cycle, while KP = 8 kicks it by only 7 ps. Over the four cycles between reads the integral part outran the kick, so the dead-zone loop limit-cycled, the case of DR6.

## Fix

KF = 8 and KP = 24, so the kick is about six times the slip that one read adds over four cycles (the note Loop gains and trim table). Every lock case at tt and ff then locks within 7.5 µs.
