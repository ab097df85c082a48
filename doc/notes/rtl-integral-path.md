# Integral path logic

The integral path turns the comparator's sign and the PFD's sticky flags into the 9-bit DAC code. It is two modules in the reference clock domain, `integrator` and `dsm`, joined by `intpath`, which packs their ports into buses for co-simulation in ngspice. All of it is synthesisable SystemVerilog in rtl/.

## Integrator

The accumulator `acc` holds 9 integer and 7 fractional bits. Each reference cycle it adds KI times the sign of the sampled comparator and KF times (up − dn), and the sum is clamped to 32.0 and 479 + 127/128. The modulator input `word` is the new accumulator plus a kick of KP times (up − dn), clamped to the same range. The kick therefore lasts one cycle and never enters `acc`.

| Gain | Bits | Unit | Largest |
|---|---|---|---|
| KI | 8 | 1/128 code a cycle | 1.99 codes a cycle |
| KF | 8 | 1/8 code a read | 31.9 codes a read |
| KP | 8 | 1 code for one cycle | 255 codes |

A comparator output of 1 (ring late) raises the code, and so does an up flag. When both flags are read together they cancel and are both cleared.

The clamp flags are registered with `acc`. `clamp_high` is asserted while the last update reached or passed 479 + 127/128, and `clamp_low` while it reached or passed 32.0. They fall as soon as a step moves `acc` away from the limit, so a bang-bang loop pinned at a limit can toggle them. The sequencer should filter them.

## Flags and clear

`upflag` and `dnflag` are asynchronous. Each goes through two flops (`up_meta`, `up_sync`, marked `async_reg`). A flag is read in the cycle that its synchronised copy is high, and `clear` is registered high for the next cycle. The synchroniser still holds the old flag for two cycles after a read, so both synchronised flags are ignored for those two cycles.

We note two consequences for the loop model:

- A flag set while `clear` is high is lost, because the analog side holds both flags reset. `clear` is high from just after one reference edge to just after the next.
- A PFD that fires every cycle is read once every four cycles, or five when it sets its flag within the clock-to-output delay after an edge. KF and KP act at that rate during frequency acquisition, not every cycle. The testbench expects exactly 15 reads in 60 cycles of a flag set 1.5 ns after each edge.

## Comparator

`cmp` is held by the comparator's latch from its strobe (about 1.3 ns) to the next strobe. One flop (`cmp_q`) samples it on the next rising reference edge. The flow sees it as an ordinary input with about 2.3 ns of input delay into that flop alone.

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

`rst_n` is active low and synchronous to the reference, so it must come from a reset synchroniser. It must be held low for at least two reference edges. The first edge loads `acc` and `word` from the clamped `preset` and clears the rest. The second loads `code` with the integer part of the preset, so the DAC starts from the preset code. Icarus shows `code` unknown between those two edges.

## Co-simulation buses

The d_cosim shims of both simulators keep each port in one 32-bit word, so the 45 input bits take two buses. Verilator lists ports by width class before declaration order, and a 16-bit port comes ahead of a 29-bit one. `preset` is therefore declared first, and both simulators agree on the order below. Each bus is listed MSB first in the d_cosim instance.

| d_cosim input | Bus bits | Signal |
|---|---|---|
| 0 to 15 | preset[15:0] | preset, 9.7 |
| 16 to 23 | in[28:21] | kp |
| 24 to 31 | in[20:13] | kf |
| 32 to 39 | in[12:5] | ki |
| 40 | in[4] | dnflag |
| 41 | in[3] | upflag |
| 42 | in[2] | cmp |
| 43 | in[1] | rst_n |
| 44 | in[0] | clk (reference) |

| d_cosim output | Bus bit | Signal |
|---|---|---|
| 0 | out[11] | clamp_high |
| 1 | out[10] | clamp_low |
| 2 | out[9] | clear |
| 3 to 11 | out[8:0] | code8 down to code0 |

## Running it in ngspice

`make cosim` builds build/cosim/intpath.so (Verilator through vlnggen) and build/cosim/intpath.vvp (Icarus, loaded by ivlng). `howl.rtl.instance` writes the lines that place the logic between analog nets, with the static gains and preset tied to `d_pullup` and `d_pulldown`. The bridges are set as follows:

- adc_bridge inputs switch at vdd/2 with 1 ps delay. They add up to one time step of jitter, so the maximum step should stay near 10 ps.
- d_cosim outputs change 50 ps after the clock crossing, near a kit flip-flop's clock-to-output delay at tt (40 to 60 ps into 1 to 6 fF).
- dac_bridge outputs swing 0 to vdd with 20 ps edges.

The bridges carry no input capacitance. A bench should load `cmp`, `upflag` and `dnflag` with one flip-flop D pin each (0.59 fF for DFFHQNx1_ASAP7_75t_L at tt in the kit's Liberty) and the reference with the clock pins of 75 flip-flops (0.49 fF each, 37 fF in all) or the buffer that stands for them.

Verilator is the faster of the two. The 640 ns case deck takes 1.0 s in Verilator and 3.6 s in Icarus, with identical codes.

## Verification

| Check | Command | Result |
|---|---|---|
| Lint | `make rtl-lint` (Verilator -Wall) | clean |
| Testbench, Icarus | `make rtl-test` | 64 checks pass, no unknown output after reset |
| Testbench, Verilator | `make rtl-test` | 64 checks pass |
| Synthesis | `make rtl-synth` (Yosys read_slang) | 75 flip-flops, no latch, 861 generic cells |
| Co-simulation | `make cosim-test` (tests/test_rtl.py) | both simulators move the code the right way and agree |

The testbench drives intpath through its buses and compares every cycle with a cycle model of the accumulator, the word, the clear and the clamp flags. It checks the sign and size of each step, the flag protocol, both clamps with the largest steps and kicks pushing outward, the modulator's quantiser and state bounds every cycle, its mean at eight words from 32.0 to 479 + 127/128, and a 20000-cycle random walk across both clamps. It also fails on each of ten faults planted by hand: a swapped comparator sign, KF doubled, no blanking, one synchroniser flop, swapped flag bits, an up flag that wins over a dn flag, the top clamp at 511, an unclamped kick, a modulator coefficient of 1 in place of 2, and a modulator state left out of reset.

For the flow, `upflag` and `dnflag` are asynchronous and must be excluded from timing into `up_meta` and `dn_meta`.
