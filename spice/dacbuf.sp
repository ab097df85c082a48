* Unity-gain buffer and RC into the integral varactor
.subckt dacbuf vdd vss ibias in vi

* BIAS
Nbd ibias ibias vss vss nmos_lvt l=40n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ terminates the 10 uA from bias, 2x length for matching
Nnt ntail ibias vss vss nmos_lvt l=40n nfin=16 asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08} $ nMOS pair tail, 4x copy, 40 uA
Nbm pb ibias vss vss nmos_lvt l=40n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ 10 uA into the pMOS diode
Npd pb pb vdd vdd pmos_lvt l=40n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ pMOS bias diode
Npt ptail pb vdd vdd pmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ pMOS pair tail, 4x copy, 40 uA

* NMOS PAIR
* The follower's output resistance is 1/gm and adds to the RC, so the pairs run at 40 uA to keep it near 1 kohm.
* The two pairs cover the top and bottom of the input range, so no single pair needs the whole span.
Nn1 dn in ntail vss nmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ moderate inversion keeps vgs near 0.3 V for the low end of its range
Nn2 out out ntail vss nmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ matched to Nn1
Npl1 dn dn vdd vdd pmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ mirror load in weak inversion, so the output keeps its gain up to 0.5 V
Npl2 out dn vdd vdd pmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ mirror load output

* PMOS PAIR
Np1 dp in ptail vdd pmos_lvt l=40n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ weaker pMOS gets more fins for the same vsg
Np2 out out ptail vdd pmos_lvt l=40n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ matched to Np1
Nnl1 dp dp vss vss nmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ mirror load in weak inversion, so the output keeps its gain down to 0.15 V
Nnl2 out dp vss vss nmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ mirror load output

* RC
Rrc out vi {3k*rscale}
Crc vi vss {1p*cscale}

* WIRE LOAD
Cw1 ntail vss {0.15f*wireload*cscale}
Cw2 ptail vss {0.15f*wireload*cscale}
Cw3 pb vss {0.15f*wireload*cscale}
Cw4 dn vss {0.15f*wireload*cscale}
Cw5 dp vss {0.15f*wireload*cscale}
Cw6 out vss {0.15f*wireload*cscale}
Cw7 vi vss {0.15f*wireload*cscale}
.ends dacbuf
