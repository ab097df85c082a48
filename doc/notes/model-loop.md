# Real-number model of the loop

The model closes the loop around the logic top `pllctl` at the reference rate. Every block is one SystemVerilog module in model/, and `pllmodel` steps them once a reference cycle, shortly after the falling edge, when the logic's outputs for the whole cycle are known. Within a cycle vp carries one pump pulse of known area, so the ring's phase is integrated in closed form and every edge (the tap crossing at the sampling instant, the divided edges, the PFD pulses) is solved from it. 10 µs of lock (2500 cycles) runs in about 0.02 s in Verilator and 0.6 s in Icarus.

## Blocks

| Module | Equations |
|---|---|
| reference | edge k at k·4 ns + step + pm_amp·sin(2π·pm_freq·t) + ref_jitter·g; the logic clock stays on the nominal edges |
| ring | f = band_hz(b_eff)·(1 + kvi_rel·Δvi + kvi2_rel·Δvi²)·(1 + drift_rel·drift + drift_cross_rel·drift_cross), Δvi = vi − vi_mid; phase gained over a cycle = f·T + f·kvp_rel·(pump area + charge pump area + vref's excess over the cycle); random walk of ring_jitter·g a cycle |
| ring (tail) | b_eff → band with tail_tau, or tail_tau_fast while fast is high, band_hz interpolated between entries |
| divider | a divided edge where the ring's phase passes each N cycles, plus div_delay; /2 edges counted for the band counter |
| sampler | holdp − holdn = −hold_slope·error + hold_noise·g; pump area = trim(ptrim)·area(N)·s·tanh(e/s) with e = (pump_offset + holdn − holdp)/hold_slope and s = pump_scale, times share_low at codes 0 to 7, over [pump_start, pump_start + pump_width], only while pen is high, and held so that vp (vref, its excess and the pulse) stays between pump_low and pump_high over the window |
| vref buffer | the pump's area over r_filter is a charge into vref_cap over the window, and the charge pump's a charge spread over the cycle; vref_cap·dv/dt = i − vref_gm·v − m and dm/dt = vref_gi·v, in eight trapezoidal steps for each part of the cycle |
| comparator | cmp = 1 when holdn − holdp + cmp_offset > 0, latched to the next strobe |
| pfd | tri-state PFD on the reference and divided edges, reset while hold is high; a pulse wider than the window (da_eff, or d_eff while wide) passes its excess width to the charge pump as ±cp·r_filter·width on vp, and its rising edge sets the sticky flag unless clear is high |
| dac | vi → the parabola in the code through vi_low, vi_mid and vi_high at codes 32, 256 and 479, with dac_tau, averaged over the cycle |
| bandcounter | /2 edges added while gate is high, held after, cleared by cclear, 10 bits |

Here g is a unit Gaussian from the model's own xorshift generator, seeded by `+seed` with one stream a block, so Icarus and Verilator draw the same numbers. The error is the ring's 0° crossing nearest the reference edge less that edge, so it lies within half a ring period. area(N) is interpolated between pump_area_n16 and pump_area_n20 in the square of the ring period, and trim() follows the law in the note Trim of the proportional path.

We made the following choices:

- The filtered PFD output is the excess of the raw pulse over the effective window, starting at the edge plus the window and ending at the closing edge. A pulse that spans several cycles pays its charge pump area cycle by cycle. It sets its flag once, at its rising edge.
- The charge pump's area moves the ring at the end of its cycle, not at the pulse, so a divided edge in that cycle can be off by up to about 1 ps (30 µA into 2.2 kΩ over a whole cycle). vref's excess is applied in the same way.
- Below band 0 the table falls along its first step to zero, so a tail gate that starts discharged (`discharged`) is an effective band at which the ring stops.
- The drift terms are positions along the two diagonals of temperature and supply that a test moves after lock: drift from 0 (0 °C at 0.735 V) to 1 (100 °C at 0.665 V), and drift_cross from 0 (0 °C at 0.665 V) to 1 (100 °C at 0.735 V). The band table holds with both at 0. drift_cross_rel is read on the first use of drift_cross, so the lock and track runs also take a set that lacks it.
- kvp_rel is one figure a corner, taken at the band and code that give 5.0 GHz. At ff the vco bench gives 22% less at 4.0 GHz, so G at N = 16 is high by that much at ff.
- The vp column of the trace is the level of the pump pulse, vref + its excess at the edge + area/pump_width.

## Parameters and runs

The parameters are plusargs named in the interfaces note, section Model parameters. The committed sets tests/cases/params_tt.args, params_ss.args and params_ff.args are the model bench's fits at each corner on the schematic, copied from a run's parameters.args by `make model-params RUN=folder`, whose first line names the run. The second line carries the sha256 of the sources that the model bench ran on (every netlist in spice/ and the code that writes and fits its decks, sorted by name), which the bench writes beside its parameters as sources.sha256. The logic bench refuses a set whose hash differs from the tree's and asks for `make model-params`, so the sets are generated again whenever a circuit of the loop or the bench changes. `make logic-params-scratch` writes copies of the committed sets under the tree's hash into build/logicparams, for a logic bench run with `HOWL_LOGIC_PARAMS=build/logicparams` before that. They are never committed.

`+mode` chooses the run of model/loopmodel.sv:

| Mode | Run | Further plusargs |
|---|---|---|
| lock | cold start from reset, whole sequence, stops 200 cycles after the lock flag | |
| track | lock, settle, then reference phase modulation | settle_cycles, pm_amp, pm_freq, pm_cycles |
| step | integral path alone (rtl/intpath.sv, as in the settling run) with band and ptrim fixed, pump on, wide window, from a given state | start_band, start_ptrim, start_word, start_vp, start_error, start_vref (V above the rest level), start_vref_current (A), ki, kf, kp |

Every mode takes `+ratio`, `+seed`, `+noise`, `+cycles` (the limit) and the optional `+trace=FILE` and `+ripple=FILE`. The second writes the pump's window and area of every cycle (cycle, edge_s, from_s, to_s, area_vs, locked), which the trace's vp column mixes with vref's excess. lock and track print lock_time_us, locked, band, ptrim, code, error_code and hops. `+gains` with `+ki`, `+kf` and `+kp` writes the gain registers after release, for tuning, and `+band_override=B` forces band B and skips the search. The trace has one line a cycle: cycle, time_s, error_s, vp_v, vi_v, code, band, ptrim, locked, state.

`make model` builds build/model/verilator/loopmodel and build/model/icarus/loopmodel.vvp. `make model-test` (part of `make test`) runs the known answers of tests/model/model_tb.sv on round-number parameters in both simulators (ring frequency and error sign, G and the trim law, N = 16, band count 640, PFD pulse widths and flags, clear, hold after an extra edge, DAC, tail filter and its bypass, the pump held at pump_high, and a vref buffer of its own with two real poles) and a lock at tt in both, whose traces must be identical. The round set puts 1 F on the model's own vref, so that the other known answers see a fixed vref.

## Peaking at a smaller stimulus

The model bench sweeps the jitter transfer with a 1 ps sine on the reference (pm_amp), which is above the loop's own phase-error rms of 0.5 to 1 ps, so the bang-bang integral path sees less gain than in quiet lock (DR9). After the sweep the bench runs the model once more at the sweep's peak frequency, found by a parabola in log f through the three points around the largest gain, with a 0.4 ps sine. It prints peak_nN_mhz and peaking_small_nN_db beside peaking_nN_db. Both have seeded noise on.
