.subckt pll vdd vss refclk ibias band0 band1 band2 band3 band4 fast sel0 sel1 sel2
+ ptrim0 ptrim1 ptrim2 ptrim3 pen wide clear hold
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 gate cclear
+ ck0 ck90 ck180 ck270 fdiv cmp upflag dnflag q0 q1 q2 q3 q4 q5 q6 q7 q8 q9

* BIAS
xbias vdd vss ibias iband icp idac ivr tapl taph vref bias

* OSCILLATOR
xtref vdd vss ibias iband itail tailref
xbank vdd vss itail band0 band1 band2 band3 band4 fast tail bandbank
xring vdd vss tail vp vi p0 p1 p2 p3 n0 n1 n2 n3 ring

* QUADRATURE BUFFERS AND SERIALIZER INPUT FLOPS
xq0 vdd vss p0 ck0 qbuf
xq1 vdd vss p1 cq1 qbuf
xq2 vdd vss p2 ck90 qbuf
xq3 vdd vss p3 cq3 qbuf
xq4 vdd vss n0 ck180 qbuf
xq5 vdd vss n1 cq5 qbuf
xq6 vdd vss n2 ck270 qbuf
xq7 vdd vss n3 cq7 qbuf
xf0 vss vdd ck0 vss sq0 DFFHQNx1_ASAP7_75t_L
xf1 vss vdd cq1 vss sq1 DFFHQNx1_ASAP7_75t_L
xf2 vss vdd ck90 vss sq2 DFFHQNx1_ASAP7_75t_L
xf3 vss vdd cq3 vss sq3 DFFHQNx1_ASAP7_75t_L
xf4 vss vdd ck180 vss sq4 DFFHQNx1_ASAP7_75t_L
xf5 vss vdd cq5 vss sq5 DFFHQNx1_ASAP7_75t_L
xf6 vss vdd ck270 vss sq6 DFFHQNx1_ASAP7_75t_L
xf7 vss vdd cq7 vss sq7 DFFHQNx1_ASAP7_75t_L

* AUXILIARY BUFFERS
xa0 vdd vss p0 tap0 auxbuf
xa1 vdd vss p1 ta1 auxbuf
xa2 vdd vss p2 tapdiv auxbuf
xa3 vdd vss p3 ta3 auxbuf
xa4 vdd vss n0 tap180 auxbuf
xa5 vdd vss n1 ta5 auxbuf
xa6 vdd vss n2 ta6 auxbuf
xa7 vdd vss n3 ta7 auxbuf

* DETECTOR AND PROPORTIONAL PATH
xsamp vdd vss refclk tap0 tap180 holdp holdn pump strobe sampler

* DUMMY TAP LOADS
* Each equals the sampler's input in track, so every ring node carries the same load.
Cta1 ta1 vss {60f*cscale}
Cta3 ta3 vss {60f*cscale}
Cta5 ta5 vss {60f*cscale}
Cta6 ta6 vss {60f*cscale}
Cta7 ta7 vss {60f*cscale}
xgm vdd vss holdp holdn pump pen ptrim0 ptrim1 ptrim2 ptrim3 ivr vp gmpump
xfilt vp vref pfilter
xcmp vdd vss holdp holdn strobe cmp comparator

* FREQUENCY HELPER
xpfd vdd vss refclk fdiv wide clear hold up dn upflag dnflag dzpfd
xcp vdd vss up dn icp vp chargepump

* INTEGRAL PATH
xdref vdd vss ibias tapl taph vrefl vrefh dacref
xdac vdd vss vrefl vrefh code0 code1 code2 code3 code4 code5 code6 code7 code8 vdac dac
xdbuf vdd vss idac vdac vi dacbuf

* DIVIDER AND BAND COUNTER
xdiv2 vdd vss tapdiv half tspcdiv2
xd1 vdd vss half mod1 sel0 div1 fdiv div23
xd2 vdd vss div1 mod2 sel1 div2 mod1 div23
xd3 vdd vss div2 vdd sel2 div3 mod2 div23
xcount vdd vss half gate cclear q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 bandcounter
.ends pll
