# Narrowest up pulse did not set its flag

The first sticky flags were NAND latches set directly by the pulse gate output (fub, fdb), in parallel with the inverter that drives the pump. In the flag deck of the pfd bench at tt, the narrowest up pulse (error 58.9 ps, 1.8 ps above half supply on up) left upflag low. A runt on fub can just cross the output inverter's trip point while it is too short to flip the latch, so the pump saw a pulse that the logic never would.

We now set each flag from the pump input itself (up or dn) through a NOR latch whose set device is a 3-fin nMOS against a weak series pMOS pull-up. Its trip point lies well below half supply, so any pulse that crosses half supply on up or dn has already passed it for several picoseconds. The same run then set and cleared both flags at the narrowest pulse of both window settings.

## Runt at the narrow edge

The check failed again after the hold was added. In a pfd bench run at tt with KLU and a 3 ps step, the search put a grid point at an error of 27.5 ps, where up rose to only 0.44 V, crossed half supply and counted as the narrowest filtered pulse. upflag reached 0.23 V and fell back, so flag_min_ok was 0. A fine sweep in 0.25 ps steps (flag deck loads, KLU, 3 ps) showed a band of errors about 1 ps wide in which up crossed half supply and the flag stayed clear, with the peak of up reaching 0.48 V before the flag set. The first circuit had the same band about 2 ps higher (4.6 ps wide pulse peaking at 0.41 V, no flag), so it had passed only because no grid point fell inside it. The set device could not pull ufb low fast enough in a few picoseconds, and the 20 nm series pull-up recharged ufb before upflag had risen.

We widened the set devices to 14 fins and gave the pull-up device gated by the flag itself a 200 nm gate, so that ufb stays low until the flag has risen. The pull-up device gated by up stays at 20 nm to keep the load on up low. Fine sweeps of the final circuit with the bench's own settings (flag deck loads, sparse solver, 3 ps, schematic) give the following.

| Corner | Least swept error that sets upflag | Peak of up there | Least swept error at which up crosses half supply |
|---|---|---|---|
| tt | 30.5 ps | 0.324 V | 31.2 ps |
| ff | 24.25 ps | 0.333 V | 24.8 ps |

At both corners the flag therefore sets at least 0.25 ps of error before up first reaches half supply. The flag deck also shows each flag reset by a one-cycle clear at tt, ss and ff.

## Runt measured against a set flag

With junction geometry on the hand-written devices and the kit flops still without it, the pfd bench stopped at tt in its flag deck with "no filtered pulse at the narrowest error (wide 1, sign -1)". We reran its decks on that basis (schematic, tt, bench settings). The search had put the narrowest dn pulse of the wide setting at an error of -333.9 ps, a runt 2.9 ps wide that peaked at 0.362 V. In the flag deck, at 0.5 ps more error, dn peaked at 0.347 V and never reached half supply (0.35 V), although dnflag did set.

The search decks raised clear only at the start, so every pulse after the first met a flag that was already set. A clear flag is set by its 14-fin set device, whose drain falls while up or dn is still rising, and its gate-drain capacitance then loads the pulse. A deck that ran the same error twice, with dnflag clear and then set, showed the size of the effect.

| Error | dnflag before the pulse | Peak of dn | Filtered dn width |
|---|---|---|---|
| -334.4 ps | clear | 0.348 V | none |
| -334.4 ps | set | 0.402 V | 7.2 ps |
| -333.9 ps | set | 0.362 V | 2.9 ps |

A runt at the window edge is therefore about 0.75 ps of error wider against a set flag, more than the 0.5 ps that the flag deck adds. The search decks now pulse clear in every cycle, from 1.2 to 2.0 ns after each reference edge, so each pulse meets a clear flag as in the flag deck and in acquisition. In the next tt run (kit flops with junctions, narrow chain at 100 nm) the narrowest up pulse of the wide setting was 0.9 ps wide at 323.6 ps and peaked at 0.355 V in the search, and the flag deck at 324.1 ps gave 6.4 ps and 0.388 V, which is the step that 0.5 ps of error should give.
