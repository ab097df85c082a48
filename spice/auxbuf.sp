.subckt auxbuf vdd vss in out

* INPUT COUPLING
* The input coupling is the same as in qbuf, and every ring node carries one of each buffer.
Cc  in x {40f*cscale}        $ as qbuf
Rf  x  y {100k*rscale}       $ as qbuf

* INVERTERS
N1p y   x vdd vdd pmos_lvt l=20n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ the sampler and divider take edges, so no duty trim as in qbuf
N1n y   x vss vss nmos_lvt l=20n nfin=36 asej={36*1.755e-16} adej={36*1.755e-16} psej={36*6.7e-08} pdej={36*6.7e-08} $ as qbuf, so every ring node carries the same pair of first inverters
N2p out y vdd vdd pmos_lvt l=20n nfin=40 asej={40*1.755e-16} adej={40*1.755e-16} psej={40*6.7e-08} pdej={40*6.7e-08} $ sampler hold capacitor of 64 fF in about 30 ps
N2n out y vss vss nmos_lvt l=20n nfin=40 asej={40*1.755e-16} adej={40*1.755e-16} psej={40*6.7e-08} pdej={40*6.7e-08} $ equal to the pMOS

* WIRE LOAD
Cw1 x   vss {0.15f*wireload*cscale}
Cw2 y   vss {0.15f*wireload*cscale}
Cw3 out vss {0.15f*wireload*cscale}
.ends auxbuf
