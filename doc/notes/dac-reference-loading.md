# DAC reference loading

A voltage-mode R-2R ladder draws a current from vrefh into vrefl that changes with the code. Any source resistance on the two references turns that current into a code-dependent error, and the error is largest at the major carries.

We first sized the references as a plain divider of about 200 uA with a 20 kohm ladder. A nodal model of the ladder and divider (exploratory, outside the bench) gave up to 87 negative steps at 0.665 V and a DNL of 3.3 LSB. The error scales with the ratio of the reference source resistance to R.

The fix has two parts:

- The ladder uses R = 60 kohm, which keeps its thermal noise (about 31 nV/rtHz at the output) within reach of the jitter budget.
- The divider string is 1.2 kohm (300, 630 and 270 ohm, 0.58 mA at tt), so each reference sees about 220 ohm.

The dac bench (`signoff sim signoff/howlringclock.toml dac`) then shows no dead or negative step, with a DNL of 0.39 LSB at tt and 0.49 LSB at ss. The divider costs about 0.4 mW. Buffered references would save most of it, and are the next step if the power budget gets tight.
