# Ring varactors that did not tune

## What we saw

The first ring had each varactor gate tied straight to its ring node, with source and drain on vp or vi. In exploratory ring decks at tt with 2.5 mA of tail current, moving vi from 0.15 V to 0.50 V changed the frequency by only 1.5%, and almost all of that came between 0.15 V and 0.25 V. Above 0.3 V the integral varactor did nothing at all.

## Cause

At 5 GHz the ring swings from vss to a tail voltage of about 0.40 V. An nMOS varactor only reaches its C-V step when the gate sits about 0.25 V above its channel, so with a directly connected gate the useful control window is roughly 0 to 0.15 V. The DAC buffer delivers 0.15 V to 0.50 V, so most of its codes would have been dead, the same fault the design review found for the DAC range (DR2).

## Fix

Every varactor gate is now AC-coupled to its ring node through a capacitor and held at vdd through a resistor. The gate then idles at vdd minus the control voltage (0.55 V to 0.20 V over the DAC range), which sweeps the whole C-V step whatever the tail voltage. A first version with larger varactors then gave 11% of tuning from 0.15 V to 0.50 V, nearly linear in vi. The integral varactor now has 640 fins and 160 fF of coupling, sized for the drift over supply and temperature, and gives about 11% between the DAC clamp codes (vi 0.185 V to 0.50 V) in the vco bench at tt. The proportional varactor works at vref = vdd/2.

- The bias resistor is 2 kohm. At 1 kohm it loaded the ring nodes and cost 6% of frequency in the vco bench decks; at 4 kohm the gate bias took over 1 ns to settle after the operating point.
- The coupling capacitor is about 2.5 times the varactor's largest capacitance, so most of the C-V step reaches the ring node.
