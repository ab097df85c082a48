# Frequency acquisition limit cycle

## What we saw

With the first reset gains (KI = 4, KF = 16, KP = 8) the logic bench around the model never locked at tt. The sequencer stayed in frequency acquisition for 12 µs while the code swung between about 226 and 296, roughly ±38 MHz.

## Cause

A flag is read at most once every four cycles and carries only a sign. KF = 16 adds 2 codes a read, which slips the phase by another 1.8 ps every cycle, while KP = 8 kicks it by only 7 ps. Over the four cycles between reads the integral part outran the kick, so the dead-zone loop limit-cycled, the case of DR6.

## Fix

KF = 8 and KP = 24, so the kick is about six times the slip that one read adds over four cycles (the note Loop gains and trim table). Every lock case at tt and ff then locks within 7.5 µs.

## Time-out of acquisition

KP is writable, and KP of 19 or more limit-cycled about the narrow window at ff. FREQ and SETTLE left only after 32 quiet cycles and no counter bounded them, so such a loop stayed busy with error code 0 and never failed.

The sequencer now counts the cycles of acquisition (FREQ, SETTLE, PHASE and any hop between them) from the end of the search or a loss of lock, clears the count only on lock or a new start, and fails with error code 7 at 3000 cycles. The count is sized from the slowest acquisition the model measured, 9.51 to 9.54 µs from 100 MHz off with the band forced at ss and ff. A count of 7.8 µs or less, inside the lock-time budget, would have failed those runs.

The logic bench's acquisition_timeout case writes KP = 64 at tt, after which the loop never locks and fails 3460 cycles after the restart with error code 7 (model, committed tt fits, Verilator and Icarus alike). The 3460 cycles are the 3000 of the count, the 24 of START and the 436 of the search.
