# Pump bench at N = 16

The pump bench moves the tap's phase once a reference cycle, while the sampler tracks. It did so 2.5 ns after each reference edge, which is half a tap period from the edges at N = 20 but exactly ten periods at N = 16. There the first N = 16 sweep at ff placed two rising edges within 40 ps of each other and stopped. The move now falls half a tap period from the edges at either ratio (2.5 ns at N = 20, 2.625 ns at N = 16).

The chord measure of the linear range also read 0.11 ps at N = 16 at tt, because a sample 0.14 ps from the pump's zero was 13% off the line by 0.4 ps V of area, a few thousandths of a picosecond of error. An area within 0.05 ps of the line, at the small-signal slope, now always counts as on it, as the detector's own linear range already did with its 2 mV floor.
