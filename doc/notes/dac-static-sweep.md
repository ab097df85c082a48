# Static sweep of the DAC

The dac bench first held each of the 512 codes with an op run after altering the code sources. A few codes in every corner failed dynamic and true gmin stepping before source stepping converged, so the run was voided. A DC sweep of one source decoded into nine bits by behavioural sources fell back to gmin stepping at most points and took nearly 10 minutes at tt.

The bench now holds every code for 60 ns in one transient (8 time constants of the RC at ss) and reads the levels at the end of each hold. It checks that vi has moved less than 0.02 LSB over the last 10 ns of every hold, and fails otherwise.

The default reltol of 1e-3 allows about 0.3 mV at vi, half an LSB. With it, the hold at code 256 still drifted by 25 uV, so the bench sets reltol to 1e-5. The transient sweep takes about 1.5 minutes a corner and agrees with the op runs that did converge to 0.001 LSB in DNL.
