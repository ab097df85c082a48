# DAC code while the integrator is held

The integrator and the modulator have synchronous resets, and the sequencer drives them from a registered output. On a band hop the DAC therefore kept the clamped code (479 or 480 after a clamp high) for two cycles into the hop before the preset reached the modulator's output. Clearing the code override had a similar step: the integrator's preset switched back to mid code on the same edge that released it, so the loop restarted from 256 rather than from CODESET.

The code output now shows the preset directly whenever the integrator is held. The preset follows the code override through one flop, so it changes on the same edge as the integrator's hold, and the integrator is released with CODESET still loaded. The sequencer testbench checks mid code on every cycle of HOP, START, SEARCH, IDLE and FAIL, and the code within two of CODESET after the override is cleared.
