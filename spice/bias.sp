* Bias currents, pump tail reference and DAC references
.subckt bias vdd vss ibias iband icp idac ivr vrefl vrefh vref

* INPUT AND PMOS MIRRORS
Nin ibias ibias vss vss nmos_lvt l=40n nfin=8 $ terminates the external 20 uA, 2x length for matching
Nm1 pb ibias vss vss nmos_lvt l=40n nfin=8 $ 20 uA into the pMOS diode
Npb pb pb vdd vdd pmos_lvt l=40n nfin=12 $ pMOS reference diode, 20 uA
Npo1 iband pb vdd vdd pmos_lvt l=40n nfin=6 $ 10 uA to the band bank, half of the diode
Npo2 icp pb vdd vdd pmos_lvt l=40n nfin=6 $ 10 uA to the charge pump
Npo3 idac pb vdd vdd pmos_lvt l=40n nfin=6 $ 10 uA to the DAC buffer
Npo4 vtr pb vdd vdd pmos_lvt l=40n nfin=6 $ 10 uA tail of the V/R amplifier
Nm2 rt ibias vss vss nmos_lvt l=40n nfin=4 $ 10 uA tail of the vref amplifier
Nm3 vref ibias vss vss nmos_lvt l=40n nfin=16 $ 40 uA class-A sink of the vref output

* REFERENCE TAPS
* One high-value string sets both taps, so it loads nothing but two gates.
Rt1 vdd vmid {100k*rscale}
Rt2 vmid vtap {60k*rscale}
Rt3 vtap vss {40k*rscale}

* PUMP TAIL REFERENCE
* The loop forces vtap (0.2 vdd) across four copies of the 2 kohm filter resistor.
Nvp1 va vs vtr vdd pmos_lvt l=40n nfin=2 $ strong inversion lifts the tail node 0.34 V above the 0.14 V input
Nvp2 vg vtap vtr vdd pmos_lvt l=40n nfin=2 $ matched to Nvp1
Nvl1 va va vss vss nmos_lvt l=40n nfin=2 $ mirror load, 5 uA
Nvl2 vg va vss vss nmos_lvt l=40n nfin=2 $ mirror load output
Nvq vs vg vdd vdd pmos_lvt l=80n nfin=8 $ pass device, sized so its gate sits near the load diode for low offset
Npvo ivr vg vdd vdd pmos_lvt l=80n nfin=8 $ copy of the pass device into the pump's diode, 4x length against the drain mismatch
Rv vs vss {8k*rscale}
Cvc vg vss {200f*cscale}

* DAC REFERENCES
* The ladder draws a code-dependent current, so the string is kept near 1 kohm to hold its DNL.
Rd1 vdd vrefh {300*rscale}
Rd2 vrefh vrefl {630*rscale}
Rd3 vrefl vss {270*rscale}
Cdh vrefh vss {2p*cscale}
Cdl vrefl vss {2p*cscale}

* VREF BUFFER
* Pump pulses return through vref, so its output must stay low in impedance down to DC.
Nrn1 ra vref rt vss nmos_lvt l=40n nfin=8 $ nMOS pair at vdd/2, 5 uA each
Nrn2 rg vmid rt vss nmos_lvt l=40n nfin=8 $ matched to Nrn1
Nrl1 ra ra vdd vdd pmos_lvt l=40n nfin=6 $ mirror load
Nrl2 rg ra vdd vdd pmos_lvt l=40n nfin=6 $ mirror load output
Nro vref rg vdd vdd pmos_lvt l=40n nfin=48 $ 8x the load density, so 40 uA at zero offset
Rz rg rz {2k*rscale}
Ccc rz vref {5p*cscale}
Cref vref vss {10p*cscale}

* WIRE LOAD
Cw1 pb vss {0.15f*wireload*cscale}
Cw2 iband vss {0.15f*wireload*cscale}
Cw3 icp vss {0.15f*wireload*cscale}
Cw4 idac vss {0.15f*wireload*cscale}
Cw5 vtr vss {0.15f*wireload*cscale}
Cw6 rt vss {0.15f*wireload*cscale}
Cw7 vmid vss {0.15f*wireload*cscale}
Cw8 vtap vss {0.15f*wireload*cscale}
Cw9 va vss {0.15f*wireload*cscale}
Cw10 vg vss {0.15f*wireload*cscale}
Cw11 vs vss {0.15f*wireload*cscale}
Cw13 ivr vss {0.15f*wireload*cscale}
Cw14 vrefh vss {0.15f*wireload*cscale}
Cw15 vrefl vss {0.15f*wireload*cscale}
Cw16 ra vss {0.15f*wireload*cscale}
Cw17 rg vss {0.15f*wireload*cscale}
Cw18 rz vss {0.15f*wireload*cscale}
Cw19 vref vss {0.15f*wireload*cscale}
.ends bias
