# Short mismatch runs of the quad bench

## What we saw

The quad bench must run 30 seeds of threshold mismatch at one corner in 30 minutes on one core, and the ring with its buffers, the DAC, the sampler, the divider and eight extracted flip-flops runs at 14 to 18 s a simulated ns at tt on this machine. That leaves about 2 ns a seed. Three things made a short run read the wrong figure (schematic, tt, band 21 or 19 at the code that gives 5.0 GHz).

- Started like every oscillator deck, a run with no mismatch read 0.45 degree of quadrature error and 50.3% duty over its first 2 ns, and 0.02 degree and 50.02% after 10 ns. The qbuf inputs were still settling, at about 4 ns a time constant.
- A threshold offset in a first inverter moves the running level of its own self-biased input. Started from the reference run's last instant with the reference's input levels, a seed therefore settles again over several ns.
- With mismatch, the spacings between the p and n halves of the ring (ck90 to ck180 and ck270 to ck0) swing about their final value by about 0.15 degree, with a period near 2 ns, and lose little of it in 4.5 ns. The spacings inside one half (ck0 to ck90, ck180 to ck270) hardly move. Two 0.9 ns windows of seed 4 therefore differed by 0.29 degree, and the bench refused the run.

We also saw alternate ring periods differ, because the divide-by-2 on p2 loads every other edge.

## Cause

- The self-biased input settles through its 100 kohm bias resistor against the 40 fF coupling capacitor. It comes to rest where the first inverter's output has the same mean as its input, which is not the DC trip point, so no operating point gives it.
- An offset of 20 mV on the first inverter's nMOS moves that level by -3.5 to -4.3 mV, on its pMOS by +2.2 to +3.0 mV, and on the second inverter by at most 0.6 mV (the bench's reference runs at tt, ss and ff). Each millivolt at the input moves the pin's edges by about 0.1 degree.
- The p and n halves are held together only by the latch inverters, so their relative phase has its own slow and lightly damped mode. The start, taken from a run with no mismatch, is off by the seed's own p to n offset and excites it.

## Fix

- A reference run with no mismatch on the quadrature pins runs 10 ns first, and gives the duty and spacing with no mismatch (zero_duty_min_pct, zero_duty_max_pct, zero_phase_error_deg) to set beside the vco bench's.
- In the same run the odd qbufs, which drive no quadrature pin, each carry a 20 mV offset on one device. Their input levels against the even qbufs give the input shift per volt of offset for each of the four devices (input_shift_n1n and the like).
- Every seed starts from the last instant of the reference run: ring nodes, varactor gates, every buffer input and output, the gate bias and vi. ngspice keeps the last .ic of a node, so these override the deck's own start. Each qbuf input is moved by its predicted shift for the seed's offsets.
- Each seed runs 1.8 ns and is measured over the last 1.6 ns, most of one swing of the p to n mode. The two halves of that span must agree within 0.5 degree and 0.2 points, a check for a seed that did not start rather than for the swing.
- Every mean is over an even number of ring periods.

The bench's reading of seed 4 at tt lies within 0.07 degree and 0.05 points of the last 2 ns of a 4.5 ns run of the same seed from the same kind of start, and the bench's figures carry about that uncertainty.

## Time-out at tt in the sign-off run at commit 77f9bb8

In the whole sign-off run at commit 77f9bb8, beside the oscillator and model benches at three corners, the quadrature bench at tt ran past its 50 minutes at seed 26 of 30, so its rows had no value at tt. Seeds 7, 9, 10 and 11 found no operating point with KLU and took 4 to 7 minutes each with the sparse solver's retry, against about a minute for every other seed; at ss and ff the bench took 27.1 and 33.2 minutes. The seeds are fixed, so the same four retry in every run at tt. The bench's limit is now 75 minutes, as the loop benches'.

## Seed start with KLU

We ran the quad bench alone at tt on the schematic, with the seeds side by side (below) and the start unchanged, on the work tree on top of commit ab3bfb4. The same four seeds missed their operating point with KLU and passed with the sparse solver. Run by hand with KLU from the first start, seeds 7 and 9 logged a singular matrix in source stepping, at a node that changes from step to step (an internal node of the band bank's Nt1, of a flop, of the sampler or of the DAC), and then a transient operating point that stopped at too small a step. We take the cause to be the pivot check of KLU, which has no absolute pivot tolerance. A node held by .ic carries a far larger conductance than the 1 nS of gmin and rshunt that ties an idle node, so the matrix is badly scaled while the supplies are stepped up. A relative pivot of 0.1 let seeds 1, 7 and 11 through and not 9 or 10, so we did not use it.

KLU takes every one of the four seeds when ngspice's whole sequence starts from nodesets at the reference run's operating point (the Initial Transient Solution in its log). The nodesets cover every node that the seed does not hold with .ic and that no source drives, that is the bias, the tail reference, the band bank, the DAC reference, ladder and buffer, the buffer outputs and the flop, sampler and divider pins. The internal nodes of the flops, the sampler and the divider take none, because their states follow the ring's instant. Plain Newton then fails on a singular matrix and dynamic gmin stepping converges. With the bias nodes alone, seeds 9 and 11 failed again.

From that start alone (work tree on top of commit 3c11fc9) seeds 15, 20 and 21, which KLU had taken from the second or third start, missed their operating point. Each seed therefore tries, with KLU:

1. source stepping (the first start), as before,
2. the whole sequence from the nodesets (the third start),
3. the second and third starts without them.

The sparse solver remains the last retry, from every start. In the final run (work tree on top of commit 3c11fc9) no seed reached it. Seventeen seeds passed source stepping and seeds 15, 20 and 21 the second or third start, and their rows are the same as in the first run to the last digit. The other ten passed from the nodesets.

Per seed rows of seeds.csv at tt, sparse solver (first run) against KLU from the nodesets (final run, the same as hand runs of the decks):

| seed | f_ghz, sparse | f change | largest spacing change | largest duty change |
|---|---|---|---|---|
| 7 | 5.014545 | +10 kHz | 0.0001 deg | 0.0005 points |
| 9 | 4.983634 | +10 kHz | 0.0001 deg | 0.0005 points |
| 10 | 5.014277 | +10 kHz | 0.0003 deg | 0.0005 points |
| 11 | 5.039960 | 0 | 0.0001 deg | 0.0000 points |

These lie far inside the bench's own resolution of about 0.07 degree and 0.05 points. Seeds 3, 12, 22, 26, 27 and 28 moved by at most 0.0001 degree, 0.0001 points and 1 kHz. In the run from the nodesets alone, no row of the 30 moved from the first run by more than 0.0010 degree, 0.0008 points or 16 kHz.

## Seeds side by side

The seeds run on two threads, each starting one ngspice process in its own folder, and their rows are written in seed order, so the worst-case figures are those of a serial run. A failure stops the seeds not yet started.

Wall minutes of the bench at tt on the schematic (run_minutes as signoff prints it), the last three with the bench run alone:

| run | seeds | fallbacks | minutes |
|---|---|---|---|
| whole sign-off run at commit 77f9bb8 | one at a time | 7, 9, 10, 11 | past 50, at seed 26 |
| work tree on top of ab3bfb4, start unchanged | two at a time | 7, 9, 10, 11 | 12.1 |
| work tree on top of 3c11fc9, nodesets only | two at a time | 15, 20, 21 | 10.8 |
| work tree on top of 3c11fc9, final | two at a time | none | 10.2 |

The machine was lightly loaded in these runs, at 6 to 13 s a simulated ns against 14 to 18 in the whole sign-off run, so the bench will take longer there. We did not run the bench one seed at a time at this commit, nor at ss or ff.

The final run at tt gave phase_error_deg = 1.7129, duty_min_pct = 49.931 and duty_max_pct = 50.980 (schematic), as the first run did (1.7130, 49.931, 50.980).
