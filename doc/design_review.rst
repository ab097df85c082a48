Design review
=============

The plan was read by reviewers who had no part in it and had only the requirements and the plan. Each fault below comes with a failing case, worked step by step. The plan was fixed before design work started, and no limit of the specification was eased. A second reading of the plan added the cases R2-1 to R2-3. The last column names the run or test that shows the fault gone, or says plainly that it is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Counting the divided clock over 64 reference cycles resolves only 1.56%, so at ss the chosen band can sit 2.9% from 5.0 GHz while the DAC reaches 1.76%. The integrator clamps, the search repeats with the same counts, and no error is raised.
     - serious
     - A gated ripple counter on the divide-by-2 output (0.2% a count), the nearer of the last two bands kept, one band toward a clamp and back to acquisition, and a failure code when an end band clamps outward. After the binary search the logic steps one band at a time until a band reads on the other side of the target, because each count leaned toward the band counted before it while the tail settled (159 ns at ss against a 64 ns wait), and each count holds the DAC at codes 479 and 32 for half the gate each, so it reads the band at the middle of the DAC's span (design note Band search and the tail's lag).
     - counter bench rows ``band_count`` and ``band_hold`` (known frequency counted exactly, count held after the gate closes). The band search's RTL testbench keeps the nearer band for a target 2.9% above a band and for every target between the counts of bands 9 and 12, in Icarus and Verilator. It also sweeps targets with a tail that lags by 160 ns, which the search without the walk fails at 29 targets. The logic bench (model around pllctl, Icarus and Verilator) locks with the target at a band edge and 2.9% from a band, and gives the failure code when no band reaches the target. The band search keeps an end band within a 32nd of the target, which the DAC reaches. The model bench's lock time covers every ratio at each corner.
   * - DR2
     - A DAC spanning 0 to vdd against a buffer that follows 0.15 to 0.50 V leaves codes 0 to 115 and 385 to 511 dead at 0.665 V, and the range figures would be read at vi values the loop cannot make.
     - serious
     - R-2R between vrefl and vrefh inside the buffer's range. The vco bench drives vi through dac and dacbuf at the clamp codes.
     - dac bench rows ``dac_dead_codes`` and ``dac_monotonic`` at every corner; vco bench range figures taken through the DAC. The planted fault tests/faults/dac_leg_short.patch (the leg of bit 5 written as R) gives 7 negative steps against 0 at tt, so ``dac_monotonic`` fails (dac bench at tt on a patched copy, schematic).
   * - DR3
     - At ff and 4.0 GHz, D of 140 ps less a 30 ps reset pulse leaves a silent window of 110 ps each side, narrower than half the 250 ps ring period, so for some divider delays no lock point lies inside and the PFD fires every cycle.
     - serious
     - The effective window, D less the reset pulse, measured as the largest error that gives no filtered pulse, budgeted at Da + 150 ps or more.
     - pfd bench figures ``da_eff_ps`` and ``d_eff_ps`` (reset pulse included) and row ``pfd_window_margin``, in the sign-off run. One-bench runs give Da 28.9, 46.0 and 21.7 ps, D 295.6, 423.4 and 235.1 ps and a margin of 114.7, 224.3 and 62.4 ps at tt, ss and ff.
   * - DR4
     - At ss and N = 16 the lock points lie at -235 and +15 ps with a window of 210 ps. The sampler pulls toward -235 ps while the charge pump pushes back, and the integrator holds the standoff.
     - serious
     - Acquire with the pump off and the narrow window Da, then widen to D and start the pump, with the effective D at least Da + T/2 at 4.0 GHz.
     - pfd bench row ``pfd_window_margin`` (sign-off run, met at every corner in one-bench runs). The logic bench sweeps the divider delay over a whole ring period in eight steps at N = 16 with the tt, ss and ff parameter sets, and every step locks (model).
   * - DR5
     - A filtered up pulse from ref + 140 to ref + 300 ps is never sampled by a reference-clocked flop, so the integrator sees one sign and lock is declared while the PFD fires.
     - serious
     - Sticky up and dn flags set by each filtered pulse, two synchronising flops in the logic, cleared after reading. The charge pump keeps the raw pulses.
     - pfd bench row ``pfd_flag_min`` (the narrowest filtered pulse sets its flag), in the sign-off run and met at every corner in one-bench runs. The logic bench case with PFD pulses between clock edges passes (model).
   * - DR6
     - A realistic charge pump moves f by 3 to 5%, far below the third of the excess error a cycle that the dead-zone loop needs, so it limit-cycles by 0.5 to 2 ns.
     - moderate
     - A one-cycle kick KP (up - dn) at the modulator input beside KF.
     - RTL test of the kick. The logic bench locks from 100 MHz slow and 100 MHz fast with the tt parameter set (model). The model bench starts 100 MHz off either side with the band forced at every corner and prints ``lock_time_100mhz_slow_us`` and ``lock_time_100mhz_fast_us``: 3.45 and 8.01 µs at tt, 2.73 and 13.36 µs at ss and 2.96 and 7.78 µs at ff in the sign-off run at commit ecf0d63 (model with the schematic fits with junctions, KF of 4, noise on). The loop goes quiet from either side at every corner. From 100 MHz fast at ss it takes longer than the 10 µs of a lock from reset, because the DAC's span in frequency is smallest there; no row holds this case.
   * - DR7
     - At ff, 5.0 GHz needs a strongly starved ring that swings about 0.46 V around 0.23 V, while a plain inverter trips near 0.37 V, so duty falls to about 29%.
     - serious
     - The first inverter of qbuf and auxbuf AC-coupled and self-biased at its own trip point.
     - vco bench rows ``vco_duty_low`` and ``vco_duty_high`` at the band and code that give 5.0 GHz, read once the self-biased inputs have settled: 49.99 to 50.02% at tt, 50.37 to 50.45% at ss and 49.71 to 49.72% at ff, in the sign-off configuration. Over 30 seeds of threshold mismatch the quad bench reads 49.34 to 50.72% at tt, 49.72 to 51.20% at ss and 49.09 to 50.43% at ff on the four quadrature pins (sign-off run, with the tail reference) (rows ``duty_low`` and ``duty_high``, met).
   * - DR8
     - A band-keyed trim cannot see Kpd moving 0.2 to 1.5 V/rad or R moving 20%, so G spreads from 0.18 to 0.50.
     - serious
     - G = 0.25 nominal, 0.17 to 0.33 after trim, from H(z) = G/(z - 1 + G). The pump tail comes from a constant-gm reference on copies of R, so Gm R holds, and the trim reaches more than 4:1 by pump cells and share attenuation.
     - pump bench rows ``pump_r_spread_low`` and ``pump_r_spread_high`` at tt (-2.5% and +3.9%, met), and ``pump_gain_n20``, ``pump_gain_n16`` and ``pump_trim_reach`` at every corner: G at code 8 from 0.141 (ss, N = 20) to 0.561 (ff, N = 16), inside the reach of 0.11 to 0.68, and a reach of 6.6 to 7.0 (met). Model bench rows ``bandwidth_low`` and ``bandwidth_high`` over N = 16, 18 and 20: 11.0 to 13.7, 7.5 to 9.0 and 14.9 to 17.4 MHz at tt, ss and ff (one-bench runs, schematic fits, model with noise on, met). One trim code serves every corner since the tail reference put them in one band group, so G spreads 1.84:1. These bandwidths were taken with the trim table 0x8888, 0x8888, 0x9999 and without vref's recovery in the model. vref raises the proportional gain 1.7 to 1.9 times, and the table is now 0x3333, 0x4444, 0x5555, for which model runs on that run's fits gave 7.4 to 18.7 MHz over the three corners (model runs, not a model bench run). The planted fault tests/faults/filter_resistor_doubled.patch (the filter resistor written as 4.4 kohm) gives a ``bw_max`` of 33.7 MHz at tt and 48.6 MHz at ff against 13.5 and 17.4 MHz clean, so ``bandwidth_high`` fails (model bench one-bench runs on patched copies, with the trim table of the time). It is planted only at a release, because three model bench reruns would take CI's sign-off past its time.
   * - DR9
     - A noiseless run sees 2.4 times the comparator gain of a 1.5 ps rms run, so the integral zero moves up and peaking reaches 2 to 3.5 dB.
     - serious
     - KI sized for the smallest phase-error rms at any corner, and peaking measured with seeded noise on.
     - KI = 1 puts the integral zero below a tenth of the bandwidth at the model's phase-error rms. The integrator now accumulates in 9.8 bits and KI counts 1/256 code a decision, half the former least step. The model bench measures bandwidth and peaking with seeded noise on at every corner and prints the rms it ran with. With KI in 1/128 code it gave a least rms of 0.68, 0.75 and 0.66 ps and worst peaking of 1.05, 1.54 and 0.81 dB at tt, ss and ff (one-bench runs, model), so ss at N = 18 missed the 1.5 dB row (listed). With KI in 1/256 code, the trim table 0x3333, 0x4444, 0x5555 and vref in the model, model runs on the last sign-off run's fits gave at most 0.92, 1.12 and 0.74 dB (model runs, not a model bench run), and the model bench gave at most 1.07, 1.35 and 0.76 dB at a least rms of 0.76, 0.84 and 0.71 ps at tt, ss and ff (one-bench runs at commit c3adcb4, model, noise on), inside the 1.5 dB row.
   * - DR10
     - 7 mA of tail mirrored about 350 times from 20 uA carries the reference device's noise, 1.6 to 3.2 ps after the loop.
     - serious
     - The gate of the tail mirror filtered below 100 kHz, and a tail and bias line in the jitter budget.
     - The filter is in the band bank. The budget's tail and bias line from .noise is 0.32, 0.28 and 0.37 ps at tt, ss and ff against its 0.5 ps line, and the total 0.72, 0.78 and 0.74 ps (model bench of the sign-off run at commit 8b0d564, estimate), since the band switches were sized to the square of their weight and the gate filter's corner moved to 20 kHz (R6-10).
   * - DR11
     - The simulation cost was stated at half its measured value, so the whole loop on transistors would overrun the run limit in CI.
     - serious
     - Cost restated at 25 us a device a point; the loop shown by a settling run and a ten-cycle run, each with its minutes set.
     - Every bench prints ``run_minutes``. The loop and cycles benches run in the sign-off configuration with 60 minutes each; in one-bench runs, with four to seven other simulations on the machine, the settling run took 26.3, 23.8 and 27.6 minutes and the ten-cycle run 28.0, 26.5 and 28.9 minutes at tt, ss and ff.
   * - DR12
     - At 1 degree rms the worst of 30 seeds passes 3 degrees with only 78% probability.
     - moderate
     - Mismatch budget of 0.7 degree rms at 5.0 GHz. qbuf's first inverter is three times larger and its second twice, and each auxbuf's first inverter grew by the same factor, so every ring node carries the same load.
     - quad bench, 30 seeds: worst spacing error 1.75, 1.75 and 1.63 degrees and 0.59, 0.61 and 0.57 degree rms at tt, ss and ff (sign-off run at commit 8b0d564, schematic), inside the budget.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The DAC reaches 0.8 band step each way and the nearest band can be 0.5 step off, which leaves 0.9% for drift. A lock at 0 C and 0.735 V that moves to 100 C and 0.665 V clamps the integrator and hops a band during traffic.
     - serious
     - The DAC's half-range must cover half a band step plus the ring's drift over temperature and supply.
     - vco bench row ``drift_margin``: with the tail reference of R3-2 the drift is +0.73% against 4.17% of room at tt (margin +3.44%), -2.67% against 3.62% at ss (margin +0.96%) and +3.46% against 4.07% at ff (margin +0.61%), one-bench runs. In the last sign-off run the logic-bench case that drifts between the extremes after lock held without a hop at tt and ss and hopped at ff, because the varactor's curvature left the DAC less reach below the lock code than above it. The preset and search code is now 324 with KP of 16, and the model bench fits the drift through the DAC at that code. A scratch run of the logic bench with those drift figures (+0.42, -3.18 and +3.51% at tt, ss and ff, schematic decks at code 324) held the drift without a hop at every corner, with 4.5, 0.5 and 0.6% of room left at the clamp (model, Icarus and Verilator). With the parameter sets generated from the model bench at commit c3adcb4 (drift +0.42, -3.18 and +3.51%) and the trim table 0x3333, 0x4444 and 0x5555, the logic bench passes every case, the drift at every corner included (logic bench, one-bench run, failures 0).
   * - R2-2
     - A tail-gate filter below 100 kHz needs about 6.7 us to settle to half a band step, far beyond the 0.1 us allowed before the band search.
     - serious
     - A ``fast`` input of the bandbank bypasses the filter resistor during start-up, band search and hops, and is released before phase acquisition.
     - The bypass is in the bandbank. The sequencer holds fast high from the start (24 cycles for a gate that starts discharged) through the search, frequency acquisition and each hop, and releases it 64 cycles before phase acquisition (sequencer RTL testbench). The logic-bench case with the tail gate starting discharged locks (model, gate time constants from the model bench's tail deck). The planted fault tests/faults/search_fast_released.patch leaves fast low during the band search, and the logic bench on a patched copy then fails 79 cases against none on the clean logic, so ``logic_bench`` fails.
   * - R2-3
     - The search tries bands up to about 5.6 GHz at ss and acquisition can overshoot, so a counter or divider rated only for 5.0 GHz misses edges and the fast band reads slow.
     - serious
     - The divide-by-2, the 2/3 chain and the band counter are rated at each corner to the ring's highest frequency over all bands and controls.
     - counter bench rows ``div_fmax_tt``, ``div_fmax_ss`` and ``div_fmax_ff`` and the counter's own three, at 1.2 times the ring's highest frequency (6.0 GHz measured at tt), met at every corner: the dividers and counter work up to 9.36, 8.64 and 10.8 GHz at tt, ss and ff, the highest points tried.

Review of the first loop's circuits
-----------------------------------

The first-cut circuits, benches and notes were read again with three short runs of one block each, timing runs of the settling deck and the whole pll, and the loop's own runs at tt, ss and ff. The sampled-loop bandwidths were recomputed from H(z) = G/(z - 1 + G).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - G at trim code 8 and N = 20 was 0.26, 0.12 and 0.48 at tt, ss and ff against a trim of 0.67 to 1.29. With the window counted in ring periods G also grows by about 1.25 from N = 20 to N = 16, and a tail of 0.2 vdd/R made Gm R follow vdd/T. About 5:1 of trim was needed and 1.94:1 was there.
     - serious
     - The pump tail comes from a constant-gm reference, 8:1 on two copies of the filter resistor. The trim switches whole pump cells (four fixed, 1.25, 2.5 and 5 more) and a second share capacitance, for a reach of 6.6 to 7.0.
     - pump bench rows ``pump_gain_n20``, ``pump_gain_n16`` and ``pump_trim_reach`` at every corner (met). Model bench bandwidth at every ratio and corner: 7.5 to 17.4 MHz (one-bench runs, model, met, trim table 0x8888, 0x8888, 0x9999). The pump's charge also lifts vref, which the ring sees, so the proportional gain is 1.7 to 1.9 times the pump's G. The trim table is now 0x3333, 0x4444, 0x5555 for that path, and model runs with vref in the model on the last sign-off run's fits gave 7.4 to 18.7 MHz (model runs, not a model bench run).
   * - R3-2
     - At tt the ring drifts -7.3% from 0 C at 0.735 V to 100 C at 0.665 V at a fixed band and code, against 4.4% of DAC room, so the integrator clamps and the sequencer hops a band during traffic.
     - serious
     - Most of the drift was the supply, through tail sources at the edge of saturation. The tail sources first ran near threshold at twice the ring's length, with a PTAT share in a new block, tailref. Since the review of the landed design (R7-1) both tail mirrors are regulated (the band bank's reference source and tailref's output pair hold their drains at the voltage of their outputs), the bias block sinks tailref's constant share from its regulated node, and a PTAT share centres the temperature term between ss and ff.
     - vco bench row ``drift_margin`` at every corner, with the drift taken as the largest excursion between the four extremes (R7-1): +8.27%, +2.52% and +3.62% at tt, ss and ff (sign-off run at commit 5ce7237, schematic). Logic bench drift cases on both diagonals at every ratio and corner.
   * - R3-3
     - The held slope is 12, 21 and 36 mV/ps at ss, tt and ff, and the weak-inversion pair stayed linear within 10% for only about +-1.1 nVt, +-0.9 ps at ff. In lock the phase error is 0.5 to 1 ps rms, so the proportional gain fell with the jitter.
     - serious
     - The held differential is shared onto the pump's input capacitors inside the window, about 4.3 to 5.1:1 at code 8, ahead of a weak-inversion pair with Gm raised by the same factor.
     - pump bench row ``pump_linear`` at every corner: 5.06, 4.70 and 4.48 ps at tt, ss and ff at the trimmed code, worse of N = 20 and 16 (met). Model bench peaking with noise on: worst 1.05, 1.54 and 0.81 dB at tt, ss and ff (one-bench runs, model; ss misses, listed).
   * - R3-4
     - .noise of the band bank at tt gave 59 pA/rtHz white and 2.5 nA/rtHz at 10 kHz from the base and largest band sources, 0.75 to 1.3 ps through the loop against the 0.5 ps line.
     - moderate
     - The band switches, whose channel noise sat unfiltered on each source's gate and gave most of the line, are sized to the square of their weight (4 to 512 fins), and the gate filter's resistor grew to 80 kohm for a 20 kHz corner. The sources still run near threshold for the drift's headroom; their own noise is now less than half of a line within its budget (design note on the band bank's tail noise).
     - Jitter budget (Python, estimate): tail and bias line 0.32, 0.28 and 0.37 ps at tt, ss and ff against 0.5 ps (model bench of the sign-off run at commit 8b0d564).
   * - R3-5
     - A 60 kohm ladder gives 31 to 38.5 nV/rtHz, 0.57 to 0.96 ps through the loop against a 0.3 ps line.
     - moderate
     - A 15 kohm ladder from references buffered by dacref. The ladder output reads 17.2 and 20.9 nV/rtHz at 10 MHz at tt and ss, and up to 24.4 and 27.2 nV/rtHz at 1 MHz, where the buffers' amplifiers add to it.
     - dac bench figures noise_nv_per_rthz and noise_10m_nv_per_rthz. The jitter budget's DAC line was 0.60 and 0.78 ps at tt and ss with the 60 kohm ladder (estimate); with the 15 kohm ladder it comes from the model bench in the sign-off run.
   * - R3-6
     - The counter bench counted 20 of 640 counts, the pump bench ran only at N = 20, and the varactor gates were biased straight from vdd.
     - moderate
     - Pump bench at N = 16 and 20. Varactor gate bias from a node filtered at 25 MHz inside the ring. The full count is not built yet.
     - pump rows at both ratios (met); vco bench after the gate filter (0.004% of frequency at tt). The counter bench counts the full 640 and row ``band_bits`` checks that every counter bit toggles.
   * - R3-7
     - The settling deck ran at 77 to 145 s a simulated ns and the whole pll failed its operating point, so neither loop run finished.
     - serious
     - KLU in every transient deck, 2 to 3 ps steps, the kit's CDL flip-flops in the two loop runs only, short shared ring fits, and source stepping alone for the operating point.
     - run_minutes of every bench in the sign-off run at every corner; every transient deck uses KLU and a 2 to 4 ps maximum step, or says in its code why not.
   * - R3-8
     - The ten-cycle run started with one reference edge in reset and the divider 4 ns ahead of the reference, so dn stayed on, and its preset came from probes with the reference held low, about 3 MHz off. Every held sample lay beyond the linear range.
     - serious
     - Reset for two reference edges; the PFD hold of R5-1 to R5-3; the divider's latches started in one state and the first reference edge placed ahead of the first divided edge; the preset from a probe with the reference and the detector running.
     - cycles bench rows ``lock_count`` and ``lock_sign`` at every corner (met): count error 0 and correction sign 1 at tt, ss and ff, from 10.5, 14.5 and 6.9 ps off the detector's zero to 1.4, 1.2 and -4.0 ps, with hold released 62 ps after the falling reference edge (one-bench runs, schematic, ptrim from the pump bench's trim law). The bench now takes ptrim from the logic's trim table at N = 20 and the band found, code 5, and has not run with it yet.
   * - R3-9
     - The settling run gave lock_error 6.16 ps at tt and 9.04 ps at ss: the saturated pump slewed the pull-in at about 1.2 ps a cycle, and a preset about 1.5 MHz off left a standing error that a 60 kHz integral step removed only slowly.
     - serious
     - The linear pump of R3-3, a preset from the operating points of the DAC codes around it, and the integral step and start sized from the pump's full scale.
     - loop bench rows ``lock_tt``, ``lock`` and ``lock_start`` at every corner (met): 1.26, 1.46 and 1.31 ps over the last 40 of 62 cycles from starts of 27.4, 30.6 and 24.4 ps at tt, ss and ff, inside 5 ps after 7 to 8 cycles, with a 27 to 29 kHz integral step (one-bench runs, schematic with a fitted behavioural ring, ptrim from the pump bench's trim law). The bench now takes ptrim from the logic's trim table at N = 20 and the band found, code 5, and has not run with it yet.
   * - R3-10
     - At ff both operating-point starts of the oscillator decks failed at the self-biased input of an auxiliary buffer, and a zero-state start left tap0 swinging 0.1 V after 3 ns.
     - serious
     - The ring is held at one instant of its cycle with every varactor gate, buffer input and first-inverter output preset where the running ring puts it, and the point is found by source stepping.
     - vco, loop and cycles benches at ff in the sign-off configuration: the oscillator range rows are met at ff, the settling run locks (1.31 ps) and the ten-cycle run counts and corrects right there (one-bench runs). The settling deck's step collapses at ff with trap at 3 ps, so that run takes trap at 2.5 ps.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - At ff +-3 ps is +-108 mV held against +-32 mV for a weak-inversion pair, and degeneration that keeps Gm R drops about 96 mV a side at ss, where the pMOS tail was already within 0.1 V of 0.665 V.
     - serious
     - The attenuation is a charge share inside the window, with no bias of its own: the share capacitors are shorted to each other between windows, so they keep the hold nodes' common mode, and the pair runs at half the former current density.
     - pump bench rows ``pump_linear`` and ``pump_tail_headroom`` at every corner (62 to 66 mV over saturation, met).
   * - R4-2
     - Four times the tail of a linearised pair moves its Gm by only 1.28, so ff at N = 16 is left at G = 0.44.
     - serious
     - The trim switches whole pump cells at a fixed current density and the share attenuation, never the tail alone.
     - pump bench row ``pump_trim_reach`` (6.6 to 7.0, met). Model bench bandwidth at every ratio after trim.
   * - R4-3
     - A pair 10% compressed at 3 ps corrects at most 0.87 ps a cycle at G = 0.17, so from 20 ps it needs 18 cycles to pass below 5 ps.
     - serious
     - The settling run lasts 62 reference cycles after release and judges the last 40.
     - loop bench rows ``lock_start`` and ``lock`` at every corner.
   * - R4-4
     - 220 ns in 30 minutes needs 8.2 s a ns, and the measured factors gave 7.7 to 24.
     - serious
     - The measured levers of R3-7. The settling deck runs at 3.3 to 5.2 s a simulated ns at tt.
     - run_minutes of loop and cycles at every corner.
   * - R4-5
     - A 15 kohm ladder still misses a 0.3 ps line and needs references below 90 ohm for monotonicity.
     - moderate
     - DAC line of 0.45 ps, buffered references below 90 ohm, 1.2 mW for them. dacref gives 26, 52 and 22 ohm at tt, ss and ff for 0.17 mW at tt.
     - dac row dac_ref_source (met at tt, ss and ff) and dac_monotonic. The budget's DAC line comes from the model bench in the sign-off run.

Review of the PFD hold
----------------------

The hold added to the PFD for a wrong start of the ten-cycle run was read again before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - Hold released on the rising reference edge falls about 70 ps after it, before a divided edge that trails by more than that. The PFD then sees the divided edge first, and dn runs for about 3.6 ns every cycle.
     - serious
     - Hold is released on the falling reference edge, which lies 2 ns from both rising edges in lock.
     - pfd bench row ``pfd_hold_start`` at tt (released with the divided edge 120 ps late, then 70 ps early); the RTL testbench checks that hold falls only on a falling edge; the logic bench cases with the divided edge 120 ps late and 70 ps early at release, and with a divided edge before the first reference edge, lock (model).
   * - R5-2
     - The divider runs before the first reference edge and sets dnflag. Hold does not reach the flags and clear is low in reset, so the first read applies -KF and an 8-code kick, about 7 ps of phase, held for the 37 cycles that KI needs.
     - serious
     - Hold is asserted from rst_n with no clock and clears the flags inside the PFD. Clear is high while rst_n is low or hold is high.
     - RTL testbench (flags set in reset and before release are never read); pfd bench row ``pfd_hold_start`` (a flag set before hold is cleared by hold alone, with clear low). The ten-cycle run with the hold counts every divided cycle at tt, ss and ff, and hold falls 62 ps after the falling reference edge that releases it (cycles bench, one-bench runs).
   * - R5-3
     - One extra divided edge in lock sets dn, and every later divided edge sets it again after the reset, pushing against the sampler. Lock is never declared.
     - serious
     - A flag read while locked pulses hold for one reference cycle together with clear.
     - RTL testbench (with locked high a read holds for exactly one period, with clear high throughout). The logic bench case with one extra divided edge after lock recovers (model, pllctl with its lock detector).

Review of the landed design
---------------------------

The landed design was read again as a whole, block netlists, benches, logic, model and budget, with one run of the oscillator deck with junction geometry. The changed plan was then read once more (R7-1 to R7-5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - No transistor carried junction geometry, so every source and drain junction was simulated at zero capacitance. With per-fin geometry on every device, band 31 at code 479 fell from 6.00 to 4.45 GHz at tt, 5.66 to 4.15 GHz at ss and 6.24 to 4.74 GHz at ff, so range_high failed at every corner.
     - serious
     - Every device in spice/ carries ASEJ, ADEJ, PSEJ and PDEJ from its fin count (6.5 nm by 27 nm a fin, full perimeter, design note Junction geometry), every bench deck and the kit's flip-flops are stamped with the same rule, and the ring is re-sized for range (design note Ring re-sized for junctions).
     - tests/test_junction.py on every device of spice/; every bench of the sign-off run on the schematic with junctions (commit ecf0d63). The vco bench gives band 0 at code 32 at 3.39, 3.38 and 3.41 GHz and band 31 at code 479 at 5.82, 5.41 and 5.98 GHz at tt, ss and ff, with 80.7 to 82.9% band overlap (rows range_low, range_high and band_overlap met). The pfd, counter, pump and dac rows hold at every corner with no other change of size than the PFD's narrow chain (100 nm gates).
   * - R6-2
     - The comparator decides after the share, so its offset reaches the ring divided by the share (about 14.5 at the trim codes in use): 2.6, 4.6 and 1.5 ps sigma at tt, ss and ff, and a reference spur near -35 dBc at three sigma at ss.
     - serious
     - The comparator strobes on the hold nodes 40 to 60 ps after the reference edge, before the share, and a latch passes its decision to cmp as the strobe falls; the pump window starts one ring period later. The model takes the comparator's offset at the held differential.
     - pump bench: the comparator's zero is 5.1 to 5.2 mV sigma at the held node, 0.21, 0.36 and 0.12 ps at the ring at tt, ss and ff (one-bench runs at commit d01b155, 30 seeds); row cmp_offset_mv met at every corner in the sign-off run at commit 8b0d564.
   * - R6-3
     - vref is a class-A buffer that sinks 40 uA against about 305 uA of pump tail. R·Cref puts a pole and zero inside the loop bandwidth and the proportional gain comes out 1.7 to 1.9 times the pump's G.
     - serious
     - vref is a flipped follower with a pMOS shunt and a 450 uA standing sink, so it sources and sinks the pump's whole current with its own loop at 126 to 562 MHz; the amplifier only trims the follower's offset. The trim table was refitted after it (R7-5).
     - model bench row prop_ratio: 1.009, 1.013 and 1.005 at tt, ss and ff (sign-off run at commit 8b0d564, schematic decks of bias and filter).
   * - R6-4
     - The drift case ran at one ratio and one placement. At ss and N = 16 both off-centre placements hopped a band during the drift.
     - serious
     - Drift cases on both diagonals at N = 16, 18 and 20 with the target at both edges of its band and at 5.0 GHz, at every corner's parameters; a case that fails stays in as a listed miss.
     - logic bench drift cases (model, Verilator and Icarus). Every case at tt and ff holds; at ss the nine cases on the first diagonal hop a band, because the ring drifts 5.65% there (listed under logic_bench and drift_margin).
   * - R6-5
     - Acquisition had no time-out, and a KP that limit-cycles kept the logic busy with error 0.
     - serious
     - An acquisition counter of 4000 reference cycles over FREQ, SETTLE and PHASE ends them with error code 7 and FAIL; it is cleared on lock and not on a band hop.
     - sequencer testbench case; logic bench case acquisition_timeout, which jumps the ring's phase a quarter reference period every 200 cycles after the search at the reset gains, so lock (288 quiet cycles) never comes, and gets error code 7 exactly 4000 cycles after the search at every corner. A KP of 64 no longer limit-cycles on the present fits, so it no longer served.
   * - R6-6
     - band, fast, pen, wide, gate, cclear, ptrim, sel and locked reset synchronously and were checked only after two clock edges.
     - moderate
     - Every output that reaches the analog takes its reset value asynchronously.
     - reset test in Icarus, which samples every output before the first clock edge.
   * - R6-7
     - The jitter budget's loop takes G from the pump and trim alone, not the model's loop with vref's path.
     - moderate
     - The budget's loop takes G, vref's excursion, the DAC's time constant and the logic's latency from the model's fitted parameters, at the band and trim code that the model locks at.
     - model bench row budget_bandwidth: the budget's bandwidth at N = 20 is 5.1%, 1.5% and 6.3% from the model's at tt, ss and ff (sign-off runs at commits 5ce7237 for tt and ss and 8b0d564 for ff).
   * - R6-8
     - The documents were not one run.
     - serious
     - The README's table and the datasheet's are generated by make datasheet from one whole sign-off run, named once, and the open items are set from that run.
     - the sign-off run of CI named in the README.
   * - R6-9
     - phase_jump passed when lock never dropped, detector_zero returned a figure from fewer than two samples, the logic bench's parser had no list of expected cases, and one test skipped silently.
     - moderate
     - phase_jump needs lock to drop and return, detector_zero raises, the parser checks its expected cases, and no test skips.
     - pytest and the logic bench.
   * - R6-10
     - The budget's tail and bias line is 3 to 4 times the tail sources' own floor.
     - moderate
     - Band switches sized to the square of their weight, the gate filter's corner at 20 kHz with an 80 kohm resistor, and the PTAT share at 12 fins.
     - the model bench's budget, tail and bias line 0.32, 0.28 and 0.37 ps at tt, ss and ff (sign-off run at commit 8b0d564, estimate).
   * - R6-11
     - The pump's linear range was read at codes the logic never uses.
     - moderate
     - The pump bench reads G, the linear range and the tail's headroom at the trim table's codes for every ratio, parsed from the logic's package.
     - pump bench row pump_linear at the table's codes, worst ratio, in the sign-off run at commit 8b0d564.
   * - R6-12
     - The DAC's references recovered slowly from a code step, and the DAC decks did not start everywhere in the ranges.
     - moderate
     - The reference followers' shunts and standing currents run at three times their first current and each reference carries 40 pF, so a code step settles through the followers alone (design note DAC reference settling).
     - dac bench row ``dac_ref_settle`` (at most 4 ns) at every corner; the dac bench at the 24 corners of the ranges (process, both supply ends, both temperature ends, both passive spreads) settled within 0.98 to 2.97 ns and started everywhere (doc/crossings.md). One of those points, ss at 0.665 V, 100 C and passives at 0.8, has one dead code at the MSB step, from the ladder's switches against its resistors (listed).
   * - R7-1
     - The drift was checked on one diagonal only, while on the other the supply and temperature terms add.
     - serious
     - The vco bench runs all four temperature and supply extremes and drift_margin holds the DAC's span against twice the largest excursion plus one band step and two counts. The tail mirrors are regulated, and the bias block sinks the tail reference's constant share straight from its regulated node, which cut the tail current's supply term from 5.4% to 1.4% at ss (design note on the ring drift). A PTAT share then centres the ring's temperature term between ss and ff.
     - vco bench row drift_margin: +8.27%, +2.52% and +3.62% at tt, ss and ff, from drifts of 0.57%, 2.78% and 2.81% (sign-off run at commit 5ce7237, schematic; 5.65% at ss in the sign-off run at ecf0d63); logic bench drift cases on both diagonals.
   * - R7-2
     - With the comparator ahead of the share, the pump's own offset sets the lock point.
     - serious
     - The pump's output mirrors are degenerated, with lead capacitors on the mirrored side, so their threshold spread reaches the pair about three times less. The pump bench runs 30 fixed seeds of mismatch on the comparator and the pump and prints cmp_offset (at most 1 ps). The model carries the pump's and the comparator's offsets, both zero in normal runs, and the model bench fits the pump's sigma from DC sensitivities.
     - pump bench row cmp_offset: 0.43, 0.73 and 0.26 ps at tt, ss and ff (one-bench runs on the degenerated mirrors, schematic); model bench row spur_offsets with both offsets at three sigma and signs opposed: -54.9, -53.3 and -56.8 dBc (model bench runs at commit 27d55c3, model on schematic fits).
   * - R7-3
     - An acquisition time-out inside the lock-time budget would fail measured acquisitions of 9.5 us.
     - serious
     - The count is 4000 cycles (16 us), a fifth over the slowest acquisition the model measures (13.4 us from 100 MHz fast at ss), cleared on lock and not on a band hop.
     - sequencer testbench; logic bench.
   * - R7-4
     - The kit's cells cannot carry junctions as signoff supplies them.
     - moderate
     - The benches stamp the junction geometry on the devices of the kit's extracted and CDL cells as well, and print which netlist their flip-flops come from.
     - the benches' printed netlist basis.
   * - R7-5
     - A stiff vref with the present trim table would put ss below 6 MHz.
     - moderate
     - The trim table is keyed on band[2:1], which separates ss's lock band from tt's and ff's at N = 18 and 20. At N = 16 every corner locks at band 6 and shares code 8, so the pump's fixed cells were cut from 4 to 3.68 to put that code between ff's bandwidth and ss's bandwidth and peaking (design note Loop gains and trim table).
     - model bench bandwidth 9.9 to 12.5, 7.4 to 8.8 and 13.9 to 17.4 MHz at tt, ss and ff, peaking at most 0.99 dB (model bench runs at commit 27d55c3, model on schematic fits).
   * - R8-1
     - The ring ran faster with fast high, so the loop drifted after fast fell.
     - serious
     - A leakage replica gives the reference's gate the filter resistor's drop (design note Ring drift after fast is released).
     - model bench rows tail_fast_shift and lock_hold.
