.subckt chargepump vdd vss up dn ibias vp

* BIAS
NNB ibias ibias vss vss nmos_lvt l=40n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ terminates the 10 uA input
NNM pg ibias vss vss nmos_lvt l=40n nfin=12 asej={12*1.755e-16} adej={12*1.755e-16} psej={12*6.7e-08} pdej={12*6.7e-08} $ 3x copy feeds the pmos diode
NPB pg pg vdd vdd pmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ wide pmos diode, low overdrive
NPX upb up vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ up complement for the pmos switch
NNX upb up vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ up complement

* OUTPUT
NPS ps pg vdd vdd pmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ 30 uA source, wide so it saturates with vp high at ss
NPW vp upb ps vdd pmos_lvt l=20n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ up switch, wide so it drops little
NNW vp dn ns vss nmos_lvt l=20n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ dn switch, wide so it drops little
NNS ns ibias vss vss nmos_lvt l=40n nfin=12 asej={12*1.755e-16} adej={12*1.755e-16} psej={12*6.7e-08} pdej={12*6.7e-08} $ 30 uA sink, 3x the input diode

* WIRE LOADS
CW1 pg vss {0.15f*wireload*cscale}
CW2 upb vss {0.15f*wireload*cscale}
CW3 ps vss {0.15f*wireload*cscale}
CW4 ns vss {0.15f*wireload*cscale}
CW5 vp vss {0.15f*wireload*cscale}
CW6 ibias vss {0.15f*wireload*cscale}

.ends chargepump
