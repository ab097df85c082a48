.subckt comparator vdd vss holdp holdn strobe cmp

* CLOCKS
Nsbn sb strobe vss vss nmos_lvt nfin=6 l=20n asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ opens the nMOS sample switches after the pMOS
Nsbp sb strobe vdd vdd pmos_lvt nfin=6 l=20n asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08}
Nckn ck sb vss vss nmos_lvt nfin=6 l=20n asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ drives the tail and six precharge gates
Nckp ck sb vdd vdd pmos_lvt nfin=6 l=20n asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08}

* OWN SAMPLE
* The comparator takes its own copy of the held differential while the strobe is low and keeps
* it from the strobe's rise, before the pump's share divides the hold nodes. Its offset then
* reaches the ring undivided, and its kick-back lands on Cgp and Cgn instead of the hold nodes.
Ngpn holdp sb gp vss nmos_lvt nfin=16 l=20n asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08} $ 7 ps with Cgp and the hold cap, settled well before the strobe
Ngpp holdp strobe gp vdd pmos_lvt nfin=16 l=20n asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08}
Ngnn holdn sb gn vss nmos_lvt nfin=16 l=20n asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08} $ same as the holdp side
Ngnp holdn strobe gn vdd pmos_lvt nfin=16 l=20n asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08}
Cgp gp vss {16f*cscale}                              $ with the pair's gates, holds the kick-back to a few tens of mV
Cgn gn vss {16f*cscale}

* STRONGARM
Ntl tl ck vss vss nmos_lvt nfin=8 l=20n asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ fast start of the evaluation
Nina da gp tl vss nmos_lvt nfin=64 l=20n asej={64*1.755e-16} adej={64*1.755e-16} psej={64*6.7e-08} pdej={64*6.7e-08} $ 3.1 mV sigma a device, pair near 4.4 mV
Ninb db gn tl vss nmos_lvt nfin=64 l=20n asej={64*1.755e-16} adej={64*1.755e-16} psej={64*6.7e-08} pdej={64*6.7e-08}
Nlna oa ob da vss nmos_lvt nfin=8 l=20n asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ latch gain, offset divided by the pair's gain
Nlnb ob oa db vss nmos_lvt nfin=8 l=20n asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08}
Nlpa oa ob vdd vdd pmos_lvt nfin=8 l=20n asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ matches the nMOS latch
Nlpb ob oa vdd vdd pmos_lvt nfin=8 l=20n asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08}
Nrsa oa ck vdd vdd pmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ precharge within the low phase
Nrsb ob ck vdd vdd pmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nrda da ck vdd vdd pmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ clears the internal nodes, so no memory of the last decision
Nrdb db ck vdd vdd pmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}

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
* The decision comes a comparator delay after the strobe's rise, near the reference edge. It is
* passed to cmp only when the strobe falls, seven ring periods later, so the logic sees cmp
* change where it always did.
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
Cwck ck vss {0.15f*wireload*cscale}
Cwgp gp vss {0.15f*wireload*cscale}
Cwgn gn vss {0.15f*wireload*cscale}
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
