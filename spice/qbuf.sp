.subckt qbuf vdd vss in out

* INPUT COUPLING
* The first inverter sits at its own trip point, so a starved ring centred near half its tail still gives 50% duty.
Cc  in x {40f*cscale}        $ 20x the inverter gate, so little of the swing is lost
Rf  x  y {100k*rscale}       $ self-bias, high-pass corner far below 4 GHz

* INVERTERS
N1p y   x vdd vdd pmos_lvt l=20n nfin=11 asej={11*1.755e-16} adej={11*1.755e-16} psej={11*6.7e-08} pdej={11*6.7e-08} $ raises the input's running level; 8 fins gave 51.3% duty at ss once settled
N1n y   x vss vss nmos_lvt l=20n nfin=12 asej={12*1.755e-16} adej={12*1.755e-16} psej={12*6.7e-08} pdej={12*6.7e-08} $ with N1p and N2p sets 49.7 to 50.5% duty at the flip-flop at ff, tt and ss
N2p out y vdd vdd pmos_lvt l=20n nfin=12 asej={12*1.755e-16} adej={12*1.755e-16} psej={12*6.7e-08} pdej={12*6.7e-08} $ clock pin of one kit flip-flop and its wire, rise as fast as the fall
N2n out y vss vss nmos_lvt l=20n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ nMOS drives more per fin than the pMOS

* WIRE LOAD
Cw1 x   vss {0.15f*wireload*cscale}
Cw2 y   vss {0.15f*wireload*cscale}
Cw3 out vss {0.15f*wireload*cscale}
.ends qbuf
