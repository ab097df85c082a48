# Pump linear range at the fast, high-passive crossing

At ff_rc_high (ff, 0.735 V, 0 C, rscale and cscale 1.2) the pump bench gave a linear range of 0.43 ps at N = 20 against the 3 ps row, while N = 16 gave 5.4 ps (pump bench, schematic). The trim chose code 7 at N = 20 and code 3 at N = 16. At code 7 the fitted attenuation from held to shared voltage was 14.8, against 4.4 for the untrimmed attenuation of the same run and 4.3 to 5.2 at the other crossings, and G at the trimmed code was still 0.257.

Code 7 is the first code with ptrim3 low, which adds share capacitance, and cscale 1.2 enlarges that step. A shared voltage that moves three times less than the held one points at a share or sweep that had not settled at that code, so the short chord that the bench reads may come from the measurement and not from the pair. We have not yet found which. The pump's rows at the three sign-off corners are unaffected, and the crossing stays a listed miss until a run at ff_rc_high with the sweep's waveforms shows the cause.
