# Peaking at the slow corner with a shared trim group

## What we saw

The model bench at ss with the trim table 0x8888, 0x8888 and 0x9999 gave 1.54 dB of peaking at N = 18 (model, seed 1), above the 1.5 dB of the specification. Every other ratio and corner stayed at 1.21 dB or less.

## Cause

Since the tail reference, tt, ss and ff lock in the same band group at each ratio, so a single ptrim code must serve a G spread of 1.84:1. At N = 18 code 8 gives G = 0.179 at ss, the lowest G of the table, and the integral zero sits highest against the bandwidth there.

## Fix

Not found within the trim. The same model runs at ss, N = 18, code 8 with seeds 2, 3 and 4 gave 1.14, 1.50 and 1.11 dB, so the case sits at the limit rather than beyond it. Code 9 at N = 18 gave 1.23 dB at ss (seed 1) but took ff to 19.85 MHz against the 20 MHz limit (G = 0.393), so it trades one margin for another and puts G further from 0.25. The table keeps code 8. A trim that tells ss from ff, such as a code chosen from the band's count against the reference rather than from the band group, would remove the spread.

The integral step was halved instead (KI in 1/256 code), and the table was later lowered to codes 3, 4 and 5 for the gain that vref adds. With both, model runs on the same fits give at most 1.12 dB at ss (note Peaking at the slow corner, attempt 3).
