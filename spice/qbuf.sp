.subckt qbuf vdd vss in out

* INPUT COUPLING
* The first inverter sits at its own trip point, so a starved ring centred near half its tail still gives 50% duty.
Cc  in x {40f*cscale}        $ 20x the inverter gate, so little of the swing is lost
Rf  x  y {100k*rscale}       $ self-bias, high-pass corner far below 4 GHz

* INVERTERS
N1p y   x vdd vdd pmos_lvt l=20n nfin=8   $ about 1 fF on the ring node through Cc
N1n y   x vss vss nmos_lvt l=20n nfin=12  $ 1.5x the pMOS, with N2p sets 50% duty at the flip-flop at tt, ss and ff
N2p out y vdd vdd pmos_lvt l=20n nfin=12  $ clock pin of one kit flip-flop and its wire, rise as fast as the fall
N2n out y vss vss nmos_lvt l=20n nfin=8   $ nMOS drives more per fin than the pMOS

* WIRE LOAD
Cw1 x   vss {0.15f*wireload*cscale}
Cw2 y   vss {0.15f*wireload*cscale}
Cw3 out vss {0.15f*wireload*cscale}
.ends qbuf
