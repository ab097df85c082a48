# Oscillator and counter at the crossings

The vco bench was run at the four crossings of the corner ranges with `make crossings` (schematic, each crossing in its own run folder, outside CI). Two crossings gave figures, one stopped with the bench's own error, and one ran out of time.

| Crossing | vco bench |
|---|---|
| ss_cold | every row met |
| ss_rc_low | kvco_p 38.06 MHz/V against at least 40, every other row met |
| ff_rc_high | stopped with "frequency still moving: 3.93469e+09 Hz then 3.92557e+09 Hz" |
| ff_hot_low | ran past its 40 minutes on a loaded machine, being run again |

The counter bench at ff_rc_high stopped in its transient with "Timestep too small" and "trouble with node srcr".

## Proportional gain at ss with low passives

kvco_p is the proportional varactor's gain at the band and code that give 5.0 GHz. It is lowest at the slow corner (54 MHz/V at ss, vco bench, one-bench run) and falls to 38.06 MHz/V with the supply, temperature and passives of ss_rc_low. The pump's trim reaches G = 0.25 only for a gain of 40 to 74 MHz/V, so at this crossing the loop would run below the G that the trim assumes. The miss is not repaired.

## Two stops, cause not found

- The vco bench reads each band point in two windows and refuses the point when the two frequencies differ. At ff_rc_high one band point read 3.93469 GHz and then 3.92557 GHz, 0.23% apart, so it had not settled within its window. Why it settles more slowly there has not been found.
- In the counter bench, srcr is the node between the 100 ohm resistor of the bench's clock source and the input of the auxiliary buffer that drives the divider. Why the step collapses there at ff_rc_high has not been found.

Neither crossing counts as met until both benches have run there to the end.
