.subckt comparator vdd vss holdp holdn strobe cmp

* STROBE INVERTED
Nsbn sb strobe vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ clocks the release latch only
Nsbp sb strobe vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

* STRONGARM
Ntl tl strobe vss vss nmos_lvt nfin=8 l=20n asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ fast start of the evaluation
Nina da holdp tl vss nmos_lvt nfin=64 l=20n asej={64*1.755e-16} adej={64*1.755e-16} psej={64*6.7e-08} pdej={64*6.7e-08} $ 3.1 mV sigma a device, pair near 4.4 mV
Ninb db holdn tl vss nmos_lvt nfin=64 l=20n asej={64*1.755e-16} adej={64*1.755e-16} psej={64*6.7e-08} pdej={64*6.7e-08}
Nlna oa ob da vss nmos_lvt nfin=16 l=20n asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08} $ at the 0.28 V hold level of ss, 8 fins gave 2.2 mV of the offset
Nlnb ob oa db vss nmos_lvt nfin=16 l=20n asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08}
Nlpa oa ob vdd vdd pmos_lvt nfin=16 l=20n asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08} $ matches the nMOS latch
Nlpb ob oa vdd vdd pmos_lvt nfin=16 l=20n asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08}
Nrsa oa strobe vdd vdd pmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ precharge within the 2 ns low phase
Nrsb ob strobe vdd vdd pmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nrda da strobe vdd vdd pmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ clears the internal nodes, so no memory of the last decision
Nrdb db strobe vdd vdd pmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}

* SET-RESET LATCH
* ob falls when holdn is the higher input, which sets q.
Nsana sx ob vss vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ NAND2, stacked nMOS doubled
Nsanb q qb sx vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Nsapa q ob vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nsapb q qb vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nsbna rx oa vss vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Nsbnb qb q rx vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Nsbpa qb oa vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nsbpb qb q vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

* RELEASE LATCH
* The decision comes a comparator delay after the strobe's rise, near the reference edge, so
* cmp would change inside the logic's hold window. It is passed to cmp when the strobe falls
* with the reference, half a period away from the edge that samples it.
Nrfpd ra qb vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ clocked inverter, transparent while the strobe is low
Nrfpc lt strobe ra vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nrfnc lt sb rb vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nrfnd rb qb vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nltn ltb lt vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nltp ltb lt vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nkpd ka ltb vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ keeper, closed while the strobe is high
Nkpc lt sb ka vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nknc lt strobe kb vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nknd kb ltb vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Ndmn qd q vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ dummy, balances the latch outputs
Ndmp qd q vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

* OUTPUT
Nocn cmp ltb vss vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ drives a flip-flop data pin
Nocp cmp ltb vdd vdd pmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}

* WIRE LOAD
Cwsb sb vss {0.15f*wireload*cscale}
Cwtl tl vss {0.15f*wireload*cscale}
Cwda da vss {0.15f*wireload*cscale}
Cwdb db vss {0.15f*wireload*cscale}
Cwoa oa vss {0.15f*wireload*cscale}
Cwob ob vss {0.15f*wireload*cscale}
Cwsx sx vss {0.15f*wireload*cscale}
Cwrx rx vss {0.15f*wireload*cscale}
Cwq q vss {0.15f*wireload*cscale}
Cwqb qb vss {0.15f*wireload*cscale}
Cwra ra vss {0.15f*wireload*cscale}
Cwrb rb vss {0.15f*wireload*cscale}
Cwlt lt vss {0.15f*wireload*cscale}
Cwltb ltb vss {0.15f*wireload*cscale}
Cwka ka vss {0.15f*wireload*cscale}
Cwkb kb vss {0.15f*wireload*cscale}
Cwqd qd vss {0.15f*wireload*cscale}
Cwcmp cmp vss {0.15f*wireload*cscale}
.ends comparator
