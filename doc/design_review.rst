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
     - A gated ripple counter on the divide-by-2 output (0.2% a count), the nearer of the last two bands kept, one band toward a clamp and back to acquisition, and a failure code when an end band clamps outward.
     - counter bench rows ``band_count`` and ``band_hold`` (known frequency counted exactly, count held after the gate closes). The logic bench case with a band 2.9% off and the model's lock time with the target at a band edge are not built yet.
   * - DR2
     - A DAC spanning 0 to vdd against a buffer that follows 0.15 to 0.50 V leaves codes 0 to 115 and 385 to 511 dead at 0.665 V, and the range figures would be read at vi values the loop cannot make.
     - serious
     - R-2R between vrefl and vrefh inside the buffer's range. The vco bench drives vi through dac and dacbuf at the clamp codes.
     - dac bench rows ``dac_dead_codes`` and ``dac_monotonic`` at every corner; vco bench range figures taken through the DAC.
   * - DR3
     - At ff and 4.0 GHz, D of 140 ps less a 30 ps reset pulse leaves a silent window of 110 ps each side, narrower than half the 250 ps ring period, so for some divider delays no lock point lies inside and the PFD fires every cycle.
     - serious
     - The effective window, D less the reset pulse, measured as the largest error that gives no filtered pulse, budgeted at Da + 150 ps or more.
     - pfd bench figures ``da_eff_ps`` and ``d_eff_ps`` (reset pulse included) and row ``pfd_window_margin``, in the sign-off run. One-bench runs give Da 28.9, 46.0 and 21.7 ps, D 295.6, 423.4 and 235.1 ps and a margin of 114.7, 224.3 and 62.4 ps at tt, ss and ff.
   * - DR4
     - At ss and N = 16 the lock points lie at -235 and +15 ps with a window of 210 ps. The sampler pulls toward -235 ps while the charge pump pushes back, and the integrator holds the standoff.
     - serious
     - Acquire with the pump off and the narrow window Da, then widen to D and start the pump, with the effective D at least Da + T/2 at 4.0 GHz.
     - pfd bench row ``pfd_window_margin`` (sign-off run, met at every corner in one-bench runs). The sweep of the divider-delay offset over a whole ring period needs the model and the logic bench, not built yet.
   * - DR5
     - A filtered up pulse from ref + 140 to ref + 300 ps is never sampled by a reference-clocked flop, so the integrator sees one sign and lock is declared while the PFD fires.
     - serious
     - Sticky up and dn flags set by each filtered pulse, two synchronising flops in the logic, cleared after reading. The charge pump keeps the raw pulses.
     - pfd bench row ``pfd_flag_min`` (the narrowest filtered pulse sets its flag), in the sign-off run and met at every corner in one-bench runs. The logic bench case with pulses between clock edges is not built yet.
   * - DR6
     - A realistic charge pump moves f by 3 to 5%, far below the third of the excess error a cycle that the dead-zone loop needs, so it limit-cycles by 0.5 to 2 ns.
     - moderate
     - A one-cycle kick KP (up - dn) at the modulator input beside KF.
     - RTL test of the kick. The model case from 100 MHz off is not built yet.
   * - DR7
     - At ff, 5.0 GHz needs a strongly starved ring that swings about 0.46 V around 0.23 V, while a plain inverter trips near 0.37 V, so duty falls to about 29%.
     - serious
     - The first inverter of qbuf and auxbuf AC-coupled and self-biased at its own trip point.
     - vco bench rows ``vco_duty_low`` and ``vco_duty_high`` at the band and code that give 5.0 GHz, read once the self-biased inputs have settled: 49.99 to 50.02% at tt, 50.37 to 50.45% at ss and 49.71 to 49.72% at ff, in the sign-off configuration. The quad bench with mismatch is not built yet.
   * - DR8
     - A band-keyed trim cannot see Kpd moving 0.2 to 1.5 V/rad or R moving 20%, so G spreads from 0.18 to 0.50.
     - serious
     - G = 0.25 nominal, 0.17 to 0.33 after trim, from H(z) = G/(z - 1 + G). The pump tail comes from a constant-gm reference on copies of R, so Gm R holds, and the trim reaches more than 4:1 by pump cells and share attenuation.
     - pump bench rows ``pump_r_spread_low`` and ``pump_r_spread_high`` at tt (-2.5% and +3.9%, met), and ``pump_gain_n20``, ``pump_gain_n16`` and ``pump_trim_reach`` at every corner: G at code 8 from 0.141 (ss, N = 20) to 0.561 (ff, N = 16), inside the reach of 0.11 to 0.68, and a reach of 6.6 to 7.0 (met). Bandwidth over ratios and corners needs the model, not built yet.
   * - DR9
     - A noiseless run sees 2.4 times the comparator gain of a 1.5 ps rms run, so the integral zero moves up and peaking reaches 2 to 3.5 dB.
     - serious
     - KI sized for the smallest phase-error rms at any corner, and peaking measured with seeded noise on.
     - Not built yet (model).
   * - DR10
     - 7 mA of tail mirrored about 350 times from 20 uA carries the reference device's noise, 1.6 to 3.2 ps after the loop.
     - serious
     - The gate of the tail mirror filtered below 100 kHz, and a tail and bias line in the jitter budget.
     - The filter is in the bandbank. The budget line from .noise is not built yet.
   * - DR11
     - The simulation cost was stated at half its measured value, so the whole loop on transistors would overrun the run limit in CI.
     - serious
     - Cost restated at 25 us a device a point; the loop shown by a settling run and a ten-cycle run, each with its minutes set.
     - Every bench prints ``run_minutes``. The loop and cycles benches run in the sign-off configuration with 40 minutes each; at tt they took 16.9 to 26.1 and 18.5 to 25.8 minutes by the machine's load, and 21.4 and 24.3 minutes at ss. Neither runs at ff, where the oscillator decks find no operating point.
   * - DR12
     - At 1 degree rms the worst of 30 seeds passes 3 degrees with only 78% probability.
     - moderate
     - Mismatch budget of 0.7 degree rms at 5.0 GHz.
     - Not built yet (quad bench).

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
     - vco bench row ``drift_margin`` in the sign-off configuration: -7.4% against 4.2% of room at tt (margin -3.2%) and -14.0% against 3.8% at ss (margin -10.2%), so the case still fails; ff gives -3.1% against 4.2% (margin +1.0%). The model case that drifts between the extremes after lock is not built yet.
   * - R2-2
     - A tail-gate filter below 100 kHz needs about 6.7 us to settle to half a band step, far beyond the 0.1 us allowed before the band search.
     - serious
     - A ``fast`` input of the bandbank bypasses the filter resistor during start-up, band search and hops, and is released before phase acquisition.
     - The bypass is in the bandbank. The model's gate time constant, starting discharged, is not built yet.
   * - R2-3
     - The search tries bands up to about 5.6 GHz at ss and acquisition can overshoot, so a counter or divider rated only for 5.0 GHz misses edges and the fast band reads slow.
     - serious
     - The divide-by-2, the 2/3 chain and the band counter are rated at each corner to the ring's highest frequency over all bands and controls.
     - counter bench rows ``div_fmax_tt``, ``div_fmax_ss`` and ``div_fmax_ff`` and the counter's own three, at 1.2 times the ring's highest frequency (6.0 GHz measured at tt), met at every corner: the dividers and counter work up to 9.36, 8.64 and 10.8 GHz at tt, ss and ff, the highest points tried.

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
     - pfd bench row ``pfd_hold_start`` at tt (released with the divided edge 120 ps late, then 70 ps early); the RTL testbench checks that hold falls only on a falling edge.
   * - R5-2
     - The divider runs before the first reference edge and sets dnflag. Hold does not reach the flags and clear is low in reset, so the first read applies -KF and an 8-code kick, about 7 ps of phase, held for the 37 cycles that KI needs.
     - serious
     - Hold is asserted from rst_n with no clock and clears the flags inside the PFD. Clear is high while rst_n is low or hold is high.
     - RTL testbench (flags set in reset and before release are never read); pfd bench row ``pfd_hold_start`` (a flag set before hold is cleared by hold alone, with clear low). The ten-cycle run has not been rerun with the hold.
   * - R5-3
     - One extra divided edge in lock sets dn, and every later divided edge sets it again after the reset, pushing against the sampler. Lock is never declared.
     - serious
     - A flag read while locked pulses hold for one reference cycle together with clear.
     - RTL testbench (with locked high a read holds for exactly one period, with clear high throughout). ``locked`` is a static input until the lock detector exists, and the logic-bench case with an extra divided edge after lock needs the model, not built yet.
