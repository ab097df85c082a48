.subckt tspcdiv2 vdd vss in out

* PRECHARGED INPUT STAGE
NP1 s1 d vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ series pair, two fins to keep up with the clock low phase
NP2 a in s1 vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ matches NP1
NN1 a d vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ pulls a low inside the clock high phase at 9 GHz

* EVALUATE STAGE
NP3 b in vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ precharge of b within the clock low half period
NN2 b a s2 vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ series pair sized against NP3
NN3 s2 in vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ matches NN2

* OUTPUT LATCH STAGE, FED BACK AS DATA
NP4 d b vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ drives d, NP1, NN1 and the output inverter
NN4 d in s3 vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ series pair, as strong as NP4
NN5 s3 b vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ matches NN4

* OUTPUT INVERTER AND KEEPER
NP6 out d vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.755e-16} adej={3*1.755e-16} psej={3*6.7e-08} pdej={3*6.7e-08} $ drives the 2/3 chain and the band counter clock pins
NN6 out d vss vss nmos_lvt l=20n nfin=3 asej={3*1.755e-16} adej={3*1.755e-16} psej={3*6.7e-08} pdej={3*6.7e-08} $ equal rise and fall into the same load
NP7 d out vdd vdd pmos_lvt l=40n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ keeper at 40 nm, overridden by NN4 with NN5
NN7 d out vss vss nmos_lvt l=40n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ keeper at 40 nm, overridden by NP4

* WIRE LOAD
C1 s1 vss {0.15f*wireload*cscale}
C2 a vss {0.15f*wireload*cscale}
C3 b vss {0.15f*wireload*cscale}
C4 s2 vss {0.15f*wireload*cscale}
C5 d vss {0.15f*wireload*cscale}
C6 s3 vss {0.15f*wireload*cscale}
C7 out vss {0.15f*wireload*cscale}
.ends tspcdiv2
