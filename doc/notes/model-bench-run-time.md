# Model bench run time

The model bench spends nearly all of its time in ngspice. At tt the block fits take about three quarters of it and the jitter budget's decks most of the rest, while the model's runs at N = 16, 18 and 20 take about half a minute.

## Budget decks run once

The budget's decks are the oscillator's kick run, the .noise decks at its bias points, and the .noise decks of the band bank, the DAC and the sampler with the pump. They depend on the corner and on the loop's band, DAC code, ratio, trim code and held slope, but not on the phase-error rms. We therefore run them once for ring_jitter, ref_jitter and hold_noise, keep their results, and evaluate the budget again from those results at the rms of the model's quiet run at N = 20, which gives jitter_ps. This saves one kick run of 9071 points and its noise decks at every corner. The kick run's transient took 185 to 257 s at tt (model bench, tt, in the last sign-off run and in the two runs below).

The kept results carry the setting they ran at. The second estimate fails when that setting differs from its own loop's, or when a spectrum or gain is missing, of the wrong length or not finite. The budget bench still runs its decks on every call.

## Fits side by side

The detector, PFD and oscillator fits run as three groups at once, and every deck of every group goes through one queue of at most three ngspice processes. HOWL_FIT_WORKERS sets another count, and HOWL_SERIAL_FITS=1 still gives one. Within a group, the decks that wait on nothing else run together:

- the three DAC operating points, then the five band points, then the centre and four gain points, then the four drift points (two on each diagonal, 2.6 ns each), and after the sweep one more model run a ratio at the peak frequency
- once pump20 has run, the detector's pump16, both trim ends, the five comparator offsets and the tap load
- the PFD's pump sweep beside its window search

Each deck has a run folder of its own, because every run writes its ngspice start-up file into its folder. The detector's chain of coarse sweep, pump20 and pump16 is the longest path, and its group is therefore queued first. The loop bench still runs the fits one deck at a time beside its settling deck.

## Results

Both runs below were made at tt while other benches loaded the machine (load average 16 to 19 on eight cores), and neither ran alone. All 67 figures of the two runs agree digit for digit, and they match the model bench of the last sign-off run at tt. The phase times come from the times of the run folders' logs.

| Model bench, tt, schematic | Before | After |
|---|---|---|
| run_minutes | 28.1 | 18.5 |
| Block fits | 22.0 min | 14.6 min |
| Budget decks | 3.6 + 3.3 min | 3.4 min |
| Model runs | 0.5 min | 0.5 min |

After the change the detector's chain took 13.7 of the 14.6 minutes of fits (coarse sweep 4.0, pump20 6.8 and pump16 2.9 min), so more workers would not shorten the fits much. The gain under the whole sign-off run, where the queue rarely finds a free core, is smaller than on a quiet machine.
