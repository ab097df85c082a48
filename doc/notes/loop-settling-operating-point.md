# Start of the settling deck

The settling deck finds its operating point with the ring model's phase frozen, the logic in reset and the PFD held, and then runs two reference cycles in reset before the ring is let go. Three faults in that start showed once the charge-share pump and the constant-gm bias were in the deck.

## Operating point

The deck with the new pump failed its operating point at tt and ff: plain Newton, gmin stepping and source stepping all failed, and the transient's own operating point stopped with "timestep too small". The vref buffer of the bias block went to -1e7 V on the way. We took blocks out one at a time (loop deck at tt, schematic). Without the pump, without the PFD and charge pump, without the comparator, or with the trim at code 3 it still failed. With the ring model's taps replaced by DC sources at the same levels, source stepping converged.

The ring model held its starting phase as an .ic on theta (-4.175 cycles at tt). Source stepping scales an .ic value with the supplies, so while the operating point was sought theta swept through four ring cycles and the taps swung rail to rail between steps. The starting phase is now a constant inside the model's sources and theta starts at 0. The deck then converges by source stepping at tt and ff.

## Logic outputs at the operating point

d_cosim drives its outputs only once the transient runs. At the operating point the DAC therefore took code 0, and hold and clear were low. vi, held at the preset by its own .ic, stood against a DAC buffer whose output sat at 0.24 V (whole pll at tt), and it fell by 7 mV within 0.25 ns of the start and took about 10 ns to come back. The logic's code, hold and clear nets now carry an .ic at the clamped preset code with hold and clear high.

The bridges still drive 0 for the 70 ps that d_cosim's output delay and edge take at the start, and vdac dips to 0.26 V for about 0.1 ns. In the loop deck at ff vi then falls by 2.4 mV and recovers with the buffer's time constant of about 4 ns (6 ns at ss), so about 0.3 mV is left at the release 9 ns later. That is a few hundred kHz, gone within a few cycles, which the pull-in absorbs.

## Integration at ff

With trap integration and a 3 ps step the deck stopped at ff 0.35 ns into the run, 10 ps after a falling edge of the behavioural tap0, with the time step collapsed ("timestep too small", then "singular matrix" on vp). The bias, sampler and ring model alone stopped the same way ("trouble with node xsamp.rb"); with static taps, with a 2 ps step or with gear integration they ran through. The taps drive the hold capacitors through 100 ohm, a time constant of about 4 ps, near the step, which trap does not damp. The settling deck now runs with gear integration. Its ring is behavioural, so gear's damping cannot slow it, and the blocks are ordinary settling circuits. If the step still collapses, the deck runs once more at 2 ps.
