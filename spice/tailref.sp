.subckt tailref vdd vss iband itail

* INPUT
Ndi  iband iband vss vss nmos_lvt l=80n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ terminates the 10 uA from bias, long against drain-voltage pull
Nmi  pr    iband vss vss nmos_lvt l=80n nfin=10 asej={10*1.755e-16} adej={10*1.755e-16} psej={10*6.7e-08} pdej={10*6.7e-08} $ 25 uA into the output pair

* OUTPUT
* The amplifier holds pr at the band bank's input voltage, so Npr and Npo see the same
* source-drain voltage at every supply and Nmi a fixed drain voltage.
Npr  pr    pg    vdd vdd pmos_lvt l=80n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ reference side
Npo  itail pg    vdd vdd pmos_lvt l=80n nfin=12 asej={12*1.755e-16} adej={12*1.755e-16} psej={12*6.7e-08} pdej={12*6.7e-08} $ 9.4 uA into the band bank at tt
Na1  a1    pr    as  vss nmos_lvt l=40n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ input pair near 0.3 V
Na2  pg    itail as  vss nmos_lvt l=40n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nal1 a1    a1    vdd vdd pmos_lvt l=80n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ mirror load
Nal2 pg    a1    vdd vdd pmos_lvt l=80n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Nat  as    iband vss vss nmos_lvt l=80n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ 10 uA, four times the start-up pull
Cpg  pg    vdd   {30p*cscale}                  $ dominant pole, far below the pole at pr

* START-UP
* With pg at vdd and no current anywhere both amplifier inputs sit low and the loop can rest.
* Nsk draws a small current out of pg, which the amplifier's offset absorbs once the loop runs.
Nsk  pg    iband vss vss nmos_lvt l=80n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

* WIRE LOAD
Cw1 iband vss {0.15f*wireload*cscale}
Cw2 pr    vss {0.15f*wireload*cscale}
Cw3 pg    vss {0.15f*wireload*cscale}
Cw4 a1    vss {0.15f*wireload*cscale}
Cw5 as    vss {0.15f*wireload*cscale}
Cw6 itail vss {0.15f*wireload*cscale}
.ends tailref
