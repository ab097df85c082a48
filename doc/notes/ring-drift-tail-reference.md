# Ring drift and the tail reference

The band bank's tail current now comes from its own reference, tailref, instead of straight from the 10 uA of the bias block. tailref sums two shares into one pMOS diode and hands 9.4 uA (tt, 25 C) to the band bank's input:

- a constant share mirrored from the bias block's iband, 84% of the output at tt,
- a PTAT share from a weak-inversion constant-gm cell (I R = nVt ln 8 on 28 kohm), 16% of the output at tt, which rises by about 45% from 0 C to 100 C.

The band bank's tail sources run at 1.7 uA a fin at twice the ring's length (80 nm), six times the fins of the first cut at the same currents. The gate filter is 20 kohm and 100 pF, a corner near 80 kHz (64 kHz before).

## What failed

At a fixed band and code the ring ran 7.4% slower at tt and 14.0% slower at ss at 100 C and 0.665 V than at 0 C and 0.735 V (vco bench, schematic), against about 4% of DAC room. Exploratory decks of the vco bench's oscillator split the drift into its supply and temperature parts (schematic, code 256):

| Point | tt, band 21 | ss, band 31 |
|---|---|---|
| 0 C, 0.735 V | 5.154 GHz, 4.40 mA | 5.577 GHz, 4.75 mA |
| 0 C, 0.665 V | -5.9%, 3.96 mA | -7.1%, 4.18 mA |
| 100 C, 0.735 V | -1.2%, 4.47 mA | -4.9%, 4.69 mA |
| 100 C, 0.665 V | -7.1%, 3.99 mA | -12.0%, 4.07 mA |

The current is that of the ring's supply, tail and band bank together.

Most of the drift came from the supply, through the tail current and not through the ring itself:

- Each tail source ran at 10 uA a fin, about 0.5 V of source-gate voltage. At ss, hot and at 0.665 V, the tail node sits only 0.24 V below vdd, so the sources were at the edge of saturation while the diode that sets their gate was not. In a DC deck of bias and band bank with the tail held at 0.41 V (ss, band 31) the tail current fell by 13% from 0.735 V to 0.665 V. About 7% of that was the tail mirror itself (seen with an ideal 160 uA into the diode) and the rest was drain-voltage pull in the mirrors from the bias block's 20 uA.
- With the tail fed by an ideal 4.2 mA at 0.735 V, the ring alone slows from 0 C to 100 C by 2.1% at tt, 3.7% at ss and 0.5% at ff (code 256). The integral varactor adds to this as the threshold falls, so the slowdown is 1.7% at code 32 and 3.1% at code 479 (tt).

## Fix

- The tail sources run near threshold, at 1.7 uA a fin. In the same DC deck with an ideal reference the tail mirror's supply loss fell from 7% to about 3%. Degeneration or a higher overdrive gave the loss back (see the note on the tail noise).
- The PTAT share of tailref lifts the tail current with temperature. The constant share's own mirrors rise by about 6% from 0 C to 100 C as well.
- The output of tailref is scaled so that the bands keep about the frequencies they had at tt.

The drift in the same exploratory decks, at the band nearest 5.0 GHz at the corner (schematic, code 256):

| Corner | Band | Frequency at the corner | Drift |
|---|---|---|---|
| ss | 20 | 4.86 GHz | -2.1% |
| ff | 22 | 5.30 GHz | +2.8% |

The ring's own slowdown with temperature differs by corner (ss most, ff least), while the PTAT share rises by the same fraction at every corner. The design therefore centres ss and ff about zero and leaves tt near the middle.

## What did not work

A third share was tried that fell as vdd rose, a pMOS copy of (vdd - Vsg)/R taken out of the output diode, so that the tail current would rise at low supply. Its size follows 1/rscale and the pMOS threshold, so it grew at ff and shrank at ss, the opposite of what the ring needs. With 34 kohm the drift was -1.2% at ss (band 16) and +10.3% at ff (band 26); with 136 kohm -3.3% at ss and +1.3% at ff. Without it, and with a larger PTAT share, the spread between ss and ff was the smallest, so the share was dropped.

## vco bench

| Figure | tt | ss | ff |
|---|---|---|---|
| Band and code at 5.0 GHz | 18, 321 | 22, 288 | 15, 348 |
| Drift, 0 C at 0.735 V to 100 C at 0.665 V | +0.73% | -2.67% | +3.46% |
| DAC room, half-range less half a step | 4.17% | 3.62% | 4.07% |
| drift_margin | +3.44% | +0.96% | +0.61% |

These come from the vco bench (schematic, one-bench runs). ss and ff keep the least margin, 0.96% and 0.61%, on opposite sides, so a larger or smaller PTAT share would buy one back only at the other's expense.

## Both diagonals

The drift above was read on one diagonal only, from 0 C at 0.735 V to 100 C at 0.665 V, where the PTAT share's rise cancels most of the supply loss. The vco bench now runs all four extremes of temperature and supply at the 5.0 GHz point and takes the largest excursion between any two of them. On the other diagonal, 0 C at 0.665 V to 100 C at 0.735 V, the two terms add.

With the re-sized ring (600 and 200 fins) on the landed tail, exploratory decks of the vco bench's oscillator gave these figures at band 16 and code 256 (schematic, 2.2 ns runs, % of the mean of the four points):

| Corner | 0 C, 0.665 V | 0 C, 0.735 V | 100 C, 0.665 V | 100 C, 0.735 V | Largest excursion |
|---|---|---|---|---|---|
| tt | 4.481 GHz | 4.748 GHz | 4.792 GHz | 5.061 GHz | 12.2% |
| ss | 4.262 GHz | 4.544 GHz | 4.452 GHz | 4.737 GHz | 10.6% |
| ff | 4.680 GHz | 4.945 GHz | 5.117 GHz | 5.375 GHz | 13.8% |

The first diagonal moved by only 0.9%, -2.0% and 3.4%, but the second one carried the whole excursion. Against a DAC span of about 10% of f, the span would have to be more than twice as large.

### Where the supply term came from

A DC deck of bias, tailref and band bank, with the tail held at 0.40 V at band 16, split the tail current's change from 0.665 V to 0.735 V at 0 C (tt):

| Design | Tail current | tailref output | iband from bias |
|---|---|---|---|
| Landed | +10.6% | +6.5% | +3.8% |
| Band bank regulated to the tail voltage | +6.4% | +6.5% | +3.8% |
| Band bank (to the tail voltage) and tailref regulated | +3.5% | +3.6% | +3.8% |
| Band bank (to its input diode) and tailref regulated | +4.4% | +3.7% | +3.8% |

Every mirror output in the chain had a drain that moved with vdd while its diode's drain did not. The band bank's tail sources were the largest part, because their drain sits at the tail voltage, which hardly moves with vdd. The remaining 3.5% is that of iband, which the bias block delivers.

### Fix

- The band bank's reference source has its drain held by a five-transistor amplifier that drives its gate, and the gate filter follows the amplifier. The drain is held at the voltage of the bank's input diode (about 0.33 V), which like the tail voltage does not follow vdd, so the reference and the tail sources see the same change of source-drain voltage with the supply. Its sink (Nm) then works at a fixed drain voltage too.
- tailref's output pair is regulated the same way, with the diode side held at the band bank's input voltage.
- Each loop has its dominant pole on the amplifier's output (20 pF in the band bank, 30 pF in tailref). A 20 mV step on vdd settled within 300 ns at tt, ss and ff with the fast bypass open and closed (transient decks of bias, tailref and band bank with the tail held by a source, schematic).
- Each amplifier has a weak start-up pull on its output, because with the output at vdd and no current anywhere both inputs sit low and the loop could rest.

### PTAT share

With the supply term gone, the PTAT share overcorrected. The same four-point decks, for each size of the PTAT share, with the regulated mirrors:

| PTAT share | tt | ss | ff |
|---|---|---|---|
| 12 fins (landed) | 5.5% | 3.8% | 7.3% |
| 4 fins | 3.3% | 1.8% | 5.0% |
| 1 fin | 2.0% | 3.0% | 3.5% |
| none | 2.1% | 2.2% | 3.6% |
| none, band bank regulated to its input diode | 2.2% | 3.7% | 3.7% |

Without the share the tail current still rises by about 4% from 0 C to 100 C, which is the rise of iband. The ring at ff speeds up with temperature at a fixed code (2.8% at 0.665 V) while at ss it slows (-0.6%), so any share that helps one corner hurts the other. The PTAT cell and its start-up were removed, and the constant share grew from 8 to 10 fins to keep the output near 9.4 uA.

With the band bank regulated to its input diode, the supply term is 1.7 to 2.2% of f and the temperature term -1.5% at ss and +2.1% at ff, so ss and ff both reach 3.7% on one diagonal each. With the landed integral varactor the DAC span at band 16 was 8.3% at ss against about 9% that twice this drift and one band step need, so the integral varactors and their coupling capacitors grew by 1.2 times, which gave 9.8% at ss and 11.8% at ff at the same band.

### Regulating to the tail voltage failed

The first version held the reference's drain at the tail voltage itself. Its figures are the rows above marked so. In the vco bench at ss, band 2 at code 479 then ran at 5.79 GHz, the frequency of band 31, between 4.09 GHz at band 1 and 4.23 GHz at band 3. Every oscillator deck finds its operating point with the ring held at one instant of its cycle. In the failing deck that operating point left the amplifier off balance, with the reference's drain at 0.58 V, the tail at 0.43 V and the tail gate at 0.21 V against about 0.29 V when running, and the 20 pF and 100 pF on the gate then held it there for microseconds after the ring started. We did not trace why the solver settled there. Through the tail node the tail current also raises the sensed voltage, so the loop holds a second path with the opposite sign, and the held ring makes that path unlike the running one.

The amplifier now senses the input diode, whose voltage does not depend on the ring. In the exploratory decks band 2 at code 479 then ran at 4.121, 4.007 and 4.155 GHz at tt, ss and ff.

## The bias block's share of the supply term

In the sign-off run at commit ecf0d63 the ring at ss drifted 5.65% at the 5.0 GHz band (band 27, code 304), from 5.288 GHz at 0 C and 0.735 V to 5.003 GHz at 100 C and 0.665 V, against a DAC span of 9.31%, so drift_margin was -2.96%. The supply and temperature terms added on the first diagonal, 2.5% and 3.0%.

A DC deck of bias, tailref and band bank at ss, band 27, with the tail held at 0.44 V, gave these currents from 0.665 V to 0.735 V:

| Point | iband from bias | Tail current |
|---|---|---|
| 0 C | +4.1% | +5.4% |
| 100 C | +4.3% | +6.5% |

The regulated mirrors of tailref and the band bank held their own part to about 1.3%. The rest came from the bias block. iband was a pMOS copy (Npo1) of a diode fed by an nMOS copy (Nm1) of the input. Nm1's drain sits at vdd less the pMOS diode's voltage and Npo1's drain at tailref's input diode, so both output drains moved by the whole 70 mV while their diodes did not. Near threshold this moves the current by about 2% a stage at 40 nm. At 80 nm and 160 nm the change was +4.6% and +5.8%, because the longer devices sit deeper in weak inversion.

The fix takes the stage out. The bias block's Nm4 now sinks 22.5 uA straight from tailref's reference node, which the amplifier holds at the band bank's input voltage, so its drain sits within about 20 mV of the input diode's at every supply. tailref takes its amplifier's tail and start-up pull from the bias block's input diode, which became its fifth port. The tail current then changed by +1.4% and +2.3% from 0.665 V to 0.735 V in the same deck.

With the supply term gone, the ring's own temperature term showed. The same DC deck gave -2.1% of tail current from 0 C to 100 C, because iband no longer rose with temperature, and the four drift decks of the vco bench (exploratory, schematic, the ecf0d63 run's 5.0 GHz band and code at each corner) gave a temperature term of -2.8%, -4.8% and -0.7% at tt, ss and ff. The ring slows with temperature at every corner now, so a PTAT share can centre them, which it could not while the supply term had opposite signs on the two diagonals.

The PTAT share is the weak-inversion constant-gm cell of the earlier tail reference, feeding the regulated node, so its output also works at a fixed drain voltage. The constant share went from 25 uA to 22.5 uA to keep the bands in place.

| Design | tt | ss | ff |
|---|---|---|---|
| Sign-off run at ecf0d63 | 2.42% | 5.52% | 2.78% |
| Constant share from the bias block's sink, no PTAT share | 3.22% | 4.85% | 1.64% |
| With a 7-fin PTAT output | 0.84% | 2.98% | 2.51% |
| With an 8-fin PTAT output (committed) | 0.62% | 2.84% | 2.69% |

These are the largest excursion between the four points as a share of their mean (exploratory decks with the ring of ecf0d63, schematic). The first row is the same measurement on the run's own drift decks. The deck at ss, 100 C and 0.665 V found no operating point with KLU until the PTAT cell was in, and did without KLU.

### After the tail noise repair

The band bank's filter resistor later grew from 20 to 80 kohm for the tail noise, and the gate leakage of the tail sources through it lowers the tail current by about 1.2% at ss, 100 C. The PTAT share grew from 8 to 12 fins (16% of the output at tt) to take this up. The same four-point decks then gave 0.44% at tt (band 21), 2.83% at ss (band 23, code 327) and 2.31 to 2.82% at ff (bands 19 to 21), and the vco bench at ss gave drift_pct 2.81% and drift_margin_pct 2.33% (one-bench run at ss). The note on the tail noise of the band bank has the reasons.
