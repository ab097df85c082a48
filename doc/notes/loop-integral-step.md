# Integral step of the behavioural loop

The first behavioural loop (tests/cases/loop_behavioural.sp) never locked. Its phase error wandered over the whole ring period for 400 ns and vi ran from 0.22 V to 0.61 V.

Each bang-bang decision moved vi by 20 mV, which is 14 MHz at 700 MHz/V. The proportional path can only hold a frequency error of about 1 MHz at the gm pump's saturated current, so every integral step slipped the phase by several picoseconds a cycle and the sampler never caught it.

The integral step is now sized for 60 kHz a reference cycle, which moves the phase by 0.05 ps a cycle. The loop then settles from a 40 ps error in about 60 cycles and holds within 2 ps. The settling run sizes KI the same way from the ring's fitted integral gain and the DAC's measured step at its corner.
