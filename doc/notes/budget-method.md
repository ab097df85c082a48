# Jitter budget

The budget estimates the integrated jitter at 5.0 GHz from 10 kHz to 100 MHz, line by line, from simulated sensitivities and device noise taken through the loop's transfer functions. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate. `make budget CORNER=tt` runs it at one corner outside the sign-off run, and the model bench calls the same `estimate()` for its jitter row.

## Ring

We run one transient of the oscillator at the band and DAC code that give 5.0 GHz, with its real loads: the quadrature and auxiliary buffers, the sampler, the divide-by-2 and the serializer flops. The flops come from the kit's CDL netlist, because they load only the quadrature buffers' outputs, two stages from the ring nodes, and the extracted cells would double the run.

- Twenty charge kicks of 2 fC (triangles 4 ps wide) go into p0, three ring periods apart and each a twentieth of a period later in the cycle than the last. A straight line through the crossings of p0 - n0 on either side of each kick, with its own step at the kick, gives the delay that the kick caused. Crossings within 1.2 periods after a kick are left out while the swing recovers. Delay over charge is the impulse sensitivity h in s/C.
- The same run then steps 40 uA into the tail, 20 mV onto vp and 5 mV onto vi, which give df/dI, kvco_p, kvco_i and the varactors' load on vi.
- Twelve instants over one period before the first kick bias each of the four devices that drive p0 alone, every terminal held at its level and its drain current sensed. A .noise deck at each instant gives each device's current noise.
- Following Hajimiri and Lee, A General Theory of Phase Noise in Electrical Oscillators (the sections on the impulse sensitivity function, on the upconversion of 1/f noise and on cyclostationary noise sources), white noise S_w gives a fractional frequency noise of mean(h² S_w) over the cycle, and flicker noise, modulated by the bias over the cycle, gives mean(h √S_fl)². The eight ring nodes are alike and their devices independent.
- The white level also gives the model's ring_jitter, the random walk of the free ring's edge over one reference cycle, √(S_y T_ref / 2).

The kit's model card carries no noise parameters, so the devices' flicker noise is the BSIM-CMG default. The thermal noise of the varactor gate resistors reaches the ring nodes through the coupling capacitors at about 1% of the devices' white noise, and is left out.

## Other sources

| Line | Simulated | Enters the loop |
|---|---|---|
| reference | nothing: a stated -150 dBc/Hz floor at 250 MHz, rising as 1/f below 100 kHz | at the detector, low-pass |
| tail and bias | .noise of the bias block and band bank at the band, the tail held at its running level | through df/dI at the ring, high-pass |
| sampler and pump | integrated .noise of the held differential and of the share capacitors' differential in track (kT/C), and of vp with the pump on and off | kT/C through the held slope at the detector; vp through kvco_p for the window's share of the cycle (five ring periods) |
| DAC and modulator | .noise at vi of the bias, ladder and buffer at the code, with the varactors' measured load, and the gain from the ladder to vi | thermal noise through kvco_i; second-order shaped quantisation of lsb²/12, held a cycle, through that gain and kvco_i |
| bang-bang | nothing | the decision's error, variance 1 - 2/π for a Gaussian error, through the integral path |

The share capacitors' differential is cleared by a switch every cycle, and the kT/C that it leaves is shared onto the pair with the held voltage. Referred to the held differential it is multiplied by Cx/Ch, which equals the ratio of the two kT/C powers, so no capacitance has to be read from the netlist. The external 20 uA bias is taken as noiseless. The comparator's own noise is not simulated.

## Loop

The proportional path corrects G times the timing error each reference cycle. The bang-bang path adds its step times sign(e) to the frequency, a cycle later, and is linearised at the phase-error rms σ as K = step √(2/π) / σ. With C(z) = G + a/(z - 1) and a = K / (f_ref f_out):

| Source | Transfer to the output's timing |
|---|---|
| reference, detector | C / (z - 1 + C) |
| ring, tail, pump, DAC, modulator (frequency noise, integrated to phase) | (z - 1) / (z - 1 + C) |
| bang-bang decision error | b D / ((z - 1)(z - 1 + C)), b = step / (f_ref f_out) |

These are the sampled forms of equations 1 and 2 of A Ring-Oscillator Sub-Sampling PLL With Hybrid Loop Using Generator-Based Design Flow (section III-A). G = 0.25 gives 11.5 MHz with the integral path off. When the caller gives no rms, the budget solves for it: the rms of the comparator's input from 1 kHz to 125 MHz, every source included, must reproduce the gain it was linearised at. The model bench passes the rms that its runs had instead.

The loop is built from the model's fitted parameters at the band and trim code at which the model locks for 5.0 GHz, so the budget and the model share one loop. Two terms of the model enter C(z) beside G and a:

- vref's excursion after each pulse. The fitted vref buffer, driven by a pulse of unit area on vp over the pump's window, gives vref's area in the pulse's own cycle and in each of the 2000 cycles after it, as shares v_k of the pulse's area. The proportional path is then G (1 + Σ v_k z^-k), as the ring sees vp against ground.
- the integral path's delay. The decision enters the integrator at the next clock edge and the modulator's code one edge later, a cycle later than a/(z - 1) has it, and the model's DAC follows the code with dac_tau, averaged over each cycle. The integral term becomes a D(z)/(z - 1) with D(z) = z^-1 ((1 - k) + k (1 - b)/(z - b)), b = exp(-T/dac_tau), k = (dac_tau/T)(1 - b).

Before these terms the budget's G came from the pump and trim alone. On the fits of the last sign-off run (class-A vref, codes 3, 4 and 5) that loop gave 8.5 MHz at N = 20 at tt against the model's 12.6 MHz. With vref's shares it gave 13.8 MHz, and with the DAC's delay as well 12.8 MHz, and at ss 7.8 MHz against 7.7 MHz (budget loop on that run's parameter sets, linearised at the model's quiet rms at N = 20). With the stiff vref the first model bench run at tt read 12.8 MHz at N = 20 (code 9), where the budget gave 14.5 MHz with vref's shares alone, 13% high, and 13.4 MHz with the DAC's delay. The model's jitter transfer lay 0.2 to 0.5 dB below the budget's from 6 to 15 MHz with the same phase, which is the integral path arriving later than a/(z - 1) has it. The model bench prints the budget's bandwidth beside its own at N = 20 (budget_bw_mhz, budget_bw_error_pct).

`make budget` takes the model's committed parameter set of the corner, which must have been made from the sources of the tree, and finds the band by a lock of the model with the noise off.

## Results

`make budget` at each corner as it then stood, estimates from schematic-level decks, with G = 0.25, a 30 kHz integral step, the rms solved as above, the band and code of the settling run and the held slope of the pump bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| ring line (budget 1.2 ps) | 0.61 ps | 0.58 ps | 0.63 ps |
| reference line (0.5 ps) | 0.135 ps | 0.135 ps | 0.135 ps |
| tail and bias line (0.5 ps) | 0.67 ps | 0.48 ps | 0.85 ps |
| sampler and pump line (0.3 ps): kT/C, pump | 0.025 ps: 0.012, 0.022 | 0.034 ps: 0.020, 0.028 | 0.016 ps: 0.007, 0.015 |
| DAC and modulator line (0.45 ps): thermal, modulator | 0.60 ps: 0.59, 0.10 | 0.78 ps: 0.77, 0.09 | 0.36 ps: 0.35, 0.09 |
| bang-bang line (0.3 ps) | 0.16 ps | 0.16 ps | 0.17 ps |
| total | 1.10 ps | 1.10 ps | 1.14 ps |
| phase-error rms solved for, and the bandwidth with it | 1.15 ps, 14.0 MHz | 1.15 ps, 14.0 MHz | 1.19 ps, 13.9 MHz |
| free ring at 1 MHz | -89.9 dBc/Hz | -90.3 dBc/Hz | -89.6 dBc/Hz |
| ring_jitter, random walk a reference cycle | 402 fs | 381 fs | 419 fs |
| hold_noise, held differential at a sample | 0.75 mV | 0.74 mV | 0.83 mV |
| ring frequency at the setting | 5.005 GHz | 5.001 GHz | 4.997 GHz |
| kvco_p, kvco_i from the kick run | 63, 1564 MHz/V | 70, 1738 MHz/V | 44, 1051 MHz/V |
| df/dI of the tail | 0.76 MHz/uA | 0.66 MHz/uA | 0.76 MHz/uA |
| varactors' load on vi | 396 fF | 169 fF | 526 fF |
| run time | 3.9 min | 3.1 min | 3.5 min |

The tail and bias line misses its budget at tt and ff and the DAC line at tt and ss, each with a note of its own. The total stays near 1.1 ps at every corner, against the 1.5 ps of the architecture's lines and the specification's 3.5 ps.

With a 30 kHz step and 1.15 ps of rms the integral path's zero lies near 2.7 MHz, a quarter of the bandwidth rather than the tenth that the architecture asks, and it lifts the bandwidth from 11.5 to 14.0 MHz. The model bench measures the peaking that this gives.

## Reference spur

The cycles bench takes vp over the last two whole reference cycles of the ten-cycle run at N = 20, removes its mean (a frequency offset, not a spur), and integrates kvco_p times the rest into the output's phase wobble. For narrow-band FM each first sideband is the phase's Fourier component at f_ref, so the spur is 20 log10 of its magnitude in dBc. At N = 16 and 18 the ripple of vp is taken as the pump and filter make it at N = 20, and the proportional varactor's relative gain as the same, so kvco_p scales with the output frequency and the spur moves by 20 log10(N/20). N = 20 is then the worst ratio, and its spur is the figure spur_dbc. The bench has not been run with this figure yet. On a stored ripple of the pump alone, kept as a test case, the figure agrees within 0.3 dB with the first sideband of the spectrum of exp(jφ).

## Checks

The kicks are small enough to be linear. At tt the same run with 4 fC kicks gave an h whose rms lay within 1% and whose mean within 2% of the 2 fC run's, and a run with no kicks gave delays below 0.007 ps at every kick, against 0.02 to 0.56 ps with them (exploratory runs of the kick deck, schematic). The free ring's -89.9 dBc/Hz at 1 MHz at tt lies 5.6 dB above the closed form of equation 4 of A Ring-Oscillator Sub-Sampling PLL With Hybrid Loop Using Generator-Based Design Flow, taken with the 4.1 mA tail of the vco bench, a γ of 1 and a threshold of 0.25 V, a form that counts no latch inverters.

The tests hold a flat -100 dBc/Hz worked by hand (4.501 ps), a white source through a first-order sampled loop, the 11.5 MHz bandwidth at G = 0.25, the recovery of known kick delays of both signs, and refuse missing or garbled .noise output.

In its first form the kick run left 1.3 ring periods between the last kick's recovery and the tail step, which held too few crossings for a frequency, and the run failed. The tail step now comes five periods after the last kick.
