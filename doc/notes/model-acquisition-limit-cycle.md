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

## Stimulus of the time-out case

The count was later raised to 4000 cycles (doc Control logic, section Timing and lock-time budget). On the parameter sets of the re-sized ring, KP = 64 no longer limit-cycled at tt. The loop locked and acquisition_timeout failed with error code 0 (logic bench, one-bench run at commit 1ec1f05, committed sets). With the band search's walk the same write timed out again at tt, after 4547 cycles, because the loop then started from another band (logic bench at commit 630c814). Whether a written gain limit-cycles thus depends on the band, the code and the corner's fits. A KF large enough to kick the loop out of the window still lets the code land within a code or two of the target now and then, and once PHASE is reached the written KF and KP are off, so no gain setting is sure to prevent lock.

The case now keeps the reset gains and lets the ring jump a quarter reference period (five ring cycles at N = 20) every 200 cycles from the end of the search. Lock takes at least 32 quiet cycles in FREQ and 256 in PHASE after the last flag, so the loop never locks, while the band it has found is the one on which lock_n20 locks. The check is unchanged: no lock, the failed bit set and error code 7. With the case list at tt run on each corner's committed set (model, Verilator, logic of commit 407d8a1), the run failed with error code 7 exactly 4000 cycles after the search, on bands 22, 26 and 20 at tt, ss and ff, the bands of lock_n20 at those corners. In the logic bench (one-bench run at tt at commit 407d8a1) it failed 4544 cycles after the restart in Verilator and in Icarus.
