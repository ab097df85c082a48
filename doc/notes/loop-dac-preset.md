# DAC code at the start of the settling run

The integral-path logic resets synchronously, so its DAC code stayed at 0 until the second reference edge in reset. The settling run's operating point therefore put vi at the DAC's code 0, about 0.16 V, some 0.15 V below the preset, and the dacbuf's 30 MHz output filter needed about 40 ns to bring vi to the preset. The behavioural ring would have run 100 MHz fast for several nanoseconds, so the phase error at the first counted sample was no longer the one the run set.

The logic now drives the clamped preset to the DAC combinationally while rst_n is low, from the first instant of the run (tests/test_rtl.py checks it at 0.5 ns, before the first clock edge). The bench also holds vi at the preset voltage while the operating point is found. The ring model's phase stays frozen until two reference cycles after the start, so what little settling is left does not move it.
