# Start of the settling deck

The settling deck finds its operating point with the ring model's phase frozen, the logic in reset and the PFD held, and then runs two reference cycles in reset before the ring is let go. Three faults in that start showed once the charge-share pump and the constant-gm bias were in the deck.

## Operating point

The deck with the new pump failed its operating point at tt and ff: plain Newton, gmin stepping and source stepping all failed, and the transient's own operating point stopped with "timestep too small". The vref buffer of the bias block went to -1e7 V on the way. We took blocks out one at a time (loop deck at tt, schematic). Without the pump, without the PFD and charge pump, without the comparator, or with the trim at code 3 it still failed. With the ring model's taps replaced by DC sources at the same levels, source stepping converged.

The ring model held its starting phase as an .ic on theta (-4.175 cycles at tt). Source stepping scales an .ic value with the supplies, so while the operating point was sought theta swept through four ring cycles and the taps swung rail to rail between steps. The starting phase is now a constant inside the model's sources and theta starts at 0. The deck then converges by source stepping at tt and ff.

## Logic outputs at the operating point

d_cosim drives its outputs only once the transient runs. At the operating point the DAC therefore took code 0, and hold and clear were low. vi, held at the preset by its own .ic, stood against a DAC buffer whose output sat at 0.24 V (whole pll at tt), and it fell by 7 mV within 0.25 ns of the start and took about 10 ns to come back. The logic's code, hold and clear nets now carry an .ic at the clamped preset code with hold and clear high.

The bridges still drive 0 for the 70 ps that d_cosim's output delay and edge take at the start, and vdac dips to 0.26 V for about 0.1 ns. In the loop deck at ff vi then falls by 2.4 mV and recovers with the buffer's time constant of about 4 ns (6 ns at ss), so about 0.3 mV is left at the release 9 ns later. That is a few hundred kHz, gone within a few cycles, which the pull-in absorbs.

## Integration

With trap integration and a 3 ps step the deck stopped at ff 0.35 ns into the run, 10 ps after a falling edge of the behavioural tap0, with the time step collapsed ("timestep too small", then "singular matrix" on vp). The bias, sampler and ring model alone stopped the same way ("trouble with node xsamp.rb"); with static taps, with a 2 ps step or with gear integration they ran through. The taps drive the hold capacitors through 100 ohm, a time constant of about 4 ps, near the step.

Gear at 3 ps then stopped in the loop deck at tt 21.03 ns in and at ff 21.02 ns in, three reference cycles after the release, with "singular matrix" at an internal node of a flip-flop of the PFD or of the pump. We ran the same decks (start 25 ps) to 23 or 25 ns, and some to the end, with one change each:

| Change | tt | ff |
|---|---|---|
| gear, 3 ps | stops at 21.03 ns | stops at 21.02 ns |
| gear, 3 ps, 60 Newton iterations a point | stops at 21.03 ns | stops at 21.02 ns |
| gear, 3 ps, reltol 3e-4 | stops at 13.0 ns | |
| gear, 3 ps, abstol 1e-13, chgtol 1e-16 | runs to 23 ns | |
| gear, 2.5 ps | runs to 23 ns | stops at 19.03 ns |
| gear, 2 ps | whole run, 1865 s | whole run, 1874 s |
| trap, 3 ps | whole run, 1192 s | stops at 0.35 ns |
| trap, 3 ps, tap resistors 200 ohm | | stops at 0.35 ns |
| trap, 3 ps, xmu 0.4 | | stops at 1.34 ns |
| trap, 2.5 ps | | whole run, 1612 s |

Trap at 3 ps also ran the whole deck at ss (1368 s). More Newton iterations change nothing, so the step does not collapse for want of convergence but at one instant of the waveform, whatever the step. The bench therefore tries trap at 3 ps, then trap at 2.5 ps, then gear at 2 ps, each only after the one before stopped with its step collapsed, and prints how many it tried. At ff the first try stops within 0.4 ns, so the fallback costs seconds. The times above are for runs that shared the machine with five to seven others.
