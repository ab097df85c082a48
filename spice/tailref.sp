.subckt tailref vdd vss ibias iband itail

* CONSTANT SHARE
* The bias block sinks its 22.5 uA straight from iband, which the amplifier holds at the band
* bank's input voltage. Its drain then sits within about 20 mV of its own diode's at every
* supply, where a pMOS copy into a local diode lost 4% of the tail current from 0.735 V to 0.665 V.

* PTAT SHARE
* Constant gm in weak inversion: the 8x device runs at the current of the 1x device with Rcr in
* its source, so I R = nVt ln 8, which rises by about 45% from 0 C to 100 C. At a fixed tail
* current the ring slows with temperature at ss and tt and speeds up at ff; this share centres
* the corners about zero.
Ncr1 gr    gr    vdd vdd pmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ 1x, weak inversion at about 0.34 uA a fin
Ncr2 dr    gr    sr  vdd pmos_lvt l=40n nfin=64 asej={64*1.755e-16} adej={64*1.755e-16} psej={64*6.7e-08} pdej={64*6.7e-08} $ 8x
Rcr  vdd   sr    {28k*rscale}                  $ 2.7 uA at tt
Ncn1 gr    dr    vss vss nmos_lvt l=80n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ forces equal currents, long against the drain mismatch
Ncn2 dr    dr    vss vss nmos_lvt l=80n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08}
Nmp  iband dr    vss vss nmos_lvt l=80n nfin=12 asej={12*1.755e-16} adej={12*1.755e-16} psej={12*6.7e-08} pdej={12*6.7e-08} $ 16% of the output at tt

* PTAT START-UP
* The cell also rests at zero current. Nst pulls gr down until dr rises and Nsu turns it off.
Rsu  vdd   su    {2meg*rscale}
Nsu  su    dr    vss vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ holds su near vss once the cell runs
Nst  gr    su    vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

* OUTPUT
* The amplifier holds iband at the band bank's input voltage, so Npr and Npo see the same
* source-drain voltage at every supply, and so do the sinks into iband.
Npr  iband pg    vdd vdd pmos_lvt l=80n nfin=32 asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ reference side, carries both shares
Npo  itail pg    vdd vdd pmos_lvt l=80n nfin=12 asej={12*1.755e-16} adej={12*1.755e-16} psej={12*6.7e-08} pdej={12*6.7e-08} $ 9.4 uA into the band bank at tt
Na1  a1    iband as  vss nmos_lvt l=40n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ input pair near 0.35 V
Na2  pg    itail as  vss nmos_lvt l=40n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nal1 a1    a1    vdd vdd pmos_lvt l=80n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ mirror load
Nal2 pg    a1    vdd vdd pmos_lvt l=80n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Nat  as    ibias vss vss nmos_lvt l=40n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ 10 uA from the bias block's input diode
Cpg  pg    vdd   {30p*cscale}                  $ dominant pole, far below the pole at iband

* START-UP
* With pg at vdd and no current anywhere both amplifier inputs sit low and the loop can rest.
* Nsk draws a small current out of pg, which the amplifier's offset absorbs once the loop runs.
Nsk  pg    ibias vss vss nmos_lvt l=80n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

* WIRE LOAD
Cw1 iband vss {0.15f*wireload*cscale}
Cw2 gr    vss {0.15f*wireload*cscale}
Cw3 pg    vss {0.15f*wireload*cscale}
Cw4 a1    vss {0.15f*wireload*cscale}
Cw5 as    vss {0.15f*wireload*cscale}
Cw6 itail vss {0.15f*wireload*cscale}
Cw7 dr    vss {0.15f*wireload*cscale}
Cw8 sr    vss {0.15f*wireload*cscale}
Cw9 su    vss {0.15f*wireload*cscale}
.ends tailref
