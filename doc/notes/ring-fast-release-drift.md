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

4. A replica of the leakage for the reference's gate (landed). Npd's gate sits behind Rr, a copy of Rf with a bypass of its own that closes with fast and 4 pF across it, and Rr carries the leakage of a copy of the gate network on pg: a dummy gate for each tail source, and a copy of each band's pass switch and pull-up on the same band bit, so the copy follows the band as the bank does. The amplifier lowers pa by the drop that Rf gives pg, and the pull-ups and the filter are left as they were.
   - First form, dummies of 80 nm with drain and source at vdd, each with its source's fins over 1.3 (such a gate leaks more than one in saturation, and the two drops matched with 1/1.1, 1/1.35 and 1/1.55 at ss, tt and ff). In DC decks of bias, tail reference and bank (tail held at 0.75 vdd, no node shunts, bands 0, 8, 16, 27 and 31) closing the bypass moved the tail current by -0.030 to +0.064%, against +0.046 to +2.262% before (+0.135 to +0.425% at tt, +0.261 to +2.262% at ss, +0.046 to +0.240% at ff). The model bench's oscillator pair at bands 0, 8, 16, 24 and 31 gave -0.041 to +0.024% with and without the node shunts, every point started, and the model bench at three corners met every model row. In the whole `.ci/run` at commit 7b07484 the quadrature bench's seed 8 at tt found no operating point with KLU or the sparse solver. Its deck started with the old bank, without the dummies, or with the dummies' gates tied to vdd too, so a device with drain, source and bulk on one node was enough to stop it. That run was stopped.
   - Landed form, dummies 800 nm long with the drain at vss, in saturation as the tail sources are. They leak 7.4 to 8.0 times as much a fin as an 80 nm source (ss, tt, ff) and draw 0.13 uA a fin, 41 to 82 uA in all. With each dummy at its source's fins over 7.5 the DC decks above gave -0.008 to +0.017% over the corners and bands, and seed 8's deck started.
   - The replica's gate capacitance charges through Rr, so in the tail step with the bypass open the tail leads by about 20 ns; the fit with a dead time then found -60 ns at ff and failed. That step of microseconds is fitted without a dead time, which moved its time constant by at most 0.4% at any corner.

## Status

Mended by attempt 4. The model bench still fits the shift at each corner from the pair of oscillator decks without node shunts (fast_rel, row tail_fast_shift), the model's ring still carries it, and each lock run is still held 50 µs after the first lock (row lock_hold).

Model bench runs of 2026-12-24 with the landed replica, one at each corner, schematic fits (the committed parameter sets come from them):

| Corner | fast_shift_pct | Worst lock (µs) | Falls of lock | Bandwidth (MHz) | Most peaking (dB) |
|---|---|---|---|---|---|
| tt | -0.013 | 6.84 | 0 | 10.3 to 15.9 | 0.77 |
| ss | -0.007 | 7.08 | 0 | 7.4 to 10.4 | 1.24 |
| ff | -0.017 | 5.98 | 0 | 12.8 to 17.1 | 0.63 |

Every model row was met at every corner and every run locked. Without the shift the search at tt and N = 18 chose band 14 in place of 13, in the trim group of ss's band 15, and the first run gave tt 25.3 MHz at code 11, so that group takes code 9 (design note Loop gains and trim table). On these sets the logic bench failed no case, the planted search fault gave 79 failed cases on a patched copy, and the bring-up tests lock within 10 µs at every ratio and corner.

With fast low the ring now runs faster than before, by about 1% at ss, 0.25% at tt and 0.16% at ff (the first form's oscillator decks without shunts, band 27 at ss: 5.026 against 4.974 GHz), since the drop that slowed it is gone; the model bench's band nearest 5.0 GHz at ss moved from 27 to 26. The whole `.ci/run` at commit 6a373bc on a clean clone ended SIGNOFF PASS after 69 minutes on 8 cores, with the same model figures. The quadrature bench started every seed at tt, ss and ff with the landed form (one-bench runs of 2026-12-24, quad_error 1.75, 1.69 and 1.52 deg).

The same DC decks showed another effect that the model does not carry. With `fast` high, a step from band 15 to band 16 left the tail 63% of the step high 64 ns later at tt, recovering over microseconds, while steps that change fewer bits settled within a few percent (transient of bias, tail reference and band bank with the tail node held). The band search's counts at that step are not checked on transistors.
