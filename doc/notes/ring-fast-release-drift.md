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

The circuit is unchanged. The model bench now fits the shift at each corner from the pair of oscillator decks above (fast_rel, row tail_fast_shift, at most 0.1% either way), and the model's ring runs faster by fast_rel while `fast` is high, relaxing with tail_tau once it falls (model test checks "tail bypass" and "bypass lift decays"). Each lock run is held for 50 µs after the first lock, and row lock_hold counts the falls of the lock flag. A model run that does not lock now leaves its figures unprinted, so their rows fail and the other rows of the corner stand.

Model bench runs of 2026-12-23, one at each corner, schematic fits (the committed parameter sets come from them):

| Corner | fast_shift_pct | Worst lock (µs) | Falls of lock | Runs that did not lock |
|---|---|---|---|---|
| tt | 0.236 | 9.66 | 0 | lock from 100 MHz above |
| ss | 1.070 | 12.51 | 3 at each ratio | quiet and tracking runs at every ratio, N = 20 with the noise off, N = 16 without offsets, lock from 100 MHz below |
| ff | 0.132 | 9.26 | 0 | lock from 100 MHz above |

With these sets the logic bench failed 30 cases, 24 of them at ss and 5 at tt, with the start from 100 MHz above (the drift cases, divider delay, band edge and 2.9% off among them), and three tests of the bring-up code (N = 16 at tt and ss, N = 20 at ss) waited longer than 10 µs for lock. The tests stay in as expected failures. The planted logic fault can no longer be shown by the logic bench, because that row already fails without it.

The same DC decks showed another effect that the model does not carry. With `fast` high, a step from band 15 to band 16 left the tail 63% of the step high 64 ns later at tt, recovering over microseconds, while steps that change fewer bits settled within a few percent (transient of bias, tail reference and band bank with the tail node held). The band search's counts at that step are not checked on transistors.
