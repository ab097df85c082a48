.subckt sampler vdd vss refclk inp inn holdp holdn pump strobe

* REFERENCE BUFFERS
Nrb1n rb refclk vss vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ light load on the 100 ohm reference driver
Nrb1p rb refclk vdd vdd pmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Nrb2n rbuf rb vss vss nmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ drives the shift register data and the strobe gate
Nrb2p rbuf rb vdd vdd pmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nswpn swp rb vss vss nmos_lvt nfin=8 l=20n asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ pMOS switch gates, 64 fins, edge near 10 ps
Nswpp swp rb vdd vdd pmos_lvt nfin=8 l=20n asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08}
Nswnn swn rbuf vss vss nmos_lvt nfin=8 l=20n asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ nMOS switch gates, 64 fins
Nswnp swn rbuf vdd vdd pmos_lvt nfin=8 l=20n asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08}

* HOLD SWITCHES
* Transmission gates, because both devices are barely on at the mid-rail crossing.
Nsnp inp swn holdp vss nmos_lvt nfin=32 l=20n asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ 250 ohm with its pMOS at tt, 14 ps with the hold cap
Nspp inp swp holdp vdd pmos_lvt nfin=32 l=20n asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ matches the nMOS resistance at mid-rail
Nsnn inn swn holdn vss nmos_lvt nfin=32 l=20n asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ same as the 0 degree side
Nspn inn swp holdn vdd pmos_lvt nfin=32 l=20n asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08}
Chp holdp vss {54f*cscale}                          $ kT/C below 0.3 mV at 0 C and cscale 0.8 with the switch and comparator
Chn holdn vss {54f*cscale}

* RING-CLOCKED SHIFT REGISTER
* An inverter chain spread the window 3:1 over corners, so the window is counted in ring periods.
* Each stage is a C2MOS master-slave clocked by inn (rising T/2 after the lock point) with inp
* as its complement, so both taps carry the same clock load.
Nm1pd s1a rbuf vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ master, transparent while inn is low
Nm1pc m1 inn s1a vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm1nc m1 inp s1b vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm1nd s1b rbuf vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl1pd t1a m1 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ slave, transparent while inn is high
Nl1pc q1 inp t1a vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl1nc q1 inn t1b vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl1nd t1b m1 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

Nm2pd s2a q1 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm2pc m2 inn s2a vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm2nc m2 inp s2b vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm2nd s2b q1 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl2pd t2a m2 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl2pc q2 inp t2a vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl2nc q2 inn t2b vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl2nd t2b m2 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

Nm3pd s3a q2 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm3pc m3 inn s3a vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm3nc m3 inp s3b vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm3nd s3b q2 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl3pd t3a m3 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl3pc q3 inp t3a vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl3nc q3 inn t3b vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl3nd t3b m3 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

Nm4pd s4a q3 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm4pc m4 inn s4a vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm4nc m4 inp s4b vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm4nd s4b q3 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl4pd t4a m4 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl4pc q4 inp t4a vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl4nc q4 inn t4b vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl4nd t4b m4 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

Nm5pd s5a q4 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm5pc m5 inn s5a vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm5nc m5 inp s5b vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm5nd s5b q4 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl5pd t5a m5 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl5pc q5 inp t5a vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl5nc q5 inn t5b vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl5nd t5b m5 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

Nm6pd s6a q5 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm6pc m6 inn s6a vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm6nc m6 inp s6b vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm6nd s6b q5 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl6pd t6a m6 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl6pc q6 inp t6a vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl6nc q6 inn t6b vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl6nd t6b m6 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

Nm7pd s7a q6 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm7pc m7 inn s7a vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm7nc m7 inp s7b vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nm7nd s7b q6 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl7pd t7a m7 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl7pc q7 inp t7a vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl7nc q7 inn t7b vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nl7nd t7b m7 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

* PUMP WINDOW
* High from the second stage to the seventh, five ring periods (1.0 ns at 5.0 GHz). The first
* period after the reference edge is left to the comparator, which must have decided, with both
* its drains back at ground, before the share moves the hold nodes.
Nq7n q7b q7 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ minimum inverter
Nq7p q7b q7 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Npwna pwx q2 vss vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ NAND2, stacked nMOS doubled
Npwnb pumpb q7b pwx vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Npwpa pumpb q2 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Npwpb pumpb q7b vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Npon pump pumpb vss vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ drives the enable gate of the pump
Npop pump pumpb vdd vdd pmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}

* STROBE
* The buffered reference four inverters late, so the hold switches are open before the
* comparator's tail turns on. The strobe falls with the reference, after the window, so the
* precharge kick lands on hold nodes that track again.
Nrd1n rd1 rbuf vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ delay
Nrd1p rd1 rbuf vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nrd2n rd2 rd1 vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nrd2p rd2 rd1 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nsdn strobeb rd2 vss vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Nsdp strobeb rd2 vdd vdd pmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Nsbn strobe strobeb vss vss nmos_lvt nfin=6 l=20n asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ drives the comparator tail and four precharge gates
Nsbp strobe strobeb vdd vdd pmos_lvt nfin=6 l=20n asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08}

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
Cwq7b q7b vss {0.15f*wireload*cscale}
Cwrd1 rd1 vss {0.15f*wireload*cscale}
Cwrd2 rd2 vss {0.15f*wireload*cscale}
Cwpumpb pumpb vss {0.15f*wireload*cscale}
Cwpump pump vss {0.15f*wireload*cscale}
Cwstrobeb strobeb vss {0.15f*wireload*cscale}
Cwstrobe strobe vss {0.15f*wireload*cscale}
.ends sampler
