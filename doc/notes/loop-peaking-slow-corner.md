# Peaking at the slow corner

## What we saw

The model bench of the last sign-off run gave 1.56 dB of peaking at ss and N = 18, above the 1.5 dB of the specification. Every other ratio and corner stayed at 1.24 dB or less.

## Cause

With the tail reference, tt, ss and ff lock in the same band group at each ratio, so one ptrim code serves all three and G spreads 1.84:1 (note Peaking at the slow corner with a shared trim group). At N = 18 code 8 gives G = 0.179 at ss, the lowest G of the table. The bang-bang integral path has a fixed step, so its zero sits highest against the bandwidth where G is lowest. KI = 1 was already the least step that the 9.7 accumulator allowed.

## Attempt 1: KI of 1/128 code

This is the logic as it stood, with KI = 1 in 1/128 code a decision and the trim table 0x8888, 0x8888 and 0x9999. The model bench of the last sign-off run gave the following (model, schematic fits, noise on, one seed a ratio):

| Corner | N | Bandwidth (MHz) | Peaking (dB) | Lock time (µs) | Error rms (ps) |
|---|---|---|---|---|---|
| ss | 16 | 9.06 | 1.24 | 6.85 | 0.74 |
| ss | 18 | 7.53 | 1.56 | 5.26 | 0.80 |
| ss | 20 | 7.99 | 0.98 | 7.44 | 0.75 |
| tt | 16 | 13.5 | 0.63 | 4.41 | 0.68 |
| tt | 18 | 10.9 | 1.03 | 6.20 | 0.74 |
| tt | 20 | 12.2 | 0.72 | 5.81 | 0.71 |
| ff | 16 | 17.4 | 0.55 | 5.37 | 0.66 |
| ff | 18 | 15.5 | 0.83 | 4.41 | 0.69 |
| ff | 20 | 16.1 | 0.60 | 4.98 | 0.68 |

## Why the trim alone cannot serve

A higher code at N = 18 lifts G at every corner together. Model runs at code 9 for N = 18 gave 1.24 dB of peaking at ss but 19.9 MHz of bandwidth at ff, against the 20 MHz limit. The trim therefore trades the peaking margin at ss for the bandwidth margin at ff, and the integral step is the lever that is left.

## Attempt 2: KI of 1/256 code

The accumulator now holds 9.8 bits. KI counts 1/256 code a decision, and KF and KP are shifted one more bit, so their pulls are unchanged. The modulator still takes a 9.7 word, the upper 16 bits of the accumulator, and the 9.7 preset is loaded into those bits. KI = 1 is half the former step.

We ran `howl.modelbench.model_runs` (seed 1) on the committed logic with the fitted parameter sets of the model bench of the last sign-off run at each corner (model, schematic fits, noise on). Each corner took 26 to 38 s.

| Corner | N | Bandwidth (MHz) | Peaking (dB) | Lock time (µs) | Error rms (ps) |
|---|---|---|---|---|---|
| ss | 16 | 8.96 | 0.58 | 6.85 | 0.73 |
| ss | 18 | 7.54 | 0.91 | 5.26 | 0.78 |
| ss | 20 | 8.01 | 0.55 | 7.44 | 0.74 |
| tt | 16 | 13.9 | 0.46 | 4.41 | 0.67 |
| tt | 18 | 11.2 | 0.59 | 6.46 | 0.72 |
| tt | 20 | 12.5 | 0.49 | 5.81 | 0.70 |
| ff | 16 | 18.0 | 0.34 | 5.37 | 0.65 |
| ff | 18 | 15.8 | 0.56 | 4.41 | 0.69 |
| ff | 20 | 16.6 | 0.32 | 5.24 | 0.67 |

The worst peaking falls to 0.91 dB at ss and N = 18. The bandwidth stays inside 6 to 20 MHz and the worst lock time is still 7.44 µs, because lock is reached before the integral step matters. The quiet phase-error rms falls slightly at every corner.

The logic bench with this change passes every case except the drift at ff, which fails as before (note Drift at the fast corner).

The loop and cycles benches size KI for an integral step of 30 kHz a cycle. They keep KI to whole 1/128 codes, so their step in Hz is unchanged and a KI of 4 in 1/128 code is now written as 8.

## Attempt 3: trim table with vref in the model

Once the model held vref's recovery after the pump's pulses, the proportional gain came out 1.7 to 1.9 times the G that the trim table was sized for (note vref adds to the proportional gain). With codes 8, 8 and 9 the peaking fell to at most 0.52 dB at ss, but the bandwidth rose to 20.3 to 22.5 MHz at tt and 27.5 to 31.3 MHz at ff, over the 20 MHz limit.

The trim table is now 0x3333, 0x4444 and 0x5555, codes 3, 4 and 5 at N = 16, 18 and 20, with KI = 1 in 1/256 code as in attempt 2. Model runs (`howl.modelbench.model_runs`, seed 1, noise on) on the committed parameter sets, which held the last sign-off run's fits with the vref parameters added, gave the following (model, model runs alone):

| Corner | Bandwidth at N = 16, 18, 20 (MHz) | Peaking at N = 16, 18, 20 (dB) |
|---|---|---|
| tt | 12.7, 12.3, 12.3 | 0.92, 0.82, 0.65 |
| ss | 8.0, 7.4, 7.8 | 0.98, 1.09, 1.12 |
| ff | 18.1, 17.3, 18.7 | 0.66, 0.74, 0.67 |

This is the first table that meets both bandwidth and peaking with vref in the model. ss is again the corner of the most peaking, 1.12 dB at N = 20, because the lower codes bring G at ss back down. The next code down at N = 18 or N = 20 gives 1.49 or 1.45 dB at ss, and the next code up at N = 16 gives 20.7 MHz at ff, so the table has little room either way. The model bench's next run at every corner will give the figures of record.

## Attempt 4: trim table with a stiff vref

With vref stiff the lowered codes would have left ss near 5.5 MHz (note vref adds to the proportional gain). The table is now keyed on the band's group of four and takes codes 7 to 10 (note Loop gains and trim table). ss is again the corner of the most peaking, 1.24 dB at N = 16 with code 7, where tt, ss and ff all lock at band 7 and one code must serve all three.
