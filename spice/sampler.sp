.subckt sampler vdd vss refclk inp inn holdp holdn pump strobe

* REFERENCE BUFFERS
Nrb1n rb refclk vss vss nmos_lvt nfin=2 l=20n       $ light load on the 100 ohm reference driver
Nrb1p rb refclk vdd vdd pmos_lvt nfin=2 l=20n
Nrb2n rbuf rb vss vss nmos_lvt nfin=4 l=20n         $ drives the shift register data and the strobe gate
Nrb2p rbuf rb vdd vdd pmos_lvt nfin=4 l=20n
Nswpn swp rb vss vss nmos_lvt nfin=8 l=20n          $ pMOS switch gates, 64 fins, edge near 10 ps
Nswpp swp rb vdd vdd pmos_lvt nfin=8 l=20n
Nswnn swn rbuf vss vss nmos_lvt nfin=8 l=20n        $ nMOS switch gates, 64 fins
Nswnp swn rbuf vdd vdd pmos_lvt nfin=8 l=20n

* HOLD SWITCHES
* Transmission gates, because both devices are barely on at the mid-rail crossing.
Nsnp inp swn holdp vss nmos_lvt nfin=32 l=20n       $ 250 ohm with its pMOS at tt, 14 ps with the hold cap
Nspp inp swp holdp vdd pmos_lvt nfin=32 l=20n       $ matches the nMOS resistance at mid-rail
Nsnn inn swn holdn vss nmos_lvt nfin=32 l=20n       $ same as the 0 degree side
Nspn inn swp holdn vdd pmos_lvt nfin=32 l=20n
Chp holdp vss {54f*cscale}                          $ kT/C below 0.3 mV at 0 C and cscale 0.8 with the switch and comparator
Chn holdn vss {54f*cscale}

* RING-CLOCKED SHIFT REGISTER
* An inverter chain spread the window 3:1 over corners, so the window is counted in ring periods.
* Each stage is a C2MOS master-slave clocked by inn (rising T/2 after the lock point) with inp
* as its complement, so both taps carry the same clock load.
Nm1pd s1a rbuf vdd vdd pmos_lvt nfin=1 l=20n        $ master, transparent while inn is low
Nm1pc m1 inn s1a vdd pmos_lvt nfin=1 l=20n
Nm1nc m1 inp s1b vss nmos_lvt nfin=1 l=20n
Nm1nd s1b rbuf vss vss nmos_lvt nfin=1 l=20n
Nl1pd t1a m1 vdd vdd pmos_lvt nfin=1 l=20n          $ slave, transparent while inn is high
Nl1pc q1 inp t1a vdd pmos_lvt nfin=1 l=20n
Nl1nc q1 inn t1b vss nmos_lvt nfin=1 l=20n
Nl1nd t1b m1 vss vss nmos_lvt nfin=1 l=20n

Nm2pd s2a q1 vdd vdd pmos_lvt nfin=1 l=20n
Nm2pc m2 inn s2a vdd pmos_lvt nfin=1 l=20n
Nm2nc m2 inp s2b vss nmos_lvt nfin=1 l=20n
Nm2nd s2b q1 vss vss nmos_lvt nfin=1 l=20n
Nl2pd t2a m2 vdd vdd pmos_lvt nfin=1 l=20n
Nl2pc q2 inp t2a vdd pmos_lvt nfin=1 l=20n
Nl2nc q2 inn t2b vss nmos_lvt nfin=1 l=20n
Nl2nd t2b m2 vss vss nmos_lvt nfin=1 l=20n

Nm3pd s3a q2 vdd vdd pmos_lvt nfin=1 l=20n
Nm3pc m3 inn s3a vdd pmos_lvt nfin=1 l=20n
Nm3nc m3 inp s3b vss nmos_lvt nfin=1 l=20n
Nm3nd s3b q2 vss vss nmos_lvt nfin=1 l=20n
Nl3pd t3a m3 vdd vdd pmos_lvt nfin=1 l=20n
Nl3pc q3 inp t3a vdd pmos_lvt nfin=1 l=20n
Nl3nc q3 inn t3b vss nmos_lvt nfin=1 l=20n
Nl3nd t3b m3 vss vss nmos_lvt nfin=1 l=20n

Nm4pd s4a q3 vdd vdd pmos_lvt nfin=1 l=20n
Nm4pc m4 inn s4a vdd pmos_lvt nfin=1 l=20n
Nm4nc m4 inp s4b vss nmos_lvt nfin=1 l=20n
Nm4nd s4b q3 vss vss nmos_lvt nfin=1 l=20n
Nl4pd t4a m4 vdd vdd pmos_lvt nfin=1 l=20n
Nl4pc q4 inp t4a vdd pmos_lvt nfin=1 l=20n
Nl4nc q4 inn t4b vss nmos_lvt nfin=1 l=20n
Nl4nd t4b m4 vss vss nmos_lvt nfin=1 l=20n

Nm5pd s5a q4 vdd vdd pmos_lvt nfin=1 l=20n
Nm5pc m5 inn s5a vdd pmos_lvt nfin=1 l=20n
Nm5nc m5 inp s5b vss nmos_lvt nfin=1 l=20n
Nm5nd s5b q4 vss vss nmos_lvt nfin=1 l=20n
Nl5pd t5a m5 vdd vdd pmos_lvt nfin=1 l=20n
Nl5pc q5 inp t5a vdd pmos_lvt nfin=1 l=20n
Nl5nc q5 inn t5b vss nmos_lvt nfin=1 l=20n
Nl5nd t5b m5 vss vss nmos_lvt nfin=1 l=20n

Nm6pd s6a q5 vdd vdd pmos_lvt nfin=1 l=20n
Nm6pc m6 inn s6a vdd pmos_lvt nfin=1 l=20n
Nm6nc m6 inp s6b vss nmos_lvt nfin=1 l=20n
Nm6nd s6b q5 vss vss nmos_lvt nfin=1 l=20n
Nl6pd t6a m6 vdd vdd pmos_lvt nfin=1 l=20n
Nl6pc q6 inp t6a vdd pmos_lvt nfin=1 l=20n
Nl6nc q6 inn t6b vss nmos_lvt nfin=1 l=20n
Nl6nd t6b m6 vss vss nmos_lvt nfin=1 l=20n

Nm7pd s7a q6 vdd vdd pmos_lvt nfin=1 l=20n
Nm7pc m7 inn s7a vdd pmos_lvt nfin=1 l=20n
Nm7nc m7 inp s7b vss nmos_lvt nfin=1 l=20n
Nm7nd s7b q6 vss vss nmos_lvt nfin=1 l=20n
Nl7pd t7a m7 vdd vdd pmos_lvt nfin=1 l=20n
Nl7pc q7 inp t7a vdd pmos_lvt nfin=1 l=20n
Nl7nc q7 inn t7b vss nmos_lvt nfin=1 l=20n
Nl7nd t7b m7 vss vss nmos_lvt nfin=1 l=20n

* PUMP WINDOW
* High from the first stage to the sixth, five ring periods (1.0 ns at 5.0 GHz).
Nq6n q6b q6 vss vss nmos_lvt nfin=1 l=20n           $ minimum inverter
Nq6p q6b q6 vdd vdd pmos_lvt nfin=1 l=20n
Npwna pwx q1 vss vss nmos_lvt nfin=2 l=20n          $ NAND2, stacked nMOS doubled
Npwnb pumpb q6b pwx vss nmos_lvt nfin=2 l=20n
Npwpa pumpb q1 vdd vdd pmos_lvt nfin=1 l=20n
Npwpb pumpb q6b vdd vdd pmos_lvt nfin=1 l=20n
Npon pump pumpb vss vss nmos_lvt nfin=2 l=20n       $ drives the enable gate of the pump
Npop pump pumpb vdd vdd pmos_lvt nfin=2 l=20n

* STROBE
* From the seventh stage to the falling reference edge, one ring period after the window closes.
Nstna stx q7 vss vss nmos_lvt nfin=2 l=20n          $ NAND2, stacked nMOS doubled
Nstnb strobeb rbuf stx vss nmos_lvt nfin=2 l=20n
Nstpa strobeb q7 vdd vdd pmos_lvt nfin=1 l=20n
Nstpb strobeb rbuf vdd vdd pmos_lvt nfin=1 l=20n
Nsbn strobe strobeb vss vss nmos_lvt nfin=6 l=20n   $ drives the comparator tail and four precharge gates
Nsbp strobe strobeb vdd vdd pmos_lvt nfin=6 l=20n

* WIRE LOAD
Cwrb rb vss {0.15f*wireload*cscale}
Cwrbuf rbuf vss {0.15f*wireload*cscale}
Cwswp swp vss {0.15f*wireload*cscale}
Cwswn swn vss {0.15f*wireload*cscale}
Cwhp holdp vss {0.15f*wireload*cscale}
Cwhn holdn vss {0.15f*wireload*cscale}
Cwm1 m1 vss {0.15f*wireload*cscale}
Cwm2 m2 vss {0.15f*wireload*cscale}
Cwm3 m3 vss {0.15f*wireload*cscale}
Cwm4 m4 vss {0.15f*wireload*cscale}
Cwm5 m5 vss {0.15f*wireload*cscale}
Cwm6 m6 vss {0.15f*wireload*cscale}
Cwq1 q1 vss {0.15f*wireload*cscale}
Cwq2 q2 vss {0.15f*wireload*cscale}
Cwq3 q3 vss {0.15f*wireload*cscale}
Cwq4 q4 vss {0.15f*wireload*cscale}
Cwq5 q5 vss {0.15f*wireload*cscale}
Cwq6 q6 vss {0.15f*wireload*cscale}
Cwm7 m7 vss {0.15f*wireload*cscale}
Cwq7 q7 vss {0.15f*wireload*cscale}
Cwq6b q6b vss {0.15f*wireload*cscale}
Cwpumpb pumpb vss {0.15f*wireload*cscale}
Cwpump pump vss {0.15f*wireload*cscale}
Cwstrobeb strobeb vss {0.15f*wireload*cscale}
Cwstrobe strobe vss {0.15f*wireload*cscale}
.ends sampler
