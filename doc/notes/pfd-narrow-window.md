# Narrow window against the reset pulse

The effective narrow window is the filter delay less the reset pulse of the kit flops, so the two must track each other over corners. Two versions of the filter failed before the present one.

- The first dzpfd had four unloaded minimum inverters ahead of the window select. The first sweep at tt gave a narrow delay of about 33 ps against a 77 ps reset pulse. Every cycle then left a filtered pulse on both up and dn, even at zero error, so there was no dead zone at all.
- We then loaded each narrow stage with an ideal capacitor (1.2 to 1.4 fF). At tt this gave 45 to 50 ps, but the coarse sweep of the pfd bench at ff put the narrow edge near 15 ps. The capacitors shrink by cscale at ff while the flops only get faster, so the delay fell faster than the reset pulse (0.6 against 0.78 of tt).

We now build both chains of long-gate inverters with no capacitors (95 nm for the narrow stages, 180 nm for the wide ones). Their delay follows the transistors, so it tracks the reset pulse within a few percent over corners (0.80 and 1.39 of tt against 0.78 and 1.37). The pfd bench fails outright when a cycle at zero error gives a filtered pulse.
