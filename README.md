# howlringclock

howlringclock is the transmit clock of a 20 Gb/s quarter-rate serializer. It is a sub-sampling PLL around a four-stage pseudo-differential ring oscillator, 4.0 to 5.0 GHz in four quadrature phases, from a 250 MHz reference with N = 16, 18 or 20. It is designed on the ASAP7 predictive kit with low-threshold FinFETs at 0.70 V ± 5%, 0 to 100 °C, as hand-written SPICE for ngspice and synthesisable SystemVerilog.

The loop is hybrid. The analog proportional path (sampler, pulsed gm pump with charge-share attenuation, and a resistor filter) sets the phase noise. The digital integral path replaces the loop-filter capacitor: a StrongARM comparator gives the sign of the phase error, the logic integrates it, and a second-order delta-sigma modulator dithers a 9-bit R-2R DAC onto the integral varactor. A band search over 32 tail-current bands and a dead-zone PFD set the ratio before the sampler takes over.

```
 refclk ─┬──────────────► sampler ──► gm pump ──► R ∥ C2 ──► vp ──────────────┐
         │                   ▲  held voltage ──► StrongARM ──► cmp ─┐          │
         ├──► dead-zone PFD ─┼─► charge pump ─────────────► vp      │          ▼
         │        ▲          │   up, dn flags ─────────────────┐    │     ring (4 stages, 8 phases)
         │        │          │                                 ▼    ▼          ▲  ▲
         │     divider ◄─────┴── aux buffers ◄── ring     integrator ─► DSM ─► 9-bit DAC ─► buffer ─► RC ─► vi
         │    /2, 2/3 x3 ──► band counter                                          band bank ─► tail
         └──────────────────────► control logic
 ring ──► quadrature buffers ──► ck0 ck90 ck180 ck270 (each into a serializer input flop)
```

## Set-up

Two commands do all the set-up on a fresh machine, from a clone:

| Command | What it does |
|---|---|
| `make loop` | installs the Python packages, builds the logic for co-simulation and runs the main job, the settling run of the loop at the typical corner (about 20 minutes on this machine) |
| `make test` | installs the Python packages, builds the logic and passes the tests (pytest, the RTL testbenches in Icarus and Verilator, the logic's reset test in Icarus, synthesis in Yosys) |

## Results

Every transistor carries the junction geometry of its fins (design note Junction geometry). The table gives each row of the specification from one whole sign-off run, named in it, and says whether the figure is from the schematic (transistors with estimated wire loads; nothing analog is drawn), the model, the routed layout of the logic or an estimate. The datasheet (doc/datasheet.md) holds the project's own rows beside these, with the pins, registers and plots, and `signoff/pending` lists what is open. The figures of earlier designs, without junctions, are kept in the note Run history.

<!-- BEGIN GENERATED TABLES -->
<!-- END GENERATED TABLES -->

## Other jobs

| Command | What it does |
|---|---|
| `make bench BENCH=vco CORNER=ss` | one bench at one corner |
| `make cycles` | the ten-cycle run of the whole pll on transistors |
| `make budget CORNER=tt` | the jitter budget at one corner, printing its lines and saving each line's spectrum |
| `make logic-reset` | the logic's reset test, which prints `reset_unknowns` |
| `make flow` | the logic's OpenROAD flow into build/flow, routed and timed at the slow and fast corners |
| `make model-params RUN=...` | the logic bench's parameter sets from a model bench run at tt, ss and ff |
| `make crossings` | the shortest bench of each block at the four crossings of the corner ranges, written into doc/crossings.md |
| `make wireload` | every bench at wireload = 2, then the report doc/wireload.md |
| `make datasheet SIGNOFF_OUT=build/signoff/howlringclock RUN_COMMIT=...` | the tables of doc/datasheet.md and of this page from a sign-off run |
| `make plots` | the datasheet's plots from that run's folders |
| `make signoff` | the whole sign-off, as CI does |

The bring-up code in sw/ runs on the model through the Verilator harness that `make model` builds. It takes the plusargs of a parameter set such as tests/cases/params_tt.args with `+job=bringup +ratio=20 +limit=5000`, and prints the band, ptrim and DAC code on lock or the logic's error code (Block interfaces, section Bring-up code).

## Sign-off

The project needs the machine's sign-off command, `signoff`, with ngspice 45, Verilator, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT` and, for the logic's layout, the OpenROAD flow scripts under `$FLOW_HOME`. `signoff run signoff/howlringclock.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's rows, copied unchanged in `signoff/howlringclock.limits.toml`, and to the project's own rows. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`, which CI prints. `.ci/run` installs what it needs, builds everything from source, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

The faults check plants each deliberate bug of tests/faults in a copy after the whole run and reruns the row that must catch it. The filter and layout faults are planted only at a release (`release = true`), because three model bench reruns or a whole flow would take CI's sign-off past its time.

| Fault | Slip | Row |
|---|---|---|
| search_fast_released | fast left low during the band search | logic_bench |
| dac_leg_short | leg of DAC bit 5 written as R | dac_monotonic |
| filter_resistor_doubled (release) | filter resistor written as 4.4 kohm | bandwidth_high |
| flow_hold_margin (release) | hold margin of the repair with the wrong sign | flow_hold |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top netlist pll |
| rtl/ | the control logic and its integral path |
| model/ | the real-number model of the loop, its harnesses and the bring-up DPI glue |
| flow/ | the OpenROAD flow of the logic: configuration, constraints and report script |
| sw/ | the C bring-up code |
| benches/ | the benches that signoff runs |
| howl/ | Python shared by the benches: deck running, junction geometry, waveform measurements, the behavioural ring for the settling run, the pump's trim law, the jitter budget, the spur and the datasheet's tables |
| tests/ | pytest and RTL tests; tests/cases holds the project's own test inputs and tests/faults the planted faults |
| doc/ | block interfaces, the design review, the datasheet and the design notes, one failure a note |
| signoff/ | the sign-off configuration, the locked limits and the open items |

## Packages

Python 3.11 with numpy, scipy, pytest and matplotlib from PyPI (requirements.txt). The specification names Verilator and Icarus for the logic; both are used as installed on the machine.
