# Narrow window against the reset pulse

The effective narrow window is the filter delay less the reset pulse of the kit flops, so the two must track each other over corners. Two versions of the filter failed before the present one.

- The first dzpfd had four unloaded minimum inverters ahead of the window select. The first sweep at tt gave a narrow delay of about 33 ps against a 77 ps reset pulse. Every cycle then left a filtered pulse on both up and dn, even at zero error, so there was no dead zone at all.
- We then loaded each narrow stage with an ideal capacitor (1.2 to 1.4 fF). At tt this gave 45 to 50 ps, but the coarse sweep of the pfd bench at ff put the narrow edge near 15 ps. The capacitors shrink by cscale at ff while the flops only get faster, so the delay fell faster than the reset pulse (0.6 against 0.78 of tt).

We now build both chains of long-gate inverters with no capacitors (100 nm for the narrow stages, 180 nm for the wide ones). Their delay follows the transistors, so it tracks the reset pulse within a few percent over corners. Before any junction geometry was written, the 95 nm chain ran at 0.80 and 1.39 of its tt delay at ff and ss, against 0.78 and 1.37 for the reset pulse. The pfd bench fails outright when a cycle at zero error gives a filtered pulse.

## Junctions on the kit flops

With junction geometry stamped on the kit's extracted flops as well as on our own devices, the reset pulse at zero error grew from 83.9 to 96.1 ps at tt (pfd bench decks on the schematic, with junctions on the hand-written devices alone and then on both). The 95 nm chain then put the narrow window at 27.1 ps (up) and 29.4 ps (dn) at tt, and at 20.7 and 22.2 ps at ff (pfd bench, one-bench runs). Every row was met, but the window at ff lay 0.7 ps above its 20 ps row. Note that the bench gives the largest silent error it tried, so the edge itself can lie up to 4 ps higher.

We lengthened the narrow stages to 100 nm. The wide chain is fed from the narrow tap and moves with it. The pfd bench then gave the following (one-bench runs on the schematic, kit flops extracted with junctions).

| Corner | Reset pulse | Da up | Da dn | D up | D dn | D less Da less 150 ps |
|---|---|---|---|---|---|---|
| tt | 96.2 ps | 32.3 ps | 34.7 ps | 319.6 ps | 326.4 ps | 134.9 ps |
| ss | 133.1 ps | 49.7 ps | 53.5 ps | 466.2 ps | 471.1 ps | 262.7 ps |
| ff | 73.7 ps | 24.8 ps | 26.3 ps | 255.0 ps | 256.7 ps | 78.7 ps |

At ff the narrow window follows the reset pulse exactly (0.77 of tt for both), but at ss it grows to 1.54 of tt against 1.38, because the long-gate stages lose more speed at low supply and high temperature than the flops do. From the up window at ff to the dn window at ss it spans a factor of 2.2. The 100 nm chain leaves 4.8 ps to the lower row at ff and 6.5 ps to the upper row at ss, and no length of this chain can leave more than about 5.3 ps to both. The dn window is 1.5 to 4 ps wider than the up window at every corner.
