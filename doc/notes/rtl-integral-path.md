# Integral path logic

The integral path turns the comparator's sign and the PFD's sticky flags into the 9-bit DAC code, and holds the PFD in reset when it must restart. It is three modules in the reference clock domain, `integrator`, `dsm` and `pfdhold`, joined by `intpath`, which packs their ports into buses for co-simulation in ngspice. All of it is synthesisable SystemVerilog in rtl/.

## Integrator

The accumulator `acc` holds 9 integer and 8 fractional bits. Each reference cycle it adds KI times the sign of the sampled comparator and KF times (up − dn), and the sum is clamped to 32.0 and 479 + 255/256. The modulator input `word` is the new accumulator plus a kick of KP times (up − dn), clamped to the same range, with its last fractional bit dropped (9.7). The kick therefore lasts one cycle and never enters `acc`. The preset is 9.7 and is loaded into the upper 16 bits of `acc`.

| Gain | Bits | Unit | Largest |
|---|---|---|---|
| KI | 8 | 1/256 code a cycle | 0.996 code a cycle |
| KF | 8 | 1/8 code a read | 31.9 codes a read |
| KP | 8 | 1 code for one cycle | 255 codes |

A comparator output of 1 (ring late) raises the code, and so does an up flag. When both flags are read together they cancel and are both cleared.

The clamp flags are registered with `acc`. `clamp_high` is asserted while the last update reached or passed 479 + 127/128, and `clamp_low` while it reached or passed 32.0. They fall as soon as a step moves `acc` away from the limit, so a bang-bang loop pinned at a limit can toggle them. The sequencer should filter them.

## Flags and clear

`upflag` and `dnflag` are asynchronous. Each goes through two flops (`up_meta`, `up_sync`, marked `async_reg`). A flag is read in the cycle that its synchronised copy is high, and the integrator's own clear (`flag_clear` in intpath) is registered high for the next cycle. The synchroniser still holds the old flag for two cycles after a read, so both synchronised flags are ignored for those two cycles. The `clear` output is `flag_clear` or `hold`, described below.

We note two consequences for the loop model:

- A flag set while `clear` is high is lost, because the analog side holds both flags reset. After a read `clear` is high from just after one reference edge to just after the next, or to the falling edge after that when hold follows the read.
- A PFD that fires every cycle is read once every four cycles, or five when it sets its flag within the clock-to-output delay after an edge. KF and KP act at that rate during frequency acquisition, not every cycle. The testbench expects exactly 15 reads in 60 cycles of a flag set 1.5 ns after each edge.

## PFD hold

`hold` resets both flip-flops of the PFD and both sticky flags. It is high while `rst_n` is low, from the first instant of reset and with no clock edge, because `rst_n` enters the output directly. It is released by one flop (`held`) on the falling reference edge, the first one at which `rst_n` is high. In lock the falling edge lies 2 ns from both rising edges, so whichever of the reference and divided edges comes first after release, the PFD pairs it with the other one in the same cycle. A release on the rising edge would let a divided edge that trails by more than the release delay arrive first, and the PFD would then run a whole cycle off.

While `locked` is high, a flag read also sets `held` on the next falling edge, so hold is high for exactly one reference period and the PFD restarts paired. This undoes a PFD that a lost or extra divided edge has left one edge off, which would otherwise fire nearly a whole cycle every cycle against the sampler. In intpath `locked` is a static input, tied by the bench (`howl.rtl.instance(locked=...)`, 0 by default). In the logic top `pllctl` it comes from the lock detector.

`clear` is high whenever `hold` is high, so no flag that was set before release is ever read as a frequency error. The timing of one read while locked is as follows (edge k reads the flag):

| Signal | High from | To |
|---|---|---|
| `clear` | rising edge k | falling edge k + 1 |
| `hold` | falling edge k | falling edge k + 1 |

`rst_n` is sampled by `held` on the falling edge, half a cycle after the rising edge that it is synchronous to. A bench that drives `rst_n` from a source must therefore change it away from the falling edge, or the release moves by a whole cycle between simulators.

## Comparator

`cmp` is held by the comparator's latch from its strobe (about 1.3 ns) to the next strobe. One flop (`cmp_q`) samples it on the next rising reference edge, and the lock detector has a flop of its own on it. The flow times it as an ordinary input with 1.36 to 1.72 ns of input delay.

## Modulator

The modulator is second order, feed-forward with input feed-in (CIFF). Two delaying integrators, v1 += x − y and v2 += v1, feed the quantiser with q = x + 2·v1 + v2, and y is the integer part of q. The signal transfer is exactly 1 and the noise transfer is (1 − z⁻¹)², so y − x = e[n] − 2·e[n−1] + e[n−2] with −1 < e ≤ 0.

This gives bounds that hold for any input sequence, kicks included:

- y stays within two codes of x, so the clamp range 32 to 479 gives codes 30 to 481 and the quantiser never leaves 0 to 511.
- v1 stays within one code either way and v2 between 0 and one code. The states are 12 bits wide, which leaves a factor of 16 of margin.
- From reset, the output sum over any number of cycles differs from the input sum by less than one code, so the mean over 1024 cycles is within 1/1024 code of the word.

## Latency and reset

| Input | Seen by | Reaches `acc` and `word` | Reaches `code` |
|---|---|---|---|
| `cmp`, settled before edge k | `cmp_q` at edge k | edge k + 1 | edge k + 2 |
| flag set between edges k − 1 and k | `up_meta` at edge k | edge k + 2, with `clear` | edge k + 3 |

`rst_n` is active low and synchronous to the reference, so it must come from a reset synchroniser. It must be held low for at least two rising reference edges. The first edge loads `acc` and `word` from the clamped `preset` and clears the rest. The second loads `code` with the integer part of the preset, so the DAC starts from the preset code. `code` shows the clamped preset from the first instant of reset, and `hold` and `clear` are high from then on, so only the clamp flags are unknown before the first edge in Icarus.

## Co-simulation buses

The d_cosim shims of both simulators keep each port in one 32-bit word, so the 46 input bits take two buses. Verilator lists ports by width class before declaration order, and a 16-bit port comes ahead of a 30-bit one. `preset` is therefore declared first, and both simulators agree on the order below. Each bus is listed MSB first in the d_cosim instance.

| d_cosim input | Bus bits | Signal |
|---|---|---|
| 0 to 15 | preset[15:0] | preset, 9.7 |
| 16 | in[29] | locked |
| 17 to 24 | in[28:21] | kp |
| 25 to 32 | in[20:13] | kf |
| 33 to 40 | in[12:5] | ki |
| 41 | in[4] | dnflag |
| 42 | in[3] | upflag |
| 43 | in[2] | cmp |
| 44 | in[1] | rst_n |
| 45 | in[0] | clk (reference) |

| d_cosim output | Bus bit | Signal |
|---|---|---|
| 0 | out[12] | hold |
| 1 | out[11] | clamp_high |
| 2 | out[10] | clamp_low |
| 3 | out[9] | clear |
| 4 to 12 | out[8:0] | code8 down to code0 |

## Running it in ngspice

`make cosim` builds build/cosim/intpath.so (Verilator through vlnggen) and build/cosim/intpath.vvp (Icarus, loaded by ivlng). `howl.rtl.instance` writes the lines that place the logic between analog nets, with the static gains, preset and `locked` tied to `d_pullup` and `d_pulldown`. The hold output always drives an analog net, the one given as `hold` or else `NAME_hold`. `howl.pllbench.logic` places it on `hold` through 200 ohm, as it does `clear`. The bridges are set as follows:

- adc_bridge inputs switch at vdd/2 with 1 ps delay. They add up to one time step of jitter, so the maximum step should stay near 10 ps.
- d_cosim outputs change 50 ps after the clock crossing, near a kit flip-flop's clock-to-output delay at tt (40 to 60 ps into 1 to 6 fF).
- dac_bridge outputs swing 0 to vdd with 20 ps edges.

The bridges carry no input capacitance. A bench should load `cmp`, `upflag` and `dnflag` with one flip-flop D pin each (0.59 fF for DFFHQNx1_ASAP7_75t_L at tt in the kit's Liberty) and the reference with the clock pins of 75 flip-flops (0.49 fF each, 37 fF in all) or the buffer that stands for them.

Verilator is the faster of the two. The 640 ns case deck takes 1.0 s in Verilator and 3.6 s in Icarus, with identical codes.

## Verification

| Check | Command | Result |
|---|---|---|
| Lint | `make rtl-lint` (Verilator -Wall) | clean |
| Testbench, Icarus | `make rtl-test` | 84 checks pass, no unknown output after reset |
| Testbench, Verilator | `make rtl-test` | 84 checks pass |
| Synthesis | `make rtl-synth` (Yosys read_slang) | 77 flip-flops (one on the falling edge), no latch, 891 generic cells |
| Co-simulation | `make cosim-test` (tests/test_rtl.py) | both simulators move the code the right way and agree |

The testbench drives intpath through its buses and compares every cycle with a cycle model of the accumulator, the word, the clear and the clamp flags, and every half cycle with a model of hold and clear. It checks the sign and size of each step, that 256 decisions of KI = 1 move the word by exactly one code, the flag protocol, both clamps with the largest steps and kicks pushing outward, the modulator's quantiser and state bounds every cycle, its mean at eight words from 32.0 to 479 + 127/128, and a 20000-cycle random walk across both clamps with `locked` high in some stretches. For the hold it checks the following:

- hold and clear are high before the first clock edge, and rise with `rst_n` low without one;
- hold falls only on a falling edge, exactly half a period after a rising edge, and first on the falling edge after `rst_n` rises;
- flags set in reset and in the half cycle before release are never read;
- with `locked` low a read clears and never holds;
- with `locked` high a read holds for exactly one period with clear high throughout, and a flag set during that hold is never read;
- no output is unknown after two edges in reset (in Icarus, since Verilator has no unknown state).

It also fails on each of ten faults planted by hand: a swapped comparator sign (kept as tests/rtl/cmp_sign.patch), KF doubled, no blanking, one synchroniser flop, swapped flag bits, an up flag that wins over a dn flag, the top clamp at 511, an unclamped kick, a modulator coefficient of 1 in place of 2, and a modulator state left out of reset. Seven faults in the hold were planted in a copy of rtl/, and the Icarus run fails on each: clear without hold, hold without the direct `rst_n` term, release on the rising edge, no hold on a read while locked, a hold on every read, hold from `rst_n` alone, and clear from the flop alone.

For the flow, `upflag` and `dnflag` are asynchronous and must be excluded from timing into `up_meta` and `dn_meta`.
