# Control logic

The control logic is one top, `pllctl`, clocked by the 250 MHz reference. It starts the loop from reset, searches the band, runs frequency and then phase acquisition, declares lock, and recovers from a lost lock or an integrator clamp without a reset. Its ports and registers are those of the interface note, sections Logic top and Registers. Every module is synthesisable SystemVerilog in rtl/, one module a file, and every counter and timer counts reference cycles.

| Module | Function |
|---|---|
| `pllctl` | top, reset synchroniser, integrator preset and code selection |
| `sequencer` | states, band hops, failure codes, event counters |
| `bandsearch` | binary search on the band counter, then a walk to the nearer of the two bands about the target |
| `trim` | ptrim from the table of the running ratio, by band group |
| `lockdet` | lock and loss of lock |
| `regs` | the sixteen registers |
| `integrator`, `dsm`, `pfdhold` | the integral path, as in the note Integral path logic |
| `pllctl_pkg` | reset values of the gains and trims, timing, state and error codes |

## Sequencer

The sequencer moves through the states below. Its state is readable in STATUS bits 7:4. Every analog control is a flop loaded from the next state, so each changes once, on the rising clock edge.

| Code | State | band | fast | PFD | pen, wide | Integrator | Gains |
|---|---|---|---|---|---|---|---|
| 0 | IDLE | kept | low | held | low | held at preset | none |
| 1 | START | 16 (first trial) | high | held | low | held at preset | none |
| 2 | SEARCH | trial band | high | held | low | held at preset, DAC at code 479 or 32 | none |
| 3 | HOP | one band on | high | held | low | held at preset | none |
| 4 | FREQ | found band | high after a band change | running, window Da | low | running | KF, KP |
| 5 | SETTLE | found band | low | running, window Da | low | running | KF, KP |
| 6 | PHASE | found band | low | running, window D | high | running | KI |
| 7 | LOCK | found band | low | running, window D | high | running | KI |
| 8 | FAIL | kept | low | held | low | held at preset | none |

In normal operation the states follow in the order of the table:

- START waits 24 cycles with fast high before the first count. It does not charge a tail gate that starts at vdd, which slews down at the regulation amplifier's current for microseconds even with the bias running, so after power-up rst_n is held low until the tail has settled (note Block interfaces, section Logic top).
- SEARCH runs the band search with fast high and the DAC swinging between the ends of its span.
- FREQ releases the PFD on the next falling reference edge and acquires frequency with the pump off and the narrow window. It ends after 32 cycles with no flag read.
- SETTLE releases fast and keeps frequency acquisition running while the tail settles on its filter. It ends after 64 cycles, once the last 32 have had no flag read.
- PHASE widens the window, starts the pump and turns KI on. KF and KP are off, because the PFD is silent at every lock point the sampler can pull to.
- LOCK follows as soon as the lock detector asserts `locked`.

A flag read in PHASE sends the loop back to FREQ. A loss of lock in LOCK does the same, on the same band, and adds one to the losses in EVENTS. In both cases fast stays low and SETTLE is skipped, because the band has not changed.

An acquisition counter bounds FREQ, SETTLE and PHASE. It counts every cycle from the end of the search, or from a loss of lock, through those states and through any hop, and it is cleared only by lock and by a new start. When it reaches 4000 cycles (16 µs) outside LOCK, the run fails with error 7. A loop that limit-cycles about the narrow window therefore ends in FAIL rather than staying busy with error 0.

The integrator is held at its preset outside FREQ to LOCK, so the DAC shows the preset code (324) from the first instant of reset and through each hop. During the search the DAC is driven to codes 479 and 32 instead (section Band search). The PFD is held in the same states, so the charge pump cannot move vp while the counter counts.

## Timing and lock-time budget

No step of the logic depends on the ratio, so the cycle counts below hold at N = 16, 18 and 20 alike. They are measured by the sequencer testbench from the release of rst_n, with no flag and a balanced comparator.

| Step | Cycles | Time |
|---|---|---|
| Reset synchroniser | 2 | 8 ns |
| START | 24 | 96 ns |
| SEARCH, 6 counts of 87 cycles and one to hand over | 523 | 2.09 µs |
| SEARCH when the last band of the binary search is counted again | 610 | 2.44 µs |
| FREQ, least | 32 | 128 ns |
| SETTLE, least | 64 | 256 ns |
| PHASE, 256 quiet cycles and a balanced window | 257 | 1.03 µs |
| Release to lock, least | 902 | 3.61 µs |

| Acquisition time-out, from the end of the search | 4000 | 16.0 µs |

The least time to lock is 3.61 µs, or 3.96 µs when the last band of the binary search is counted again. Each band that the walk crosses beyond the first adds 87 cycles. The rest of the 10 µs of the specification, 1598 cycles or 6.4 µs, is left for frequency acquisition from the error that the search leaves (at most about half a band step) and for one band hop. A hop costs 16 cycles in HOP, then FREQ, SETTLE and PHASE again, 369 cycles at the least.

The acquisition time depends on the gains and the block models, so it is measured on the model. The slowest acquisition measured is 13.4 µs from 100 MHz fast with the band forced at ss (model bench, DR6 case, with KF of 4), which is about 3340 cycles. The time-out is sized from it with a fifth as margin. With 3000 cycles this acquisition ran into the time-out. It lies past the 10 µs of the specification on purpose, because a count inside the lock-time budget (7.8 µs or less) would turn these measured acquisitions into failures. A run that never locks ends in FAIL 4636 cycles (18.5 µs) after release when the search takes seven counts, and 87 cycles later for each further count of the walk.

Each count of the search takes 87 cycles:

| Part | Cycles |
|---|---|
| tail settling on the new band, fast high | 16 |
| cclear high | 2 |
| gate high (W), DAC at code 479, 32 for the middle 32 cycles, then 479 | 64 |
| ripple settling, then count read | 4 |
| decision | 1 |

## Band search

The counter counts the divide-by-2 output over W = 64 reference cycles, so the target is 32·N counts (512, 576 and 640). A band reads slow when its count is below the target. The search first sets band bits from bit 4 down, keeping each bit that reads slow.

The tail gate follows each band change through its fast filter, whose time constant (36, 65 and 159 ns at ff, tt and ss in the model bench's fits) is comparable with the 16 cycles of settling. Each count therefore leans toward the band counted before it, by about 0.3 of the distance at ss. After the binary search's jumps of 8 and 4 bands this can misplace the target by more than a band (note Band search and the tail's lag). The binary search is therefore followed by a walk of single steps:

- From the last band of the binary search the walk counts the next band toward the target, and goes on in that direction while the bands still read on the same side.
- Once a band reads on the other side, the target lies between it and the band before it. The count of the new band leans toward the other by one step's lag. If the other band's count came from the opposite side, that band is counted once more, from the new band.
- Both counts then lean toward each other by the same amount, so the search keeps the band whose count is nearer the target, the lower one on a tie.

When the last band of the binary search and the band before it already lie on either side of the target, the walk takes one count, otherwise two. Band 0 is reached by the walk when every band reads fast.

The search ends out of range in two cases:

- the walk reaches band 31, which reads slow by more than both its own step (its count less that of band 30) and a 32nd of the target, error 1;
- the walk reaches band 0, which reads fast by more than both its own step (the count of band 1 less its own) and a 32nd of the target, error 2.

Each band is counted at the middle of the DAC's span in frequency. The DAC sits at code 479 from the start of the search, and is driven to code 32 for the middle half of each gate, from its 16th cycle to its 48th. The count is then the mean of the band's frequencies at the two ends of the span, whatever the corner's varactor curve. The step at the 16th cycle and the step back at the 48th lie inside the gate and are alike, so the DAC's settling (6 to 10 ns) adds to one half what it takes from the other. Only the varactor's curvature leaves a difference, and the count reads 0.18 to 0.23% low, worked from the committed fits' curvature and DAC time constants.

The loop therefore locks within about half a band step of the middle of the span at every corner, which is where the specification's drift margin (the span less twice the drift, one band step and two DAC counts) places it. Acquisition starts from the preset code, 324. With the committed parameter sets the middle of the span lies near codes 326, 308 and 346 at tt, ss and ff:

| Corner | Span, code 32 to 479 | Middle of the span | Drift on the two diagonals |
|---|---|---|---|
| tt | 10.7% | code 326 | −0.4%, −1.0% |
| ss | 9.1% | code 308 | −3.4%, −2.6% |
| ff | 10.7% | code 346 | +2.4%, +1.2% |

Before the search counted at the middle, it counted at the preset code. At ss the preset lies 0.37% above the middle, and at N = 16 with the target 0.45 of a band step above band 6 the loop locked at code 352 and left two codes between the end of the ring's fall and the clamp (note Band search and the tail's lag).

A 32nd of the target is 3.1%, less than the DAC's least reach of 4.5% from the middle of its span, so an end band that misses by less is kept and the integrator pulls it in. An integrator clamp there then ends the run with error 3 or 4. A falling step at either end counts as out of range.

The 10-bit counter wraps above 8 GHz. This cannot mislead the search as long as band 16 runs below 8 GHz. The search counts band 16 first and only goes up from a band that reads below the target, by at most 8 bands of at most 3% in the binary search and one band in each step of the walk, which stays below 1024 counts.

## Gains

GAIN_I and GAIN_F hold the integrator's gains. Their reset values are set in `pllctl_pkg`:

| Gain | Unit | Reset |
|---|---|---|
| KI | 1/256 code a comparator decision | 1 |
| KF | 1/8 code a flag read | 4 |
| KP | 1 code for one cycle | 16 |

The integrator accumulates in 9.8 bits and passes the upper 16 bits (9.7) to the modulator, so KI = 1 moves the DAC's mean code by 1/256 code. This least step keeps the integral zero low enough against the bandwidth at the lowest G of the shared trim codes (design note Peaking at the slow corner). Near the preset code a code moves the ring 1.2 to 1.3 times as far as near code 256, so KP is 16. On the logic bench around the model, KP of 19 or more limit-cycled about the narrow window at ff and 12 missed lock at ss (design note Drift and the lock code).

## Trim

ptrim is the 4-bit field of TRIM16, TRIM18 or TRIM20, chosen by the running ratio, at bits 4·g + 3 to 4·g for band group g = band[2:1], so bands eight apart share a code. With the tail reference the bands move together over the corners. At N = 20 the slow corner locks three or more bands above tt and ff, in a group of its own, and takes a higher code. At N = 18 tt and ss lock in one group, which takes code 9, between tt's bandwidth limit and ss's peaking limit. The bands at lock are those of the logic bench on the committed parameter sets. vref is stiff, so the proportional gain is the pump's G.

| Ratio | Bands at lock, tt, ss, ff | Codes, tt, ss, ff | Register |
|---|---|---|---|
| N = 16 | 6, 6, 6 | 8, 8, 8 | 0x8888 |
| N = 18 | 14, 15, 13 | 9, 9, 8 | 0x988B |
| N = 20 | 22, 25, 21 | 8, 11, 8 | 0x88BB |

At N = 16 every corner locks at band 6, so one code must serve all three, and G at one code spreads about 2.7 to 1 from ss to ff. The pump's 3.68 fixed cells place the shared code 8 between ff's bandwidth limit and ss's bandwidth and peaking limits. Model runs (seed 1, noise on) on the model bench fits at commit 077100b, with G at code 8 scaled to 3.68 fixed cells, gave 18.23 MHz at ff and 6.60 MHz with 1.34 dB at ss, at N = 16 (model, design note Loop gains and trim table, section Fewer fixed cells). The model bench runs at commit 5a792fb, one at each corner, gave 7.37 to 17.42 MHz and at most 1.00 dB of peaking over every corner and ratio (model, design note The model's pump ceiling and trim law at ss). A gain measured at start-up would tell the corners apart where the band cannot.

## Lock detector

The detector runs in PHASE and LOCK. It counts cycles without a flag read or an integrator clamp, and counts the comparator's ones in consecutive windows of 64 cycles. A window is balanced when it holds 16 to 48 ones. `locked` is asserted once 256 cycles have passed without a flag read or clamp and the last complete window was balanced. It falls on the cycle after any flag read or clamp, which is late enough for the PFD hold to see it high and pulse hold for one period after a read in lock. Once asserted, `locked` does not depend on the comparator's balance. A loop that drifts toward a limit is caught by its clamp.

## Band hops and failure

The integrator's clamp flags toggle when a bang-bang loop is pinned at a limit, so each is scored: two up for a clamped cycle and one down for a free one. A score of 16 is a clamp (8 cycles pinned with KI off, about 32 cycles at half duty). In FREQ to LOCK a clamp high moves the band up by one and a clamp low moves it down, through HOP, with the integrator preset again. Each hop adds one to EVENTS bits 7:0.

The run fails, and the sequencer waits in FAIL with the PFD held, the pump off, fast low, the integrator held at the preset code and the band kept, in these cases:

| Error | Case |
|---|---|
| 1 | the search ended above the top band |
| 2 | the search ended below the bottom band |
| 3 | band 31 clamped high, or any band clamped high under the band override |
| 4 | band 0 clamped low, or any band clamped low under the band override |
| 5 | RATIO was 3 at the start |
| 6 | a fifth hop was due without a lock since the last one |
| 7 | 4000 cycles of acquisition without lock |

## Overrides, restart and reset

- RATIO is taken at the end of START, so a new ratio needs a restart. An invalid ratio leaves `sel` as it was.
- Writing CONTROL with bit 1 set restarts from START in any state and clears the error and EVENTS. With bit 0 (auto) clear the sequencer waits in IDLE after START until a restart.
- The band override skips the search and drives the band from BANDSET. The trim override drives ptrim from BANDSET bits 11:8.
- The code override drives the DAC from CODESET in every state and holds the integrator with CODESET as its preset, so the integrator starts from that code when the override is cleared.
- rst_n asserts reset at once and is released on the second rising edge after it rises, so a reset pulse of any width resets the logic over two rising edges. Every flop behind the synchroniser takes the gated reset asynchronously, so every output takes its reset value as rst_n falls, before any clock edge and with the reference absent. Registers accept writes from the third rising edge after release, and read 0 while reset is asserted. hold, clear and the preset code follow rst_n with no clock edge.
- The integrator and the modulator reset to a constant, as the kit's asynchronous flops need, and load the preset synchronously while the sequencer holds them. The code is the preset's in both cases.

## Timing of the inputs

The flow constrains the inputs as follows:

- `upflag` and `dnflag` are asynchronous. Their paths into `up_meta` and `dn_meta` are false paths, and any other path from them would be timed.
- `rst_n` is asynchronous at the reset synchroniser, so its paths into the synchroniser's two flops are false paths. Its paths through the gate to the flops' asynchronous resets (recovery and removal), the PFD hold and the code are timed like the register bus, although only its assertion travels them, because on release the synchroniser still holds reset.
- `cmp` changes a comparator delay after the strobe, which rises seven ring periods after the reference edge. Its input delay is 1.36 to 1.72 ns (strobe at 1.32 ns at N = 20 and 1.65 ns at N = 16, comparator 38 to 70 ps, pump bench, schematic). It enters one flop in the integrator and one in the lock detector.
- `count` holds still from two cycles after the gate closes and is read on the fourth edge, so its paths take four cycles, with the hold check kept at the launching edge.
- The register bus is an ordinary synchronous input with a fifth of the period outside the block either way, and `rdata` a combinational output.

## Layout

The logic goes through the kit's stock OpenROAD flow on the low-threshold cells, by `flow/run.sh` or `make flow`. Synthesis maps at the slow corner. Placement, clock tree, routing and their repair steps see both the slow Liberty (SS, 0.63 V, 100 °C) and the fast one (FF, 0.77 V, 0 °C), which lie outside the specification's supply range on both sides. The routed layout is then timed again with the committed constraints and its extracted parasitics. Every cell and net delay is derated by 5%, late on late paths and early on early ones, so a setup check takes a late launch and an early capture clock and a hold check the reverse. Power is taken at the typical Liberty (TT, 0.70 V, 25 °C) at 250 MHz, with every input toggling once in ten cycles and `cmp` every other cycle.

| Figure | Value |
|---|---|
| router violations | 0 |
| setup slack, slow and fast | 0.864 ns and 1.013 ns |
| hold slack, slow and fast | 0.056 ns and 0.018 ns |
| power, typical | 0.333 mW |
| cell area | 415 µm² in 3284 cells |

These come from the flow bench (routed layout, one-bench run at tt at commit 407d8a1, 6.2 minutes), with every flop but the PFD's release flop a DFFASRHQNx1 on its asynchronous reset or set. The recovery and removal checks of those resets are timed from rst_n through the reset gate, like the register bus, and from the synchroniser. The power rose from 0.217 mW with the synchronous resets. Of the 0.333 mW the flops take 34%, the combinational cells 37% and the clock tree 29%. The worst setup path is the half-cycle path from the falling-edge release flop of the PFD hold to the `clear` and `hold` outputs. The bus inputs have no least delay, while the clock tree reaches the flops about 100 ps after the clock pin, so the repair adds about 450 hold buffers on them.

## Verification

| Test | Command | Result |
|---|---|---|
| Lint, Verilator -Wall, intpath and pllctl | `make rtl-lint` | clean |
| Band search testbench, Icarus and Verilator | `make rtl-test` | 594 checks pass |
| Sequencer and lock detector testbench, Icarus and Verilator | `make rtl-test` | 151 checks pass |
| Reset test, Icarus | `make logic-reset` | reset_unknowns = 0 |
| Synthesis, Yosys | `make rtl-synth` | pllctl: 368 flip-flops (one on the falling edge, the rest with an asynchronous reset or set), 2836 generic cells, no latch; intpath: no latch |
| OpenROAD flow, routed and timed at the slow and fast corners | `signoff sim signoff/howlringclock.toml flow --corner tt` | as in the section Layout |

The band search testbench feeds a counter model from tables of band frequencies. It checks the band and error against the nearest band for three corner-like tables at every ratio and for every target between the counts of bands 9 and 12, a target 2.9% above a band, exact counts, both end bands within and beyond one step, a falling top step and a search restarted midway. For every target between the counts of bands 2 and 9 of a table with 1.5% steps it checks the band again with the oscillator following each band change through a 160 ns lag, as the tail does at ss, and accepts either band only when the target lies within a count of their middle. The search without the walk fails 29 of these targets. On every count it checks that cclear precedes the gate, that the gate stays open 64 cycles on a band that has settled and that the band holds until the count is read. The model's count is unknown while the gate is open and for two cycles after, so an early read fails.

The sequencer testbench drives the top with the same counter model, sticky flags from tasks and a comparator with a set number of ones in every 64 cycles. It checks every step's cycle count, the register reset values and fields, the loss of lock on a flag with its one-period hold, a flag in PHASE, lock with 16 and 48 ones but not 15 or 49, a hop each way, restarts at N = 16 and 18, the failure codes 1 to 7 with the outputs left safe, the acquisition time-out at exactly ACQUIRE_CYCLES (4000) cycles from the search, with a hop counted in and from a loss of lock, IDLE with auto clear, both overrides, a reset in lock and a reset pulse between two edges. Every cycle it checks the controls and gains against the state, the DAC code against the state and, in the search, against the cycle of the gate, and that no output is unknown.

A deliberate test bug, tests/rtl/nearer_band.patch, makes the walk keep the farther of the two bands about the target. Applied to a copy, it fails the band search testbench (114 of 594 checks) and the sequencer testbench (6 of 151 checks).

The planted logic fault of the sign-off configuration, tests/faults/search_fast_released.patch, leaves fast low during the band search, a slip in the list of states that hold it. The tail gate then follows each trial band only through its slow filter (tail_tau of 5 to 12 µs in the committed fits), so the search reads bands that the tail has not reached. Applied to a copy, the logic bench (`benches/logic.py` on the committed parameter sets, 0.6 minutes) gave 79 failed cases against none on the clean logic: no lock at any ratio and corner (the search ended near band 0 or 31, with error 1 or 2 at N = 16 and 20), all 54 drift cases, and the divider delay, band edge, 2.9% off, extra edge, tail discharged, PFD, phase jump and time-out cases. The row logic_bench caught it while the row passed. On the present parameter sets, from the model bench runs with the band bank's leakage replica, a patched copy again gave 79 failed cases against none on the clean logic (logic bench runs of 2026-12-24).

Another, tests/faults/flow_hold_margin.patch, writes the flow's hold margin with the wrong sign, so the repair steps stop 20 ps short of zero. On a patched copy the flow bench gave a hold slack of -0.015 ns at the fast corner (+0.001 ns at the slow one), so the row flow_hold fails, while setup and routing stayed clean.

The reset test holds every input unknown or toggling, asserts rst_n 0.5 ns after time zero and checks every output against its reset value 0.2 ns and 1.3 ns later, before the first rising edge at 2 ns. It then counts each output that is unknown after two edges of reset or after release with known inputs, a run that does not reach lock within 3000 cycles, and a reset in lock that does not return every output to its reset value and the sequencer to START before the next edge.
