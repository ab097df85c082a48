.subckt bandbank vdd vss ibias band0 band1 band2 band3 band4 fast tail

* REFERENCE
Nd   ibias ibias vss vss nmos_lvt l=40n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ terminates the 9.5 uA from tailref, 2x length for matching
Nm   x     ibias vss vss nmos_lvt l=40n nfin=64 asej={64*1.755e-16} adej={64*1.755e-16} psej={64*6.7e-08} pdej={64*6.7e-08} $ 160 uA out of the reference source at a fixed drain voltage
Npd  x     pr    vdd vdd pmos_lvt l=80n nfin=96 asej={96*1.755e-16} adej={96*1.755e-16} psej={96*6.7e-08} pdej={96*6.7e-08} $ 1.7 uA a fin, the density of every tail source; gate behind the leakage replica

* DRAIN REGULATION
* The amplifier holds the reference source's drain at the input diode's voltage, which like the
* tail voltage does not follow vdd, so the reference and the tail sources lose or gain the same
* source-drain voltage with the supply. The tail node itself is not sensed because an operating
* point with the ring held at one instant puts it far from its running level, and the gate then
* starts microseconds away from its running value.
Na1  a1    x     as  vss nmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ input pair near 0.3 V
Na2  pa    ibias as  vss nmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08}
Nal1 a1    a1    vdd vdd pmos_lvt l=80n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ mirror load
Nal2 pa    a1    vdd vdd pmos_lvt l=80n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nat  as    ibias vss vss nmos_lvt l=40n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ 9.5 uA, the reference's own current
Cpa  pa    vdd   {20p*cscale}                       $ dominant pole, far below the pole at x with Rf open
Nsk  pa    ibias vss vss nmos_lvt l=80n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ start-up pull on pa, absorbed by the amplifier's offset

* GATE FILTER
* The reference chain's noise reaches the tail about 460 times over, so the corner sits near
* 20 kHz (31 kHz at the low spread) to keep it below the sources' own noise above 1 MHz.
* The corner is set by Rf, because the bypass shorts Rf but not Cf, and a larger Cf slowed the
* tail's response to a reference step with fast asserted from 0.16 to 0.43 us at ss.
* The leakage into pg drops across Rf only while the bypass is open; the replica below gives the
* reference's gate the same drop.
Rf   pa  pg  {80k*rscale}                           $ 8 us with Cf, 5.1 us at the low spread
Cf   pg  vdd {100p*cscale}                          $ to vdd, so the tail vsg follows supply steps
Nfs  pa  fast pg vss nmos_lvt l=20n nfin=64 asej={64*1.755e-16} adej={64*1.755e-16} psej={64*6.7e-08} pdej={64*6.7e-08} $ bypass during search and hops, twice the fins for the larger Cf

* BASE SOURCE
* Every tail source runs near threshold at 1.7 uA a fin and twice the ring's length, because at
* ss, 100 C and 0.665 V the tail node sits only 0.24 V below vdd. At 10 uA a fin the mirror
* alone lost 7% of its current from 0.735 V to 0.665 V at ss and band 31.
Nb   tail pg vdd vdd pmos_lvt l=80n nfin=1680 asej={1680*1.755e-16} adej={1680*1.755e-16} psej={1680*6.7e-08} pdej={1680*6.7e-08} $ 2.8 mA, puts band 0 below 4.0 GHz at every corner

* BAND SOURCES
* Each weighted source has its gate switched between pg and vdd, so no series switch eats tail headroom.
* A pass switch's channel noise sits on its source's gate unfiltered, 4kT Ron times gm squared at
* the tail, and with 2 fins it gave 85% of the tail noise. Each switch's fins follow the square of
* its weight, so every band adds the same small share.
Ns0  g0 band0 pg vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ passes pg, 4kT Ron below the base source's noise
Nu0  g0 band0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ turns the source off
Nt0  tail g0 vdd vdd pmos_lvt l=80n nfin=48 asej={48*1.755e-16} adej={48*1.755e-16} psej={48*6.7e-08} pdej={48*6.7e-08} $ LSB, 80 uA, 1.9% of f at band 0
Ns1  g1 band1 pg vss nmos_lvt l=20n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ as Ns0
Nu1  g1 band1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ as Nu0
Nt1  tail g1 vdd vdd pmos_lvt l=80n nfin=96 asej={96*1.755e-16} adej={96*1.755e-16} psej={96*6.7e-08} pdej={96*6.7e-08} $ 2 LSB
Ns2  g2 band2 pg vss nmos_lvt l=20n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ as Ns0
Nu2  g2 band2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ as Nu0
Nt2  tail g2 vdd vdd pmos_lvt l=80n nfin=192 asej={192*1.755e-16} adej={192*1.755e-16} psej={192*6.7e-08} pdej={192*6.7e-08} $ 4 LSB
Ns3  g3 band3 pg vss nmos_lvt l=20n nfin=128 asej={128*1.755e-16} adej={128*1.755e-16} psej={128*6.7e-08} pdej={128*6.7e-08} $ as Ns0
Nu3  g3 band3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ as Nu0
Nt3  tail g3 vdd vdd pmos_lvt l=80n nfin=384 asej={384*1.755e-16} adej={384*1.755e-16} psej={384*6.7e-08} pdej={384*6.7e-08} $ 8 LSB
Ns4  g4 band4 pg vss nmos_lvt l=20n nfin=512 asej={512*1.755e-16} adej={512*1.755e-16} psej={512*6.7e-08} pdej={512*6.7e-08} $ as Ns0
Nu4  g4 band4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ as Nu0
Nt4  tail g4 vdd vdd pmos_lvt l=80n nfin=768 asej={768*1.755e-16} adej={768*1.755e-16} psej={768*6.7e-08} pdej={768*6.7e-08} $ 16 LSB

* LEAKAGE REPLICA
* Gate tunnelling of the tail sources and the off-state leakage of the pull-ups of the bands that
* are on flow into pg, about 28 nA at ss, 100 C and band 31, and drop across Rf only while the
* bypass is open: up to 2.7 mV, 2.3% of the tail current (DC decks of bias, tail reference and
* bank with the tail held at 0.75 vdd). The reference's gate sits behind Rr, a copy of Rf that
* carries the leakage of a copy of the gate network on pg, so the amplifier lowers pa by the same
* drop and the tail current is the same with the bypass open or closed, at every band.
Rr   pa  pr  {80k*rscale}                          $ equal to Rf, so equal leakage gives an equal drop
Cr   pr  pa  {4p*cscale}                           $ keeps pr on pa above 0.5 MHz, so the reference loop gains no pole; 0.32 us with Rr, far inside Rf Cf
Nfr  pa  fast pr vss nmos_lvt l=20n nfin=64 asej={64*1.755e-16} adej={64*1.755e-16} psej={64*6.7e-08} pdej={64*6.7e-08} $ as Nfs, closed with it and leaking as it does
* Each dummy is 800 nm long with its drain at vss, so it sits in saturation as its source does,
* leaks 7.4 to 8.0 times as much a fin as an 80 nm tail source and draws 0.13 uA a fin (41 uA in
* all at band 0, 82 uA at band 31). With each dummy at its source's fins over 7.5 the two drops
* matched within 0.013 mV over the corners and bands (DC decks). Dummies with drain and source
* both at vdd leaked alike but left the oscillator decks without an operating point.
Ndb  vss pr  vdd vdd pmos_lvt l=800n nfin=211 asej={211*1.755e-16} adej={211*1.755e-16} psej={211*6.7e-08} pdej={211*6.7e-08} $ dummy of Nb, 1680 fins less Npd's 96, over 7.5
Nsr0 hr0 band0 pr vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ as Ns0
Nur0 hr0 band0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ as Nu0, leaking as it does
Ndr0 vss hr0 vdd vdd pmos_lvt l=800n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ dummy of Nt0, over 7.5
Nsr1 hr1 band1 pr vss nmos_lvt l=20n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ as Ns1
Nur1 hr1 band1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ as Nu1, leaking as it does
Ndr1 vss hr1 vdd vdd pmos_lvt l=800n nfin=13 asej={13*1.755e-16} adej={13*1.755e-16} psej={13*6.7e-08} pdej={13*6.7e-08} $ dummy of Nt1, over 7.5
Nsr2 hr2 band2 pr vss nmos_lvt l=20n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ as Ns2
Nur2 hr2 band2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ as Nu2, leaking as it does
Ndr2 vss hr2 vdd vdd pmos_lvt l=800n nfin=26 asej={26*1.755e-16} adej={26*1.755e-16} psej={26*6.7e-08} pdej={26*6.7e-08} $ dummy of Nt2, over 7.5
Nsr3 hr3 band3 pr vss nmos_lvt l=20n nfin=128 asej={128*1.755e-16} adej={128*1.755e-16} psej={128*6.7e-08} pdej={128*6.7e-08} $ as Ns3
Nur3 hr3 band3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ as Nu3, leaking as it does
Ndr3 vss hr3 vdd vdd pmos_lvt l=800n nfin=51 asej={51*1.755e-16} adej={51*1.755e-16} psej={51*6.7e-08} pdej={51*6.7e-08} $ dummy of Nt3, over 7.5
Nsr4 hr4 band4 pr vss nmos_lvt l=20n nfin=512 asej={512*1.755e-16} adej={512*1.755e-16} psej={512*6.7e-08} pdej={512*6.7e-08} $ as Ns4
Nur4 hr4 band4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ as Nu4, leaking as it does
Ndr4 vss hr4 vdd vdd pmos_lvt l=800n nfin=102 asej={102*1.755e-16} adej={102*1.755e-16} psej={102*6.7e-08} pdej={102*6.7e-08} $ dummy of Nt4, over 7.5

* WIRE LOAD
Cw1 x    vss {0.15f*wireload*cscale}
Cw9 pa   vss {0.15f*wireload*cscale}
Cw10 a1  vss {0.15f*wireload*cscale}
Cw11 as  vss {0.15f*wireload*cscale}
Cw2 pg   vss {0.15f*wireload*cscale}
Cw3 g0   vss {0.15f*wireload*cscale}
Cw4 g1   vss {0.15f*wireload*cscale}
Cw5 g2   vss {0.15f*wireload*cscale}
Cw6 g3   vss {0.15f*wireload*cscale}
Cw7 g4   vss {0.15f*wireload*cscale}
Cw8 tail vss {0.15f*wireload*cscale}
Cw12 pr  vss {0.15f*wireload*cscale}
Cw13 hr0 vss {0.15f*wireload*cscale}
Cw14 hr1 vss {0.15f*wireload*cscale}
Cw15 hr2 vss {0.15f*wireload*cscale}
Cw16 hr3 vss {0.15f*wireload*cscale}
Cw17 hr4 vss {0.15f*wireload*cscale}
.ends bandbank
