* 9-bit R-2R ladder between vrefl and vrefh
.subckt dac vdd vss vrefl vrefh code0 code1 code2 code3 code4 code5 code6 code7 code8 out

* CODE INVERTERS
Nin0 cb0 code0 vss vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ drives 80 switch fins well inside a 4 ns update
Nip0 cb0 code0 vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ 3:2 balances the weaker pMOS edge
Nin1 cb1 code1 vss vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ as bit 0
Nip1 cb1 code1 vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ as bit 0
Nin2 cb2 code2 vss vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ as bit 0
Nip2 cb2 code2 vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ as bit 0
Nin3 cb3 code3 vss vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ as bit 0
Nip3 cb3 code3 vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ as bit 0
Nin4 cb4 code4 vss vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ as bit 0
Nip4 cb4 code4 vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ as bit 0
Nin5 cb5 code5 vss vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ as bit 0
Nip5 cb5 code5 vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ as bit 0
Nin6 cb6 code6 vss vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ as bit 0
Nip6 cb6 code6 vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ as bit 0
Nin7 cb7 code7 vss vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ as bit 0
Nip7 cb7 code7 vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ as bit 0
Nin8 cb8 code8 vss vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ as bit 0
Nip8 cb8 code8 vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ as bit 0

* LEG SWITCHES
* Every leg has the same pair, so the switch resistance adds equally to each 2R.
Nsp0 leg0 cb0 vrefh vdd pmos_lvt l=20n nfin=48 asej={48*1.755e-16} adej={48*1.755e-16} psej={48*6.7e-08} pdej={48*6.7e-08} $ 0.2 kohm at |vgs| 0.5 V, 0.7% of 2R
Nsn0 leg0 cb0 vrefl vss nmos_lvt l=20n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ 0.2 kohm at vgs 0.52 V, equal to the pMOS at tt
Nsp1 leg1 cb1 vrefh vdd pmos_lvt l=20n nfin=48 asej={48*1.755e-16} adej={48*1.755e-16} psej={48*6.7e-08} pdej={48*6.7e-08} $ as bit 0
Nsn1 leg1 cb1 vrefl vss nmos_lvt l=20n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ as bit 0
Nsp2 leg2 cb2 vrefh vdd pmos_lvt l=20n nfin=48 asej={48*1.755e-16} adej={48*1.755e-16} psej={48*6.7e-08} pdej={48*6.7e-08} $ as bit 0
Nsn2 leg2 cb2 vrefl vss nmos_lvt l=20n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ as bit 0
Nsp3 leg3 cb3 vrefh vdd pmos_lvt l=20n nfin=48 asej={48*1.755e-16} adej={48*1.755e-16} psej={48*6.7e-08} pdej={48*6.7e-08} $ as bit 0
Nsn3 leg3 cb3 vrefl vss nmos_lvt l=20n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ as bit 0
Nsp4 leg4 cb4 vrefh vdd pmos_lvt l=20n nfin=48 asej={48*1.755e-16} adej={48*1.755e-16} psej={48*6.7e-08} pdej={48*6.7e-08} $ as bit 0
Nsn4 leg4 cb4 vrefl vss nmos_lvt l=20n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ as bit 0
Nsp5 leg5 cb5 vrefh vdd pmos_lvt l=20n nfin=48 asej={48*1.755e-16} adej={48*1.755e-16} psej={48*6.7e-08} pdej={48*6.7e-08} $ as bit 0
Nsn5 leg5 cb5 vrefl vss nmos_lvt l=20n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ as bit 0
Nsp6 leg6 cb6 vrefh vdd pmos_lvt l=20n nfin=48 asej={48*1.755e-16} adej={48*1.755e-16} psej={48*6.7e-08} pdej={48*6.7e-08} $ as bit 0
Nsn6 leg6 cb6 vrefl vss nmos_lvt l=20n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ as bit 0
Nsp7 leg7 cb7 vrefh vdd pmos_lvt l=20n nfin=48 asej={48*1.755e-16} adej={48*1.755e-16} psej={48*6.7e-08} pdej={48*6.7e-08} $ as bit 0
Nsn7 leg7 cb7 vrefl vss nmos_lvt l=20n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ as bit 0
Nsp8 leg8 cb8 vrefh vdd pmos_lvt l=20n nfin=48 asej={48*1.755e-16} adej={48*1.755e-16} psej={48*6.7e-08} pdej={48*6.7e-08} $ as bit 0
Nsn8 leg8 cb8 vrefl vss nmos_lvt l=20n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ as bit 0
Nst legt vdd vrefl vss nmos_lvt l=20n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ termination leg, always on, same resistance as a leg switch

* LADDER
* R is 15 kohm, whose 4kTR at the output is 16 nV/rtHz at tt and 19 nV/rtHz at ss. Its code
* current, about 8 uA a step at the major carries, is why the references are buffered.
* The series arms carry R plus half a switch resistance, which keeps every node's split at one half.
Rl0 leg0 n0 {30k*rscale}
Rl1 leg1 n1 {30k*rscale}
Rl2 leg2 n2 {30k*rscale}
Rl3 leg3 n3 {30k*rscale}
Rl4 leg4 n4 {30k*rscale}
Rl5 leg5 n5 {30k*rscale}
Rl6 leg6 n6 {30k*rscale}
Rl7 leg7 n7 {30k*rscale}
Rl8 leg8 out {30k*rscale}
Rlt legt n0 {30k*rscale}
Rs1 n0 n1 {15.1k*rscale}
Rs2 n1 n2 {15.1k*rscale}
Rs3 n2 n3 {15.1k*rscale}
Rs4 n3 n4 {15.1k*rscale}
Rs5 n4 n5 {15.1k*rscale}
Rs6 n5 n6 {15.1k*rscale}
Rs7 n6 n7 {15.1k*rscale}
Rs8 n7 out {15.1k*rscale}

* WIRE LOAD
Cw0 cb0 vss {0.15f*wireload*cscale}
Cw1 cb1 vss {0.15f*wireload*cscale}
Cw2 cb2 vss {0.15f*wireload*cscale}
Cw3 cb3 vss {0.15f*wireload*cscale}
Cw4 cb4 vss {0.15f*wireload*cscale}
Cw5 cb5 vss {0.15f*wireload*cscale}
Cw6 cb6 vss {0.15f*wireload*cscale}
Cw7 cb7 vss {0.15f*wireload*cscale}
Cw8 cb8 vss {0.15f*wireload*cscale}
Cwl0 leg0 vss {0.15f*wireload*cscale}
Cwl1 leg1 vss {0.15f*wireload*cscale}
Cwl2 leg2 vss {0.15f*wireload*cscale}
Cwl3 leg3 vss {0.15f*wireload*cscale}
Cwl4 leg4 vss {0.15f*wireload*cscale}
Cwl5 leg5 vss {0.15f*wireload*cscale}
Cwl6 leg6 vss {0.15f*wireload*cscale}
Cwl7 leg7 vss {0.15f*wireload*cscale}
Cwl8 leg8 vss {0.15f*wireload*cscale}
Cwlt legt vss {0.15f*wireload*cscale}
Cwn0 n0 vss {0.15f*wireload*cscale}
Cwn1 n1 vss {0.15f*wireload*cscale}
Cwn2 n2 vss {0.15f*wireload*cscale}
Cwn3 n3 vss {0.15f*wireload*cscale}
Cwn4 n4 vss {0.15f*wireload*cscale}
Cwn5 n5 vss {0.15f*wireload*cscale}
Cwn6 n6 vss {0.15f*wireload*cscale}
Cwn7 n7 vss {0.15f*wireload*cscale}
Cwo out vss {0.15f*wireload*cscale}
.ends dac
