# A stiff vref for the proportional filter

Every pump pulse returns through the filter resistor into vref, and the ring's proportional varactor sees vp against ground, so whatever vref does after a pulse adds to the pulse's own correction. The class-A buffer of before sank only 40 µA and recovered over some 27 ns, which made the proportional gain 1.7 to 1.9 times the pump's G (note vref adds to the proportional gain). vref must therefore source and sink the pump's whole current and recover well inside a reference cycle.

## Circuit

vref is now a flipped follower with a slow amplifier around it, the same arrangement as the DAC references (note DAC reference buffers).

| Device | Role | Size | Current at rest |
|---|---|---|---|
| Nrs | nMOS common-gate sense, source on vref | 128 fins | 40 µA |
| Nrc | pMOS sense current from pb | 24 fins | 40 µA |
| Nrh | pMOS shunt from vdd into vref, gate on the sense drain | 400 fins | about 450 µA |
| Nrk, Nm3 | nMOS standing sink from ibias | 164 + 16 fins | 450 µA |
| Nrn1, Nrn2, Nrl1, Nrl2 | amplifier, vmid against vref, output on the sense gate | as before | 5 µA a side |
| Crg | amplifier compensation | 20 pF | |
| Cref | output capacitance | 30 pF | |

The shunt hangs from vdd, so it sources anything from nearly zero (the pump driving its whole current into vref) to the standing sink plus the pump's current (the pump drawing it out). The standing sink of 450 µA lies above the 380 µA of the pump's tail at code 15. The follower's own loop runs through the sense device and the shunt and sets the impedance. The amplifier only moves the sense gate until vref equals vmid, and its 20 pF holds it near 1 MHz. The buffer draws about 0.5 mA, 0.35 mW at tt.

## Figures

Exploratory decks of the bias block and the filter, with 0.5 pF on vp for the ring's varactor and the pump's drains (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| vref at rest, vmid | 344.5, 350.0 mV | 324.5, 332.5 mV | 363.8, 367.5 mV |
| follower loop gain at 10 MHz | 24 | 12 | 67 |
| unity-gain frequency of the follower's loop | 251 MHz | 126 MHz | 562 MHz |
| phase margin | 80° | 87° | 51° |
| largest impedance of vref up to 10 GHz | 21 Ω | 37 Ω | 14 Ω |
| vref's excursion for ±400 µA, 1 ns into vp | +3.5, −3.8 mV | +3.9, −4.2 mV | +3.0, −2.8 mV |
| one pulse's correction over the filter's alone | 1.008, 1.010 | 1.011, 1.012 | 1.005, 1.006 |

The loop gain is read as the impedance of vref with the shunt's gate held at its operating point (a 1 H choke and 1 F to vss) over the impedance with the loop closed, less one. The last row is the vp deflection over one reference cycle, with vref as it moves, over vp less vref, for a +400 µA and a −400 µA pulse. The model bench measures the same ratio on its own vref deck with 80 µA (prop_ratio).

The lowest unity-gain frequency, 126 MHz at ss, is six times the highest loop bandwidth of 20 MHz. The follower leaves vref 3.7 to 8 mV below vmid, which the amplifier's low gain leaves uncorrected and which moves the varactor's bias by as much.

## Output capacitance

With 20 pF on vref the follower's unity-gain frequency was 178 MHz at ss, but at ff its phase margin was 45° and the pulse response rang near 800 MHz (a droop of 0.5 mV within the 1 ns pulse and an undershoot of 0.47 mV after it). A resistor of 8 Ω in series with Cref raised the margin at ff to 69°, but it added a step of the pump's current times 8 Ω at each edge of the pulse, which the two-state model of vref in the loop model cannot follow. Cref of 30 pF without the resistor gives 51° at ff and still 126 MHz at ss.

## The vref fit

The model's vref is two states, the reference capacitance and the buffer's output current, with a conductance and an integral gain (note vref, the DAC's bow and the pump's headroom in the model). Its fit started from a class-A recovery of about 10 ns and 10 MHz and could reach no more than a factor of 400 from that, so it ran out of range on the follower, whose ringing needs an integral gain near 5e8 S/s. The fit now starts from three recoveries (10 ns and 10 MHz, 1 ns and 100 MHz, 0.2 ns and 1 GHz) and keeps the best. At tt and ss the best fit then lies within a tenth of the largest excursion, as before.

At ff the follower rings within the pulse and two states cannot follow it within a tenth of the excursion (32% off at best). The ring sees vref only as its area over each cycle, so a fit whose area over every reference cycle lies within a hundredth of the pulse's own area on vp is accepted. At ff that holds, and the fit gives 10.4 pF, 88 mS and 9.3e5 S/s (vref deck alone, schematic).
