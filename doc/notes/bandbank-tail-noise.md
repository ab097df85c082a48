# Tail noise of the band bank

The tail current's noise is read from a short .noise deck of bias, tailref and band bank alone, at the band that gives 5.0 GHz at the corner. The tail node is held at the ring's running tail voltage by a source, whose current a current-controlled voltage source turns into the output. The deck has no KLU. The kit's model cards carry no noise parameters, so flicker noise is the BSIM-CMG default and its level is only indicative.

## What we saw

The review's estimate put the tail sources' own noise at 0.75 to 1.3 ps through the loop, against the 0.5 ps line for tail and bias. The drift repair then made it worse. Its tail sources run near threshold (1.7 uA a fin, 80 nm) to stay in saturation at ss, 100 C and 0.665 V, and there gm/I is highest, so the white noise rose by 1.4 times at ff and 2.6 to 2.9 times at tt and ss.

Short-circuit noise current of the tail, in pA/rtHz (schematic, .noise at the corner's temperature and supply):

| Corner | Design, band | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|---|---|
| tt | first cut, 19 | 3880 | 921 | 105 | 62 | 61 |
| tt | tail reference, 18 | 4460 | 1230 | 204 | 166 | 159 |
| ss | first cut, 31 | 2980 | 548 | 71 | 51 | 50 |
| ss | tail reference, 22 | 4610 | 950 | 170 | 151 | 143 |
| ff | first cut, 18 | 3910 | 1340 | 174 | 79 | 78 |
| ff | tail reference, 15 | 3890 | 1490 | 221 | 111 | 109 |

Below the filter corner (about 80 kHz) the noise of the bias block and tailref reaches the tail, and above it the tail sources' own noise dominates.

## Cause

The noise and the headroom pull against each other. A tail source's white noise current follows its gm, which falls only with a higher overdrive or with degeneration, and both spend the source-drain voltage that the drift repair needs at ss. In DC decks of the bank (tt, band 19 and ss, band 31) the trade looked like this:

- Four times the fins at 80 nm, no degeneration: 125 pA/rtHz white at tt, and 3.5% of supply loss at ss with an ideal reference.
- The same with about 60 mV of source degeneration: 72 pA/rtHz white, but 3.9% of supply loss, and in the oscillator decks at ss (band 31) the drift was 2.3% worse than with six times the fins and none.

## Status

Not repaired. The tail and bias line of the jitter budget is not built, so the effect in ps is not computed here. Ways that keep both the headroom and the noise, such as a regulated drain on the reference diode that lets the sources run at a higher overdrive, are not tried yet.

The band bank's reference source now has its drain regulated, for the drift (see the note on the ring drift and the tail reference). The tail sources still run at 1.7 uA a fin, so this alone does not lower their noise, and the two regulation amplifiers add noise of their own ahead of the gate filter. The noise was not measured again after that change.
