.subckt comparator vdd vss holdp holdn strobe cmp

* STRONGARM
Ntl tl strobe vss vss nmos_lvt nfin=8 l=20n          $ fast start of the evaluation
Nina da holdp tl vss nmos_lvt nfin=64 l=20n          $ 3.1 mV sigma a device, pair near 4.4 mV
Ninb db holdn tl vss nmos_lvt nfin=64 l=20n
Nlna oa ob da vss nmos_lvt nfin=8 l=20n              $ latch gain, offset divided by the pair's gain
Nlnb ob oa db vss nmos_lvt nfin=8 l=20n
Nlpa oa ob vdd vdd pmos_lvt nfin=8 l=20n             $ matches the nMOS latch
Nlpb ob oa vdd vdd pmos_lvt nfin=8 l=20n
Nrsa oa strobe vdd vdd pmos_lvt nfin=4 l=20n         $ precharge within the 2 ns low phase
Nrsb ob strobe vdd vdd pmos_lvt nfin=4 l=20n
Nrda da strobe vdd vdd pmos_lvt nfin=2 l=20n         $ clears the internal nodes, so no memory of the last decision
Nrdb db strobe vdd vdd pmos_lvt nfin=2 l=20n

* SET-RESET LATCH
* ob falls when holdn is the higher input, which sets cmp.
Nsana sx ob vss vss nmos_lvt nfin=2 l=20n            $ NAND2, stacked nMOS doubled
Nsanb q qb sx vss nmos_lvt nfin=2 l=20n
Nsapa q ob vdd vdd pmos_lvt nfin=1 l=20n
Nsapb q qb vdd vdd pmos_lvt nfin=1 l=20n
Nsbna rx oa vss vss nmos_lvt nfin=2 l=20n
Nsbnb qb q rx vss nmos_lvt nfin=2 l=20n
Nsbpa qb oa vdd vdd pmos_lvt nfin=1 l=20n
Nsbpb qb q vdd vdd pmos_lvt nfin=1 l=20n

* OUTPUT
Nocn cmp qb vss vss nmos_lvt nfin=2 l=20n            $ drives a flip-flop data pin
Nocp cmp qb vdd vdd pmos_lvt nfin=2 l=20n
Ndmn qd q vss vss nmos_lvt nfin=2 l=20n              $ dummy, balances the latch outputs
Ndmp qd q vdd vdd pmos_lvt nfin=2 l=20n

* WIRE LOAD
Cwtl tl vss {0.15f*wireload*cscale}
Cwda da vss {0.15f*wireload*cscale}
Cwdb db vss {0.15f*wireload*cscale}
Cwoa oa vss {0.15f*wireload*cscale}
Cwob ob vss {0.15f*wireload*cscale}
Cwsx sx vss {0.15f*wireload*cscale}
Cwrx rx vss {0.15f*wireload*cscale}
Cwq q vss {0.15f*wireload*cscale}
Cwqb qb vss {0.15f*wireload*cscale}
Cwqd qd vss {0.15f*wireload*cscale}
Cwcmp cmp vss {0.15f*wireload*cscale}
.ends comparator
