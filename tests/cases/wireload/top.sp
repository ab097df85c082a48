.subckt top vdd vss a b c
xa vdd vss a b tiny
xb vdd vss b c tiny
X9 vss vdd c a b KITFF
Cload c vss {50f*cscale}
.ends top
