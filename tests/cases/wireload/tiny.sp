.subckt tiny vdd vss in out
N1 out in vss vss nmos_lvt l=20n nfin=3   $ one finger
N2 out in vdd vdd pmos_lvt l=40n nfin=7   $ three fingers of two gate pitches
C1 in out {100f*cscale}
R1 in mid {25k*rscale}
Cw1 out vss {0.15f*wireload*cscale}
X1 vss vdd in mid out KITFF
.ends tiny
