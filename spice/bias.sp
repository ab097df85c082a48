* Bias currents, pump tail reference and DAC references
.subckt bias vdd vss ibias iband icp idac ivr vrefl vrefh vref

* INPUT AND PMOS MIRRORS
Nin ibias ibias vss vss nmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ terminates the external 20 uA, 2x length for matching
Nm1 pb ibias vss vss nmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ 20 uA into the pMOS diode
Npb pb pb vdd vdd pmos_lvt l=40n nfin=12 asej={12*1.755e-16} adej={12*1.755e-16} psej={12*6.7e-08} pdej={12*6.7e-08} $ pMOS reference diode, 20 uA
Nm4 iband ibias vss vss nmos_lvt l=40n nfin=9 asej={9*1.755e-16} adej={9*1.755e-16} psej={9*6.7e-08} pdej={9*6.7e-08} $ 22.5 uA sunk from the tail reference's regulated node, so its drain sits near the input diode's voltage at every supply
Npo2 icp pb vdd vdd pmos_lvt l=40n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ 10 uA to the charge pump
Npo3 idac pb vdd vdd pmos_lvt l=40n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ 10 uA to the DAC buffer
Nm2 rt ibias vss vss nmos_lvt l=40n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ 10 uA tail of the vref amplifier
Nm3 vref ibias vss vss nmos_lvt l=40n nfin=16 asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08} $ 40 uA of the vref follower's standing sink, beside Nrk

* REFERENCE TAP
Rt1 vdd vmid {100k*rscale}
Rt2 vmid vss {100k*rscale}

* PUMP TAIL REFERENCE
* Constant gm: the 8x device runs at the current of the 1x device with two copies of the filter
* resistor in its source, so I R = nVt ln 8, and the weak-inversion pump pair's Gm = I/2nVt then
* holds Gm R over the resistor spread, temperature and supply. The 1x device runs denser than the
* pair, so its I R falls a little with the current while the pair's Gm/I rises.
Ncr1 gr gr vdd vdd pmos_lvt l=40n nfin=48 asej={48*1.755e-16} adej={48*1.755e-16} psej={48*6.7e-08} pdej={48*6.7e-08} $ 1x, 0.36 uA a fin
Ncr2 dr gr sr vdd pmos_lvt l=40n nfin=384 asej={384*1.755e-16} adej={384*1.755e-16} psej={384*6.7e-08} pdej={384*6.7e-08} $ 8x
Rcr vdd sr {4.4k*rscale} $ two copies of the 2.2 kohm filter resistor
Ncn1 gr dr vss vss nmos_lvt l=80n nfin=16 asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08} $ forces equal currents, 2x length against the drain mismatch
Ncn2 dr dr vss vss nmos_lvt l=80n nfin=16 asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08}
Npvo ivr gr vdd vdd pmos_lvt l=40n nfin=48 asej={48*1.755e-16} adej={48*1.755e-16} psej={48*6.7e-08} pdej={48*6.7e-08} $ copy of the 1x device into the pump's diode, 17 uA at tt
* The loop also rests at zero current. Nst pulls gr down until dr rises and Nsu turns it off.
Rsu vdd su {2meg*rscale}
Nsu su dr vss vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ holds su near 2 mV once the loop runs
Nst gr su vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

* DAC REFERENCES
* The taps drive only the gates of the dacref amplifiers, so the string carries 12 uA.
Rd1 vdd vrefh {15k*rscale}
Rd2 vrefh vrefl {31.5k*rscale}
Rd3 vrefl vss {13.5k*rscale}
Cdh vrefh vss {2p*cscale}
Cdl vrefl vss {2p*cscale}

* VREF BUFFER
* Every pump pulse returns through the filter resistor into vref, in either direction, and the
* ring sees vref's excursion on vp as if it came from the pump. A flipped follower gives the low
* impedance over the loop's band, and a slow amplifier moves its gate until vref equals vmid.
Nrn1 ra vmid rt vss nmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ nMOS pair at vdd/2, 5 uA each
Nrn2 rg vref rt vss nmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ matched to Nrn1
Nrl1 ra ra vdd vdd pmos_lvt l=40n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ mirror load
Nrl2 rg ra vdd vdd pmos_lvt l=40n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ mirror load output, swings up to the sense gate
Crg rg vss {20p*cscale} $ holds the amplifier's loop near 1 MHz, below the follower's

* The follower's nMOS sense device has vref at its source. The shunt is a pMOS from vdd, so it
* sources up to the standing sink plus the pump's current and falls near zero when the pump
* drives the whole current into vref.
Nrs xr rg vref vss nmos_lvt l=40n nfin=128 asej={128*1.755e-16} adej={128*1.755e-16} psej={128*6.7e-08} pdej={128*6.7e-08} $ common-gate sense in weak inversion, for gm and a low saturation voltage
Nrc xr pb vdd vdd pmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ 40 uA sense current
Nrh vref xr vdd vdd pmos_lvt l=40n nfin=400 asej={400*1.755e-16} adej={400*1.755e-16} psej={400*6.7e-08} pdej={400*6.7e-08} $ shunt, 450 uA at rest
Nrk vref ibias vss vss nmos_lvt l=40n nfin=164 asej={164*1.755e-16} adej={164*1.755e-16} psej={164*6.7e-08} pdej={164*6.7e-08} $ 410 uA standing sink, with Nm3 above the pump's 380 uA at code 15
Cref vref vss {30p*cscale} $ damps the follower's loop

* WIRE LOAD
Cw1 pb vss {0.15f*wireload*cscale}
Cw2 iband vss {0.15f*wireload*cscale}
Cw3 icp vss {0.15f*wireload*cscale}
Cw4 idac vss {0.15f*wireload*cscale}
Cw6 rt vss {0.15f*wireload*cscale}
Cw7 vmid vss {0.15f*wireload*cscale}
Cw13 ivr vss {0.15f*wireload*cscale}
Cw20 gr vss {0.15f*wireload*cscale}
Cw21 dr vss {0.15f*wireload*cscale}
Cw22 sr vss {0.15f*wireload*cscale}
Cw23 su vss {0.15f*wireload*cscale}
Cw14 vrefh vss {0.15f*wireload*cscale}
Cw15 vrefl vss {0.15f*wireload*cscale}
Cw16 ra vss {0.15f*wireload*cscale}
Cw17 rg vss {0.15f*wireload*cscale}
Cw18 xr vss {0.15f*wireload*cscale}
Cw19 vref vss {0.15f*wireload*cscale}
.ends bias
