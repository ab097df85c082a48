# Block interfaces

Every analog block is one hand-written SPICE subcircuit in spice/, named as the file. The top netlist spice/pll.sp connects them. This note fixes the ports, the signs and the timing that the blocks agree on, so that each block can be designed and benched alone.

## Conventions

- Devices are the kit's `nmos_lvt` and `pmos_lvt`, instance names starting with N (OSDI models), sized by `nfin` and `l` (20 nm minimum, 40 nm where speed allows, for lower flicker noise and mismatch).
- Every ideal resistor is written `{R*rscale}` and every ideal capacitor `{C*cscale}`. The kit has no resistor or capacitor devices.
- Every net that a block drives (its outputs and its internal nets) carries `0.15f*wireload*cscale` to vss inside that block. Input ports get theirs from the driving block.
- Buses are listed LSB first in port lists, with the bit number in the name (`band0 band1 ... band4`).
- Digital control inputs are full-swing CMOS levels and are static during a loop run unless stated.
- Flip-flops are kit cells: `DFFHQNx1_ASAP7_75t_L`, and `DFFASRHQNx1_ASAP7_75t_L` where an asynchronous set or reset is needed.
- Bias currents flow out of the bias block into each consumer's `ibias` port, 10 uA each unless stated, and each consumer terminates its port in its own diode-connected nMOS. The tail reference is the exception: the bias block sinks 22.5 uA from tailref's `iband`, which tailref holds at the band bank's input voltage, and tailref takes its amplifier's bias from the bias block's input diode on its own `ibias` port.
- Benches drive clocks through 100 ohm with 20 ps edges, drive static controls through 1 kohm, and load each block with its real next stage.

## Signs

The loop locks the rising crossing of the 0 degree tap (ring node p0, through its auxiliary buffer) onto the sampling instant.

| Quantity | Sign |
|---|---|
| ring frequency | rises with vp, with vi and with the band code |
| held voltage | holdp is the 0 degree tap, holdn the 180 degree tap; a late ring holds holdp below holdn |
| gm pump | sources current into vp in proportion to holdn minus holdp while pump and pen are high |
| comparator | cmp is 1 when holdn is above holdp (ring late, speed up) |
| PFD | up pulses when the divided edge comes after the reference edge (ring slow), dn when before |
| charge pump | up sources current into vp, dn sinks it |
| DAC | a higher code gives a higher vi |

## Reference cycle

The reference is 250 MHz with its rising edge at t = 0 of each 4 ns cycle.

| Event | Time after the rising reference edge |
|---|---|
| sampler opens (hold) | 0, plus the switch driver's delay |
| comparator strobe rises, decision on the held differential | about 40 to 60 ps, before the share |
| pump window | about 0.33 ns to 1.3 ns (Tp near 1 ns), one ring period after the strobe |
| sampler closes again (track) | 2 ns, on the falling reference edge |
| cmp changes (comparator's latch passes the decision as the strobe falls) | 2.06 to 2.11 ns |
| logic samples cmp, upflag, dnflag | next rising reference edge |
| logic releases hold | 2 ns, on the falling reference edge |

## Ports

| Block | Ports |
|---|---|
| ring | vdd vss tail vp vi p0 p1 p2 p3 n0 n1 n2 n3 |
| bandbank | vdd vss ibias band0..band4 fast tail |
| tailref | vdd vss ibias iband itail |
| qbuf | vdd vss in out |
| auxbuf | vdd vss in out |
| sampler | vdd vss refclk inp inn holdp holdn pump strobe |
| gmpump | vdd vss holdp holdn pump pen ptrim0..ptrim3 ibias vp |
| pfilter | vp vref |
| comparator | vdd vss holdp holdn strobe cmp |
| dzpfd | vdd vss refclk fdiv wide clear hold up dn upflag dnflag |
| chargepump | vdd vss up dn ibias vp |
| dac | vdd vss vrefl vrefh code0..code8 out |
| dacbuf | vdd vss ibias in vi |
| dacref | vdd vss ibias tapl taph vrefl vrefh |
| tspcdiv2 | vdd vss in out |
| div23 | vdd vss in modin p out modout |
| bandcounter | vdd vss in gate clear q0..q9 |
| bias | vdd vss ibias iband icp idac ivr vrefl vrefh vref |
| pll | vdd vss refclk ibias band0..band4 fast sel0 sel1 sel2 ptrim0..ptrim3 pen wide clear hold code0..code8 gate cclear ck0 ck90 ck180 ck270 fdiv cmp upflag dnflag q0..q9 |

Notes on the ports:

- `fast` bypasses the filter resistor of the tail mirror gate, so the tail settles within a search step after each band change of the search and each hop. It is released before phase acquisition. At power-up the gate slews down from vdd at the regulation amplifier's current even with fast high (section Logic top).
- `pen` enables the gm pump. It is low during frequency acquisition.
- `wide` selects the wide PFD window D; low selects the narrow window Da.
- `clear` clears the sticky PFD flags. The logic holds it high while `rst_n` is low or `hold` is high, and for one reference cycle after it has read a flag.
- `hold` holds both PFD flip-flops reset and clears both flags. The logic raises it with `rst_n` low, and for one cycle after a flag read while locked, and always releases it on a falling reference edge.
- `ivr` carries the pump's tail reference from a constant-gm loop on two copies of the filter resistor, so that Gm times R holds over the resistor spread, temperature and supply. `ptrim0..2` add pump cells to the four fixed ones and `ptrim3` low adds share capacitance, as in the note Trim of the proportional path.
- While `pump` is high the hold capacitors share their charge with the pump's input capacitors, so the comparator strobes the held differential divided by the share attenuation.
- `vref` is the rest voltage of vp, the bias of the proportional varactor.
- The `vrefl` and `vrefh` ports of bias are the taps of a 60 kohm divider, at 0.225 and 0.75 of vdd. In pll they are the nets `tapl` and `taph`, and dacref buffers them into the DAC's `vrefl` and `vrefh`. dacref takes its bias from the gate of the bias block's input diode through `ibias`.
- `sel2 sel1 sel0` set the 2/3 chain to N/2 = 8 + 4 sel2 + 2 sel1 + sel0, so 000, 001 and 010 give N = 16, 18 and 20.
- `gate` opens the band counter for W = 64 reference cycles. The counter retimes it to its own clock and holds its count once it closes. `cclear` clears it.

## Taps

| Ring node | Phase | Quadrature buffer | Auxiliary buffer feeds |
|---|---|---|---|
| p0 | 0 | ck0 | sampler inp |
| p2 | 90 | ck90 | divider (tspcdiv2) |
| n0 | 180 | ck180 | sampler inn |
| n2 | 270 | ck270 | dummy load |
| p1 p3 n1 n3 | 225 315 45 135 | dummy flip-flop | dummy load |

Every quadrature buffer drives the clock pin of one kit flip-flop, used or dummy, so every ring node sees the same load. Every auxiliary buffer output carries the same load as the sampler input.

## Logic top

The logic is one top, `pllctl` in rtl/pllctl.sv, clocked by the reference. It holds the sequencer, band search, trim, lock detector, registers and the integral path (integrator, modulator, PFD hold). Its analog-side outputs carry the names of the pll ports, as buses.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | reference clock, 250 MHz |
| rst_n | in | reset, asserted asynchronously on every flop and output, released synchronously inside. After power-up it must stay low until the bias and the tail current have settled, at least 20 µs |
| addr[3:0], wdata[15:0], we | in | register write on the rising clock edge while we is high |
| rdata[15:0] | out | register at addr, combinational |
| cmp | in | comparator decision, passed on as the strobe falls and held to the next |
| upflag, dnflag | in | sticky PFD flags, asynchronous |
| count[9:0] | in | band counter q0..q9, read only after the gate has closed |
| band[4:0], fast, sel[2:0], ptrim[3:0], pen, wide, clear, hold, code[8:0], gate, cclear | out | as the pll ports |
| locked | out | lock flag |

The band search needs a running ring. At power-up the tail current comes up only after the bias, the tail reference and the band bank's gate regulation have started, and the gate then slews from vdd to its level at the regulation amplifier's current. We powered up bias, tailref, bandbank (fast high, at the band near 5.0 GHz) and the DAC chain from a 10 ns supply ramp with 20 µA into ibias, the tail held at 0.6 vdd (`make startup`, schematic, run of 2026-12-23 at commit 7f95e11). The tail current stays within 2% of its final value from these times after the start of the ramp:

| Point | Models, vdd, temperature, rscale and cscale | Band | Tail current | Settled within 2% |
|---|---|---|---|---|
| tt | TT, 0.70 V, 25 °C, 1.0 | 23 | 4.51 mA | 10.1 µs |
| ss, cold | SS, 0.665 V, 0 °C, 1.2 | 27 | 4.70 mA | 13.5 µs |
| ff, hot | FF, 0.735 V, 100 °C, 0.8 | 22 | 4.80 mA | 6.3 µs |

Unlike the sign-off corners, the slow point is taken cold and the fast point hot. At tt the tail reference's output gate settles within 5 mV after 4.8 µs and the band bank's gate leaves vdd only then (5.2 µs), so the rest of the 10.1 µs is the gate's slew. The DAC buffer's output vi settles within 1.5 µs at every point. rst_n must therefore be held low for at least 20 µs after vdd and ibias are up. If rst_n is released at power-up, the search counts a ring that does not run yet, every band reads slow, and the search ends above the top band with error 1. No lock follows until a restart (CONTROL bit 1, as the bring-up code writes it).

## Registers

Sixteen 16-bit registers on a 4-bit address. Unlisted bits read 0.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0 auto: start calibration when reset is released; 1 restart: write 1 to start again (reads 0); 2 band override from BANDSET, search skipped; 3 code override from CODESET, integrator held; 4 trim override from BANDSET | 0x0001 |
| 1 | RATIO | rw | 1:0 ratio, 0 N = 16, 1 N = 18, 2 N = 20, 3 invalid | 2 |
| 2 | GAIN_I | rw | 7:0 KI, 1/256 code for each comparator decision | 0x0001 |
| 3 | GAIN_F | rw | 7:0 KF, 1/8 code for each flag; 15:8 KP, codes for one cycle | design value |
| 4 | TRIM16 | rw | four 4-bit ptrim codes at N = 16 keyed on band[2:1], bits 3:0 for group 0 up to 15:12 for group 3 | design value |
| 5 | TRIM18 | rw | as TRIM16, N = 18 | design value |
| 6 | TRIM20 | rw | as TRIM16, N = 20 | design value |
| 7 | BANDSET | rw | 4:0 band, 11:8 ptrim, used under the overrides | 0 |
| 8 | CODESET | rw | 8:0 DAC code, used under the code override | 256 |
| 9 | STATUS | r | 0 locked; 1 busy; 2 failed; 7:4 state; 12:8 band; 15:13 error code | |
| 10 | READBACK | r | 8:0 DAC code; 15:12 ptrim | |
| 11 | COUNT | r | 9:0 last band count | |
| 12 | EVENTS | r | 7:0 band hops since start; 15:8 losses of lock, both saturating | |

Error codes: 0 none, 1 the search ended above the top band (target too high), 2 the search ended below the bottom band (target too low), 3 the top band clamped high, 4 the bottom band clamped low, 5 invalid ratio, 6 a fifth band hop was due without a lock since the last one, 7 no lock within 4000 cycles of acquisition (16 µs from the end of the search or a loss of lock, hops included). Under the band override a clamp gives 3 or 4 at any band, because the band cannot move.

The design values of GAIN_I, GAIN_F and the trim registers are set in rtl/pllctl_pkg.sv. Reads give 0 while reset is asserted.

## Model parameters

The real-number model of the loop (model/) takes every fitted figure as a plusarg `+name=value` in SI units, and stops with an error when one is missing. The model bench writes them for its corner; committed sets in tests/cases/ serve the logic bench.

| Name | Unit | Meaning |
|---|---|---|
| band_hz_00 .. band_hz_31 | Hz | ring frequency at each band, vp = vref, vi = vi_mid, tail settled |
| kvp_rel | 1/V | relative frequency change per volt of vp about vref |
| kvi_rel, kvi2_rel | 1/V, 1/V² | relative frequency change per volt of vi about vi_mid, and its curvature |
| vref, vi_mid | V | rest level of vp, and vi at DAC code 256 |
| vi_low, vi_high | V | vi at DAC codes 32 and 479; the DAC follows the parabola through these and vi_mid |
| dac_tau | s | time constant of the DAC buffer's output RC |
| drift_rel | 1 | relative frequency change at a fixed band and code from 0 °C at 0.735 V to 100 °C at 0.665 V |
| drift_cross_rel | 1 | the same from 0 °C at 0.665 V to 100 °C at 0.735 V; read only by a run that drifts along that diagonal |
| tail_tau, tail_tau_fast | s | time constant of the tail mirror gate with fast low and high |
| fast_rel | 1 | ring frequency with fast high over low, less one, at the band nearest 5.0 GHz (oscillator decks without node shunts) |
| div_delay | s | ring edge to divided edge at the PFD |
| hold_slope | V/s | held differential per second of timing error, small signal |
| pump_area_n16, pump_area_n20 | V·s/s | vp area per second of timing error at ptrim code 8, small signal (N = 18 by T²) |
| pump_scale | s | tanh scale of the pump at codes 8 to 15: area = pump_area · trim · pump_scale · tanh(error / pump_scale) |
| share_low | 1 | share divider with ptrim3 low over that with it high, which multiplies pump_scale at codes 0 to 7 |
| trim_low, trim_high | 1 | G(0)/G(8) and G(15)/G(8) of the trim law |
| trim_bow | 1 | bow of the trim law's parabola at code 11: G(11)/G(8) less the straight line's 1 + (trim_high - 1) * 3/7 |
| pump_start, pump_width | s | pump window after the rising reference edge |
| pump_high, pump_low | V | levels of vp over the window that hold the largest and least whole-pulse areas (window and filter tail, against vref) of the ceiling decks at code 15, where the pump's output mirrors run out of headroom |
| vref_cap | F | capacitance on vref that the pump's charge, returned through the filter resistor, lands on |
| vref_gm | S | conductance with which the vref buffer's output stage answers at once, through its Miller capacitor |
| vref_gi | S/s | rate at which the buffer's first stage integrates vref's excess into further output current |
| cmp_offset | V | comparator offset added to holdn − holdp, zero in normal runs |
| pump_offset | V | the pump's own offset added to holdn − holdp, zero in normal runs |
| hold_noise | V | rms noise of the held differential at each sample (kT/C and comparator) |
| ring_jitter | s | rms random walk of the free ring's edge for each reference cycle |
| ref_jitter | s | rms jitter of each reference edge |
| da_eff, d_eff | s | effective narrow and wide PFD windows |
| cp_up, cp_dn | A | charge pump currents |
| r_filter | Ω | filter resistor of vp |
| c_filter | F | ripple capacitor across it, which turns a start level of vp into an area |

Run controls, not fitted: `+ratio`, `+seed`, `+noise` (0 or 1), `+mode`, `+cycles`, `+trace=FILE` and the stimulus of each mode, listed in the note Real-number model of the loop. The logic bench also takes `+corner`.

## Bring-up code

The bring-up code in sw/ is plain C99 and reaches the logic only through three platform functions, so it runs unchanged on the model and on a target. `pll_bringup` writes RATIO, restarts the sequencer with CONTROL = 0x0003 (auto and restart), and reads STATUS every 16 reference cycles. On the lock flag it reads READBACK, prints the band, ptrim and DAC code, and returns 0. When the sequencer reaches FAIL it prints and returns the logic's own error code from STATUS. When neither has happened after `limit` cycles it returns its own time-out code. It waits only through `pll_bus_wait` and never counts time itself.

| Function | Returns | Meaning |
|---|---|---|
| `int pll_bringup(unsigned ratio, unsigned limit, struct pll_codes *codes)` | result code | start at N = `ratio` (16, 18 or 20) and wait up to `limit` reference cycles for lock; `codes` receives band, ptrim, DAC code, error code and cycles waited |
| `int pll_read(unsigned address, unsigned *value)` | 0 or 10 | read one register; an address above 15 is refused without a bus access |
| `int pll_write(unsigned address, unsigned value)` | 0 or 10 | write one register; an address above 15 or a value above 0xFFFF is refused |
| `const char *pll_result_text(int result)` | text | a short description of a result code |
| `int pll_bus_write(unsigned address, unsigned value)` | 0, or nonzero on a failed access | platform: one register write |
| `int pll_bus_read(unsigned address, unsigned *value)` | 0, or nonzero on a failed access | platform: one register read |
| `int pll_bus_wait(unsigned cycles)` | 0, or nonzero on a failed wait | platform: return after `cycles` rising reference edges |

| Result | Name | Meaning |
|---|---|---|
| 0 | `PLL_OK` | locked (bring-up), or the access was made |
| 1 to 6 | `PLL_ABOVE_TOP` to `PLL_TOO_MANY_HOPS` | the logic's error code, as in section Registers |
| 8 | `PLL_TIMEOUT` | no lock and no failure within `limit` cycles |
| 9 | `PLL_BAD_ARGUMENT` | a ratio other than 16, 18 or 20, or a limit of 0 |
| 10 | `PLL_BUS_ERROR` | a register access failed or was refused, or STATUS showed FAIL with no error code |

On lock the code prints `band = B`, `ptrim = P` and `code = C` on lines of their own.

In the model the platform functions are model/bringupdpi.c, linked into the Verilator harness model/bringupmodel.sv. Verilator does not allow a timing control inside a DPI-exported task, so the C code runs on its own stack and hands each access back to the harness, which makes it with the same write and read tasks as the other harnesses (model/loopharness.svh) and resumes the code with the result. The harness takes the model parameters and these run controls:

| Plusarg | Meaning |
|---|---|
| `+job=bringup` | run `pll_bringup` with `+ratio` and `+limit` |
| `+job=read`, `+job=write` | one `pll_read` of `+address`, or one `pll_write` of `+value` to `+address` and a read back; prints `value = V` |
| `+trim_rel` | relative shift of every band, 0 if not given (-0.35 leaves no band that reaches the target) |

After the code returns, the harness prints `result`, and what the logic shows at that moment for comparison: `locked`, `error_seen` (STATUS bits 15:13), `band_seen`, `ptrim_seen` and `waited_cycles`.
