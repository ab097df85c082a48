.subckt bandbank vdd vss ibias band0 band1 band2 band3 band4 fast tail

* REFERENCE
Nd   ibias ibias vss vss nmos_lvt l=40n nfin=4     $ terminates the 10 uA from bias, 2x length for matching
Nm   pd    ibias vss vss nmos_lvt l=40n nfin=64    $ 160 uA into the pMOS diode, so pd is low in impedance for fast
Npd  pd    pd    vdd vdd pmos_lvt l=40n nfin=16    $ 10 uA a fin, the density of every tail source

* GATE FILTER
* The filter sets the noise of the whole tail current, so its corner sits below 100 kHz at every corner.
* Gate leakage of the tail sources (about 25 nA at 100 C) flows through Rf, so Rf is kept near 100 kohm.
* At 2.5 Mohm the drop starved band 31 by 45% at the slow corner.
Rf   pd  pg  {100k*rscale}                          $ 2.5 us with Cf, 1.6 us at the low spread
Cf   pg  vdd {25p*cscale}                           $ to vdd, so the tail vsg follows supply steps
Nfs  pd  fast pg vss nmos_lvt l=20n nfin=32        $ bypass, 15 ns with Cf and the diode during search and hops

* BASE SOURCE
Nb   tail pg vdd vdd pmos_lvt l=40n nfin=280       $ 2.8 mA, puts band 0 below 4.0 GHz at every corner

* BAND SOURCES
* Each weighted source has its gate switched between pg and vdd, so no series switch eats tail headroom.
Ns0  g0 band0 pg vss nmos_lvt l=20n nfin=2         $ passes pg, a static load on the filter
Nu0  g0 band0 vdd vdd pmos_lvt l=20n nfin=2        $ turns the source off
Nt0  tail g0 vdd vdd pmos_lvt l=40n nfin=8         $ LSB, 80 uA, 1.9% of f at band 0
Ns1  g1 band1 pg vss nmos_lvt l=20n nfin=2         $ as Ns0
Nu1  g1 band1 vdd vdd pmos_lvt l=20n nfin=2        $ as Nu0
Nt1  tail g1 vdd vdd pmos_lvt l=40n nfin=16        $ 2 LSB
Ns2  g2 band2 pg vss nmos_lvt l=20n nfin=2         $ as Ns0
Nu2  g2 band2 vdd vdd pmos_lvt l=20n nfin=2        $ as Nu0
Nt2  tail g2 vdd vdd pmos_lvt l=40n nfin=32        $ 4 LSB
Ns3  g3 band3 pg vss nmos_lvt l=20n nfin=2         $ as Ns0
Nu3  g3 band3 vdd vdd pmos_lvt l=20n nfin=2        $ as Nu0
Nt3  tail g3 vdd vdd pmos_lvt l=40n nfin=64        $ 8 LSB
Ns4  g4 band4 pg vss nmos_lvt l=20n nfin=2         $ as Ns0
Nu4  g4 band4 vdd vdd pmos_lvt l=20n nfin=2        $ as Nu0
Nt4  tail g4 vdd vdd pmos_lvt l=40n nfin=128       $ 16 LSB

* WIRE LOAD
Cw1 pd   vss {0.15f*wireload*cscale}
Cw2 pg   vss {0.15f*wireload*cscale}
Cw3 g0   vss {0.15f*wireload*cscale}
Cw4 g1   vss {0.15f*wireload*cscale}
Cw5 g2   vss {0.15f*wireload*cscale}
Cw6 g3   vss {0.15f*wireload*cscale}
Cw7 g4   vss {0.15f*wireload*cscale}
Cw8 tail vss {0.15f*wireload*cscale}
.ends bandbank
