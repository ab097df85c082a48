.subckt chargepump vdd vss up dn ibias vp

* BIAS
NNB ibias ibias vss vss nmos_lvt l=40n nfin=4   $ terminates the 10 uA input
NNM pg ibias vss vss nmos_lvt l=40n nfin=12     $ 3x copy feeds the pmos diode
NPB pg pg vdd vdd pmos_lvt l=40n nfin=24        $ wide pmos diode, low overdrive
NPX upb up vdd vdd pmos_lvt l=20n nfin=1        $ up complement for the pmos switch
NNX upb up vss vss nmos_lvt l=20n nfin=1        $ up complement

* OUTPUT
NPS ps pg vdd vdd pmos_lvt l=40n nfin=24        $ 30 uA source, wide so it saturates with vp high at ss
NPW vp upb ps vdd pmos_lvt l=20n nfin=6         $ up switch, wide so it drops little
NNW vp dn ns vss nmos_lvt l=20n nfin=6          $ dn switch, wide so it drops little
NNS ns ibias vss vss nmos_lvt l=40n nfin=12     $ 30 uA sink, 3x the input diode

* WIRE LOADS
CW1 pg vss {0.15f*wireload*cscale}
CW2 upb vss {0.15f*wireload*cscale}
CW3 ps vss {0.15f*wireload*cscale}
CW4 ns vss {0.15f*wireload*cscale}
CW5 vp vss {0.15f*wireload*cscale}
CW6 ibias vss {0.15f*wireload*cscale}

.ends chargepump
