# Static sweep of the DAC

The dac bench first held each of the 512 codes with an op run after altering the code sources. A few codes in every corner failed dynamic and true gmin stepping before source stepping converged, so the run was voided. A DC sweep of one source decoded into nine bits by behavioural sources fell back to gmin stepping at most points and took nearly 10 minutes at tt.

The bench now holds every code for 120 ns in one transient and reads the levels at the end of each hold. It checks that vi has moved less than 0.02 LSB over the last 10 ns of every hold, and fails otherwise. Monotonicity, dead codes and DNL are decided only from levels that have passed that check.

The default reltol of 1e-3 allows about 0.3 mV at vi, half an LSB. With it, the hold at code 256 still drifted by 25 uV, so the bench sets reltol to 1e-5. The transient sweep agrees with the op runs that did converge to 0.001 LSB in DNL.

## Holds after the junction geometry

With the junction geometry on every device, the sweep with 60 ns holds and trap integration failed in two ways.

- At tt the clean bench stopped on i(vdac), which alternated by 7 uA from one 1 ns point to the next at hold 192. This is trap's undamped ringing on a capacitive current through an ideal source, and the junction capacitance on the supplies now carries it. The static deck now uses gear, which removes it.
- vi has a slow tail after every code step. The buffer recovers from a large step with a time constant of about 10 ns, and the reference amplifiers then pull vrefh and vrefl back with one of 100 ns or more (estimates from the waveforms). With 60 ns holds the clean sweep left 10.4 uV of drift at ss against the 13.7 uV tolerance (exploratory run of the bench's deck, schematic). With bit 5's leg written as R (the planted fault), code 32 steps by 24 LSB and still moved by 48 uV, so the faulted bench stopped before it printed nonmonotonic.

We doubled the hold to 120 ns. The largest drift of vi over the last 10 ns of a hold is then read from the static sweeps of the dac bench (one-bench runs, schematic), the faulted ones on a patched copy of the tree:

| Corner | Clean | Faulted (bit 5 leg at R) | Tolerance |
|---|---|---|---|
| tt | 6.0 uV | 7.9 uV | 14.4 uV |
| ss | 7.3 uV | 10.2 uV | 13.7 uV |
| ff | 6.0 uV | 8.3 uV | 15.1 uV |

In the faulted sweeps the worst hold is now code 480, on the references' slow tail, and no longer code 32. The supply currents drift by less than 1e-11 A. A hold of 160 ns at ss (exploratory run of the same deck) gave 6.1 uV clean and 8.2 uV faulted, so a longer hold buys little. The whole bench now takes 3.3 to 3.9 CPU-minutes a corner (cpu_minutes of the same runs).

## The planted ladder fault at ff

With one leg of the ladder written as R (the planted DAC fault), KLU found no operating point for the static deck at ff, and then none for the settling deck, so the bench stopped before it printed its monotonicity and the fault was not caught at ff (sign-off run at commit 8b0d564). Every deck of the bench now runs again with the sparse solver when KLU misses its operating point. A one-bench run of the patched copy at ff then gave 7 non-monotonic and 7 dead codes.
