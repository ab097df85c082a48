# Operating point of the pump bench

The first chain deck of the pump bench (coarse sweep at tt) failed its operating point: dynamic gmin, true gmin and source stepping all failed, and only the transient's own operating point then converged. The same failure showed with the sampler alone. With the taps standing still at time zero, half of every C2MOS stage in the ring-clocked shift register has both clocked devices off, so its node floats and the matrix is nearly singular. Parking the taps at mid-rail instead left every stage half on and still failed.

The bench decks now carry `.options rshunt=1e9`. A shunt on each node gives the floating nodes a path. 10 Gohm was enough for the first pump, but the pMOS pump (see "Pump gain over the resistor spread") failed again, with "timestep too small" on the transient's own operating point, until the shunt came down to 1 Gohm. At the 0.3 V hold level that draws 0.3 nA from each 64 fF hold capacitor, about 10 uV over the 2 ns hold and nearly the same on both sides, so the held differential does not move. The operating point then converges by dynamic gmin stepping.

Once the real tap buffers were in the bench, the rscale 1.2 run of the pump bench at tt failed its operating point again (dynamic and true gmin stepping). The buffers are AC-coupled and self-biased, so at the operating point both taps sit at their trip point and every C2MOS stage is half on, with seven high-gain stages in a row. The chain decks now also carry a `.nodeset` that starts each register stage in the state a low reference leaves behind (q low, master node high). With it the operating point converges directly for the coarse, fine and rscale decks at tt, ss and ff.


The tap-load deck (an AC run while the sampler tracks) failed its operating point at ss once the charge-share pump was in it: every gmin and source step failed and the node voltages went to nan. The measured tap was held only by 1 Gohm to ground. It now sits at the hold common mode through 100 kohm, which leaves the imaginary part of the admittance, and so the capacitance, unchanged. The deck then converges at tt and ss and reads 60 fF and 70 fF. The same deck without the pump read 69 fF at ss, so the share switches add about 1 fF.
