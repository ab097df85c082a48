# DAC reference settling

The integral path changes the DAC code every reference cycle, so vrefh and vrefl must be back within 0.1 LSB of their final value within 4 ns of a code step. The worst steps are the MSB carry (255 to 256) and the full clamp range (32 to 479), each of which moves the ladder current by about 8 uA.

## Failure

With the first dacref, each reference jumped by the ladder current times the follower's own impedance (25 to 52 ohm) and the slow amplifier then pulled it back with a time constant of 40 to 100 ns. We stepped the code 255, 256, 255, 32, 479, 32 with 100 ns holds and took the end of each hold as the final value (exploratory deck of the dac bench's cells, schematic, gear, 5 ps steps). The slowest reference stayed outside 0.1 LSB for 27 ns at tt and for 47 ns at ss, 0.665 V, 0 C with rscale and cscale at 0.8. Its error 4 ns after the step was 100 to 150 uV against a tolerance of about 70 uV.

The error is a quasi-static offset of the follower and not the charge that the leg switches kick into the references. That kick reaches about 1 mV but decays within 1 to 2 ns.

## Attempts

All of these are from the same exploratory deck, schematic, with the worst reference and step.

| Change | Point | Settling | Error at 4 ns |
|---|---|---|---|
| none | tt | 27.3 ns | 101 uV |
| none | ss, 0.665 V, 0 C, RC 0.8 | 47.2 ns | 152 uV |
| amplifier compensation 20 pF to 2 pF | tt | 18.3 ns | 205 uV |
| amplifier compensation 20 pF to 0.5 pF | tt | 6.5 ns | 168 uV |
| sense devices and their sources at 80 nm | tt | 22.7 ns | 98 uV |
| shunts and standing sources at twice the current | tt | 2.1 ns | 35 uV |
| the same | ss, 0.665 V, 0 C, RC 0.8 | 3.0 ns | 58 uV |
| three times the current | ss, 0.665 V, 0 C, RC 0.8 | 2.5 ns | 41 uV |
| three times the current, 40 pF on each reference | ss, 0.665 V, 0 C, RC 0.8 | 2.1 ns | 36 uV |

A faster amplifier makes things worse. It reacts to the switches' kick and then has to unwind its own correction at its own time constant. Longer sense devices raise the follower's inner gain only a little in this kit.

## Fix

The follower's impedance falls with the shunt's gm, so each shunt now has 144 fins and each standing source about 300 uA (180 pMOS fins on vrefh, 120 nMOS fins on vrefl). Each reference carries 40 pF in place of 20 pF, which halves the kick and keeps the follower's faster loop damped. The amplifiers and their 20 pF compensation are unchanged, so their noise stays below a few MHz.

During the change vrefl kept its 20 pF for one run by mistake. At ff it then rang near 600 MHz and took 3.47 ns against 2.08 ns on vrefh (dac bench, one-bench run at ff). With 40 pF it takes 2.97 ns, and part of that ringing remains at ff, which is where the margin is smallest.

## Results

The dac bench steps the code 255, 256, 255, 32, 479, 32 with 100 ns holds and prints ref_settle_ns, the worst over both references and all five steps. A hold whose reference still moves by more than a fifth of the tolerance over its last 10 ns fails the bench. The row dac_ref_settle holds ref_settle_ns to 4 ns. One-bench runs, schematic:

| Corner | ref_settle_ns | vrefh | vrefl | ref_source_ohm | DNL | Power, all four blocks | dacref |
|---|---|---|---|---|---|---|---|
| tt | 1.72 ns | 1.50 ns | 1.72 ns | 15.3 ohm | 0.064 LSB | 0.589 mW | 0.426 mW |
| ss | 1.10 ns | 1.10 ns | 1.06 ns | 14.3 ohm | 0.253 LSB | 0.542 mW | 0.391 mW |
| ff | 2.97 ns | 2.08 ns | 2.97 ns | 19.7 ohm | 0.082 LSB | 0.645 mW | 0.458 mW |

Before the change the same bench gave 29.2 ohm and 0.329 mW at tt, of which dacref took 0.166 mW. The ladder output noise did not move: 24.4 nV/rtHz worst between 1 and 100 MHz, 31.4 at 100 kHz and 17.2 at 10 MHz at tt. The bench now takes 2.3 to 2.7 CPU-minutes a corner.

## Operating point of the step deck

The step deck first started at code 255. At tt, 0.735 V, 0 C with rscale and cscale at 1.2 its operating point failed (timestep too small, trouble with node ibias), while the static sweep at code 0 started. The deck now starts at code 0 like the static sweep and the settling run, goes to code 255 at 2 ns and makes its first measured step at 120 ns. At that point it then gave 1.51 ns on vrefh and 1.70 ns on vrefl (exploratory run of the bench's deck, schematic).

## Range points

The dac bench ran at the 24 corners of the ranges (section DAC bench over the ranges of Crossings of the corner ranges). Every deck started, and ref_settle_ns stayed between 0.98 and 2.97 ns, worst at ff, 0.735 V, 0 C with the passives at 0.8, which is the ff corner.

At ss, 0.665 V, 100 C with the passives at 0.8 the bench found one dead code, the MSB step (255 to 256) at 0.044 LSB. The first references stopped the bench at the same point because hold 32 still moved, and their sweep there put the MSB step at -0.004 LSB. Between codes 255 and 256 vrefl now moves by 55 uV and vrefh by 40 uV, which shifts vi by less than 0.01 LSB, so the references are not the cause. The cause is in the ladder. Each series arm carries R plus a fixed 0.1 kohm for half a switch, and that 0.1 kohm scales with rscale while the switches do not. With the passives at 0.8 and hot, slow switches, the MSB leg comes out light. At the other slow or hot points with the passives at 0.8 the MSB step lies between 0.27 and 0.63 LSB, and with the passives at 1.2 it rises to 1.43 LSB.

Switches of twice the width (96 pMOS and 64 nMOS fins, series arms at R plus 50 ohm) gave no dead code at that point, with a DNL of 0.48 LSB and ref_settle_ns of 2.90 ns (exploratory run of the dac bench on a copy, schematic). At the ff corner the static deck then found no operating point (trouble with node ibias), so that change was not kept.
