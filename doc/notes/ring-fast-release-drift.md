# Ring drift after fast is released

## What we saw

With `fast` low the ring runs slower than with `fast` high at the same band and code. We ran the oscillator deck of the model bench (ring, band bank, tail reference, bias, DAC chain, buffers and loads, schematic) at the band near 5.0 GHz with the bypass open and closed, without the 1 Gohm node shunts that the other oscillator decks carry:

| Corner | Band | Bypass open (GHz) | Bypass closed (GHz) | Closed over open |
|---|---|---|---|---|
| tt | 23 | 4.97473 | 4.98646 | +0.236% |
| ss | 27 | 4.97419 | 5.02740 | +1.070% |
| ff | 22 | 4.96493 | 4.97145 | +0.132% |

The band search runs with the bypass closed, so it reads each band fast, and once `fast` falls the ring drifts down over the filter's time constant (8 µs at tt, 11.7 µs at ss). The integral path follows about one DAC code a microsecond at KI = 1, against up to three codes a microsecond at ss. The loop model with this shift (parameter fast_rel) locks late or drops lock: at ss and N = 16 it first locked at 10.83 µs, lost lock at 11.37 µs and ended with error code 7 (model, committed ss set with fast_rel = 0.0068, seed 17, Verilator).

## Cause

The gate leakage of the tail sources and the off-state leakage of the band pull-ups flow into pg and through Rf (80 kohm) only while the bypass is open. In DC decks of bias, tail reference and band bank (band 31, tail held at 0.75 vdd, no node shunts) the current through Rf was 28, 4.4 and 2.5 nA at ss, tt and ff. The pMOS tail sources' gate tunnelling gives 6.3, 3.2 and 2.1 nA of it, and the five 2-fin 20 nm pull-ups of the bands that are on give 21.6, 1.2 and 0.3 nA, most at ss and 100 C.

The 1 Gohm shunts (`.options rshunt=1e9`) that the oscillator decks use for their operating point pull about 7 nA out of pg and the switch nodes, so with them the same comparison reads -0.19%, +0.80% and -0.28%. The model bench therefore runs this pair of decks without the shunts.

The drift rate is the leakage over Cf times the ring's sensitivity to pg, so a smaller Rf shortens the drift but does not slow it.

## Attempts

1. Stacked pull-ups. Two 1-fin 80 nm devices in series in place of each 2-fin 20 nm pull-up cut their leakage about 15 times (1.3 nA at ss, band 31). The gate leakage of the tail sources is left. Closing the bypass raised the tail current by 0.35 to 0.61% at ss (1.00 to 2.26% before), 0.17 to 0.32% at tt and 0.07 to 0.21% at ff over bands 6, 26 and 31 (DC decks), so alone it does not meet the row.
2. Rf of 20 kohm with Cf of 100 pF, the stacked pull-ups kept. The shift falls four times but its rate does not. In the loop model at ss with fast_rel = 0.0009 and tail_tau a quarter of the ss set's, the worst lock over five seeds at each ratio was 10.12 µs (model, Verilator). Not taken.
3. The reference device's gate behind a resistor that carries its own gate leakage, so that Npd's gate sits above pa by the drop that Rf gives the tail gates (Rr of 1.08 kohm a tail fin, switched with band bits 3 and 4, with 2.6 pF across it and a bypass of its own), with the stacked pull-ups. In the oscillator decks without shunts the shift fell to -0.042%, -0.053% and -0.003% at tt, ss and ff. Rr is a few Mohm, and with the decks' 1 Gohm shunts its node read 6% off; without them the operating point failed at ff on 2 of 30 band and bypass points (bands 0, 8, 16, 24 and 31), and the stacked pull-ups alone failed on 5 of 30, where the landed bank starts on all 30. Not landed until the oscillator decks start without the shunts at every corner.

## Status

The circuit is unchanged, and so is the model. A model bench with a fit of the shift (fast_rel, the pair of decks above) and the ring term (faster by fast_rel while `fast` is high, relaxing with tail_tau once it falls) was run at each corner. It fitted +0.236%, +1.070% and +0.132% at tt, ss and ff. At tt and ff the lock runs locked in up to 9.66 and 9.26 µs with no loss of lock over 50 µs, but the lock from 100 MHz off did not lock within 5000 cycles, and at ss the lock at N = 20 with noise off, which picks the budget's band, did not lock, so no ss parameter set could be made. That bench, with its rows on the shift (at most 0.1% either way) and on losses of lock, is not in the sign-off yet, because it stops the model bench at every corner and leaves the logic bench without an ss set.

The same DC decks showed another effect that the model does not carry. With `fast` high, a step from band 15 to band 16 left the tail 63% of the step high 64 ns later at tt, recovering over microseconds, while steps that change fewer bits settled within a few percent (transient of bias, tail reference and band bank with the tail node held). The band search's counts at that step are not checked on transistors.
