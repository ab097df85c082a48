* Unity-gain buffers of the DAC references
.subckt dacref vdd vss ibias tapl taph vrefl vrefh

* BIAS
* The mirrors take their gate from the bias block's 8-fin input diode, 2.5 uA a fin.
Nbp pbias ibias vss vss nmos_lvt l=40n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ 10 uA into the pMOS diode
Npb pbias pbias vdd vdd pmos_lvt l=40n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ pMOS bias diode, 1.7 uA a fin
Nth th ibias vss vss nmos_lvt l=40n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ 10 uA tail of the high-side amplifier
Ntl tl pbias vdd vdd pmos_lvt l=40n nfin=6 asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ 10 uA tail of the low-side amplifier

* HIGH-SIDE AMPLIFIER
* Each amplifier only trims the follower's offset, so it is slow. Its 20 pF holds the loop near
* 1 MHz, which keeps the amplifier's own noise out of the band around the PLL's bandwidth.
Nha ha taph th vss nmos_lvt l=40n nfin=16 asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08} $ nMOS pair for inputs near 0.5 V
Nhb hb vrefh th vss nmos_lvt l=40n nfin=16 asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08} $ matched to Nha
Nhla ha ha vdd vdd pmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ diode load at 5 uA, vsg near 0.3 V keeps the pair saturated
Nhlb hb hb vdd vdd pmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ matched to Nhla
Nhu gh ha vdd vdd pmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ mirrored output swings to either rail
Nhm hm hb vdd vdd pmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ 1:1 copy of the feedback side
Nhmd hm hm vss vss nmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ turns that copy into the pull-down
Nhd gh hm vss vss nmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ 1:1 pull-down of the output
Cch gh vss {20p*cscale} $ dominant pole near 1 MHz with 150 uS of pair gm

* HIGH-SIDE FOLLOWER
* A flipped follower with an nMOS shunt. The pMOS source feeds the ladder and the shunt from
* 0.15 V of headroom and may leave saturation. The loop gain sits in Nh1 and Nh2, which stay saturated.
* The amplifier is far too slow to help within a reference period, so the follower alone must hold
* each reference within 0.1 LSB of its final value when a code step moves the ladder current by 8 uA.
* That takes the shunts at three times their first current.
Nh0 vrefh pbias vdd vdd pmos_lvt l=40n nfin=180 asej={180*1.755e-16} adej={180*1.755e-16} psej={180*6.7e-08} pdej={180*6.7e-08} $ about 300 uA, so the shunt keeps most of it at any code
Nh1 xh gh vrefh vdd pmos_lvt l=40n nfin=128 asej={128*1.755e-16} adej={128*1.755e-16} psej={128*6.7e-08} pdej={128*6.7e-08} $ common-gate sense in weak inversion, for gm and a low saturation voltage
Nhs xh ibias vss vss nmos_lvt l=40n nfin=16 asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08} $ 40 uA sense current
Nh2 vrefh xh vss vss nmos_lvt l=40n nfin=144 asej={144*1.755e-16} adej={144*1.755e-16} psej={144*6.7e-08} pdej={144*6.7e-08} $ shunt, saturated at 0.5 V, its gm sets the follower's impedance
Ch vrefh vss {40p*cscale} $ halves the switches' charge kick and keeps the follower's loop damped

* LOW-SIDE AMPLIFIER
Nla la tapl tl vdd pmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ pMOS pair for inputs near 0.15 V
Nlb lb vrefl tl vdd pmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ matched to Nla
Nlla la la vss vss nmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ diode load at 5 uA
Nllb lb lb vss vss nmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ matched to Nlla
Nld gl la vss vss nmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ 1:1 pull-down of the output
Nlm lm lb vss vss nmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ 1:1 copy of the feedback side
Nlmd lm lm vdd vdd pmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ turns that copy into the pull-up
Nlu gl lm vdd vdd pmos_lvt l=40n nfin=8 asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08} $ mirrored output swings to either rail
Ccl gl vss {20p*cscale} $ as Cch

* LOW-SIDE FOLLOWER
Nl0 vrefl ibias vss vss nmos_lvt l=40n nfin=120 asej={120*1.755e-16} adej={120*1.755e-16} psej={120*6.7e-08} pdej={120*6.7e-08} $ 300 uA sink, may leave saturation at 0.15 V
Nl1 xl gl vrefl vss nmos_lvt l=40n nfin=128 asej={128*1.755e-16} adej={128*1.755e-16} psej={128*6.7e-08} pdej={128*6.7e-08} $ common-gate sense in weak inversion
Nls xl pbias vdd vdd pmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ 40 uA sense current
Nl2 vrefl xl vdd vdd pmos_lvt l=40n nfin=144 asej={144*1.755e-16} adej={144*1.755e-16} psej={144*6.7e-08} pdej={144*6.7e-08} $ shunt, saturated at 0.55 V
Cl vrefl vss {40p*cscale} $ as Ch

* WIRE LOAD
Cw1 pbias vss {0.15f*wireload*cscale}
Cw2 th vss {0.15f*wireload*cscale}
Cw3 tl vss {0.15f*wireload*cscale}
Cw4 ha vss {0.15f*wireload*cscale}
Cw5 hb vss {0.15f*wireload*cscale}
Cw6 hm vss {0.15f*wireload*cscale}
Cw7 gh vss {0.15f*wireload*cscale}
Cw8 xh vss {0.15f*wireload*cscale}
Cw9 la vss {0.15f*wireload*cscale}
Cw10 lb vss {0.15f*wireload*cscale}
Cw11 lm vss {0.15f*wireload*cscale}
Cw12 gl vss {0.15f*wireload*cscale}
Cw13 xl vss {0.15f*wireload*cscale}
Cw14 vrefh vss {0.15f*wireload*cscale}
Cw15 vrefl vss {0.15f*wireload*cscale}
.ends dacref
