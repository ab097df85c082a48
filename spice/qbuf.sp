.subckt qbuf vdd vss in out

* INPUT COUPLING
* The first inverter sits at its own trip point, so a starved ring centred near half its tail still gives 50% duty.
Cc  in x {40f*cscale}        $ 80 fF gave the same edge timing per mV of offset, so little of the swing is lost
Rf  x  y {100k*rscale}       $ self-bias, high-pass corner far below 4 GHz

* INVERTERS
N1p y   x vdd vdd pmos_lvt l=20n nfin=33 asej={33*1.755e-16} adej={33*1.755e-16} psej={33*6.7e-08} pdej={33*6.7e-08} $ held at 11/12 of N1n, the ratio that centres the duty at ff, tt and ss
N1n y   x vss vss nmos_lvt l=20n nfin=36 asej={36*1.755e-16} adej={36*1.755e-16} psej={36*6.7e-08} pdej={36*6.7e-08} $ sets the pin's rising edge, so its offset gives most of the quadrature error; 36 fins for 0.7 degree rms
N2p out y vdd vdd pmos_lvt l=20n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ clock pin of one kit flip-flop; 24 fins, since 12 gave 0.2 degree rms of quadrature error
N2n out y vss vss nmos_lvt l=20n nfin=16 asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08} $ kept at 2/3 of N2p, nMOS drives more per fin

* WIRE LOAD
Cw1 x   vss {0.15f*wireload*cscale}
Cw2 y   vss {0.15f*wireload*cscale}
Cw3 out vss {0.15f*wireload*cscale}
.ends qbuf
