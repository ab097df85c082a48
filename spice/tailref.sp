.subckt tailref vdd vss iband itail

* CONSTANT SHARE
Ndi  iband iband vss vss nmos_lvt l=80n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ terminates the 10 uA from bias, long against drain-voltage pull
Nmi  pr    iband vss vss nmos_lvt l=80n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ 20 uA into the output diode

* PTAT SHARE
* Constant gm in weak inversion: the 8x device runs at the current of the 1x device with Rcr in
* its source, so I R = nVt ln 8, which rises by about 45% from 0 C to 100 C. This share lifts the
* tail current with temperature by as much as the ring slows at a fixed current.
Ncr1 gr gr vdd vdd pmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ 1x, weak inversion at about 0.34 uA a fin
Ncr2 dr gr sr vdd pmos_lvt l=40n nfin=64 asej={64*1.755e-16} adej={64*1.755e-16} psej={64*6.7e-08} pdej={64*6.7e-08} $ 8x
Rcr  vdd sr {28k*rscale}                           $ 2.7 uA at tt
Ncn1 gr dr vss vss nmos_lvt l=80n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ forces equal currents, long against the drain mismatch
Ncn2 dr dr vss vss nmos_lvt l=80n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08}
Nmp  pr dr vss vss nmos_lvt l=80n nfin=12 asej={12*1.755e-16} adej={12*1.755e-16} psej={12*6.7e-08} pdej={12*6.7e-08} $ 1.5 of the cell's current, 16% of the output at tt

* START-UP
* The cell also rests at zero current. Nst pulls gr down until dr rises and Nsu turns it off.
Rsu  vdd su {2meg*rscale}
Nsu  su dr vss vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ holds su near vss once the cell runs
Nst  gr su vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

* OUTPUT
Npr  pr pr vdd vdd pmos_lvt l=80n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ sum of both shares
Npo  itail pr vdd vdd pmos_lvt l=80n nfin=12 asej={12*1.755e-16} adej={12*1.755e-16} psej={12*6.7e-08} pdej={12*6.7e-08} $ 9.4 uA into the band bank at tt, so the bands keep their frequencies

* WIRE LOAD
Cw1 iband vss {0.15f*wireload*cscale}
Cw2 pr    vss {0.15f*wireload*cscale}
Cw3 gr    vss {0.15f*wireload*cscale}
Cw4 dr    vss {0.15f*wireload*cscale}
Cw5 sr    vss {0.15f*wireload*cscale}
Cw6 su    vss {0.15f*wireload*cscale}
Cw7 itail vss {0.15f*wireload*cscale}
.ends tailref
