# Planted faults in the circuits

Two faults are planted in the netlists by the sign-off's faults check. Each is a plausible slip in one block's netlist, and each moves a row of the specification well past its limit. The patches are kept in tests/faults and name themselves as deliberate test bugs.

| Fault | Slip | Row | Clean | Faulted |
|---|---|---|---|---|
| filter_resistor_doubled | Rf of the proportional filter written as 4.4 kohm | bandwidth_high (at most 20 MHz) | 13.5 MHz at tt | 33.7 MHz at tt |
| dac_leg_short | leg of DAC bit 5 written as R (15.1 kohm) in place of 2R | dac_monotonic (at most 0) | 0 at tt | 7 at tt |

The faults check reruns each fault's row in a copy with a quarter of the cores, after the whole run. The DAC fault reruns the dac bench, about four CPU-minutes a corner. The filter fault would rerun the model bench at tt, ss and ff, 20 to 25 minutes each alone, which would take CI's sign-off past its time, so it is planted only at a release (release = true). The same holds for the layout fault of the logic's flow, which reruns the whole flow, about 15 minutes on three threads (Control logic, section Verification).

## Filter resistor

The bias holds two copies of the filter resistor, 4.4 kohm in all, to set the pump tail current. Writing that value into the filter itself is an easy slip, because each of the two lines refers to the other. Gm is still set by the bias, so the pulse area on vp per unit timing error, and with it G, rises by 1.7 to 1.9 times over the trim codes. The logic's trim table is fixed, so nothing in the loop takes the extra gain back out.

The model bench fits the pump from the chain deck and reads the filter alone, so the slip reaches the model through pump_area_n20, pump_area_n16 and r_filter. The trim ratios move only a little, because the output mirrors' conductance loads the larger resistor more as cells are added.

| Figure (model bench, schematic) | tt clean | tt faulted | ff clean | ff faulted |
|---|---|---|---|---|
| r_filter | 2.2 kohm | 4.4 kohm | 1.76 kohm | 3.52 kohm |
| G at code 8, N = 20, per MHz/V | 0.00456 | 0.00861 | 0.00718 | 0.0136 |
| trim_high | 2.43 | 2.23 | 2.39 | 2.18 |
| trim_low | 0.345 | 0.344 | 0.364 | 0.363 |
| bw_max_mhz | 13.5 | 33.7 | 17.4 | 48.6 |
| bw_min_mhz | 10.9 | 27.7 | 15.5 | 38.3 |
| peaking_db | 1.03 | 0.36 | 0.83 | 0.37 |
| lock_time_us | 6.2 | 5.9 | 5.4 | 5.3 |

Both the clean and the faulted loop figures were taken with the trim table of the time, codes 8, 8 and 9 (0x8888, 0x8888, 0x9999), before the table was lowered for the vref path. The clean G and trim ratios come from the pump bench's one-bench runs, the clean r_filter is the netlist value at the corner's rscale, and the clean loop figures come from the last sign-off run. The faulted figures come from the model bench on the patched copy at tt and ff, which took 42.6 minutes at tt with its fits in one process and 24.1 minutes at ff with two. The loop stays stable with the doubled gain and locks at every ratio, so lock_time, bandwidth_low and peaking still pass. Only bandwidth_high catches the slip, and it does so at tt and ff with a wide margin. The slow corner was not run with the fault.

## DAC leg

Every leg of the ladder is 30 kohm and every series arm 15.1 kohm. With Rl5 written as 15.1 kohm, bit 5 weighs far more than its share. A nodal model of the ladder with 0.2 kohm switches gave a step of 24 LSB at each of the eight codes where bit 5 sets, and steps of -2 to -11 LSB at the seven codes where it clears (64, 128 and so on to 448). The dac bench at tt agreed, with 7 negative steps and a largest DNL of 23.5 LSB.

| Figure (dac bench, schematic) | tt clean | tt faulted | ss clean | ss faulted | ff clean | ff faulted |
|---|---|---|---|---|---|---|
| nonmonotonic | 0 | 7 | 0 | 7 | 0 | 7 |
| dead_codes | 0 | 7 | 0 | 7 | 0 | 7 |
| dnl_max_lsb | 0.17 | 23.5 | 0.36 | 23.7 | 0.12 | 23.4 |
| ref_source_ohm | 29.2 | 29.2 | 52.0 | 52.0 | 31.2 | 31.2 |
| cpu_minutes | 3.9 | 4.2 | 3.5 | 3.3 | 3.8 | 3.7 |

These are one-bench runs with the junction geometry, the faulted ones on a patched copy of the tree.

With 60 ns holds the faulted bench stopped at ss and ff in its own stillness check, because vi at code 32, after a step of 24 LSB, still moved by 48 uV over the last 10 ns of its hold, and the row had no figure there. The static sweep now holds every code for 120 ns (see the note Static sweep of the DAC), every hold of the faulted sweep passes the check, and nonmonotonic reads 7 at every corner.

The leg of bit 5 was chosen because its error in the nodal model does not depend on the corner and the dac bench takes about four CPU-minutes a corner. A slip on the upper legs gives fewer negative steps, and one on bit 8 gives none at all.
