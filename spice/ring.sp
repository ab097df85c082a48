.subckt ring vdd vss tail vp vi p0 p1 p2 p3 n0 n1 n2 n3

* MAIN INVERTERS
* Stage k drives pk from p(k-1) and nk from n(k-1); stage 0 takes the crossed pair n3 and p3.
Nmpp0   p0  n3   tail vdd  pmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ 600 fins, so the junctions leave band 31 above 5.25 GHz at ss; 2x length for flicker noise
Nmnp0   p0  n3   vss  vss  nmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ equal to the pMOS, whose drive per fin is close at 0.4 V
Nmpn0   n0  p3   tail vdd  pmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ as Nmpp0
Nmnn0   n0  p3   vss  vss  nmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ as Nmnp0
Nmpp1   p1  p0   tail vdd  pmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ as Nmpp0
Nmnp1   p1  p0   vss  vss  nmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ as Nmnp0
Nmpn1   n1  n0   tail vdd  pmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ as Nmpp0
Nmnn1   n1  n0   vss  vss  nmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ as Nmnp0
Nmpp2   p2  p1   tail vdd  pmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ as Nmpp0
Nmnp2   p2  p1   vss  vss  nmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ as Nmnp0
Nmpn2   n2  n1   tail vdd  pmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ as Nmpp0
Nmnn2   n2  n1   vss  vss  nmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ as Nmnp0
Nmpp3   p3  p2   tail vdd  pmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ as Nmpp0
Nmnp3   p3  p2   vss  vss  nmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ as Nmnp0
Nmpn3   n3  n2   tail vdd  pmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ as Nmpp0
Nmnn3   n3  n2   vss  vss  nmos_lvt l=40n nfin=600 asej={600*1.755e-16} adej={600*1.755e-16} psej={600*6.7e-08} pdej={600*6.7e-08} $ as Nmnp0

* LATCH INVERTERS
Nlpp0   n0  p0   tail vdd  pmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ a third of the main inverter holds pk and nk apart and costs less speed than half
Nlnp0   n0  p0   vss  vss  nmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as the latch pMOS
Nlpn0   p0  n0   tail vdd  pmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as Nlpp0
Nlnn0   p0  n0   vss  vss  nmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as Nlnp0
Nlpp1   n1  p1   tail vdd  pmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as Nlpp0
Nlnp1   n1  p1   vss  vss  nmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as Nlnp0
Nlpn1   p1  n1   tail vdd  pmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as Nlpp0
Nlnn1   p1  n1   vss  vss  nmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as Nlnp0
Nlpp2   n2  p2   tail vdd  pmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as Nlpp0
Nlnp2   n2  p2   vss  vss  nmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as Nlnp0
Nlpn2   p2  n2   tail vdd  pmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as Nlpp0
Nlnn2   p2  n2   vss  vss  nmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as Nlnp0
Nlpp3   n3  p3   tail vdd  pmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as Nlpp0
Nlnp3   n3  p3   vss  vss  nmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as Nlnp0
Nlpn3   p3  n3   tail vdd  pmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as Nlpp0
Nlnn3   p3  n3   vss  vss  nmos_lvt l=40n nfin=200 asej={200*1.755e-16} adej={200*1.755e-16} psej={200*6.7e-08} pdej={200*6.7e-08} $ as Nlnp0

* VARACTOR GATE BIAS
* The gate resistors return to a filtered copy of vdd, so supply ripple at the reference
* rate reaches the gates about 20 dB down instead of almost whole.
Rgb vdd gb {1k*rscale}     $ the gates draw under 2 uA, so gb sits within 2 mV of vdd
Cgb gb  vss {6.4p*cscale}  $ 25 MHz corner with Rgb, a tenth of the 250 MHz reference

* VARACTORS
* Each varactor gate is AC-coupled and held near vdd through its resistor, so the control
* sweeps the C-V step whatever the tail voltage. A gate tied straight to a ring node
* stays below threshold once vp or vi rises past about tail - 0.25 V.
Ccip0   p0  gip0   {192f*cscale}   $ 2.5x the varactor's largest capacitance
Rbip0   gb  gip0   {1.33k*rscale}   $ gate settles in 0.26 ns, so band 31 at ss settles inside the count; 1 kohm loads the node and costs 6% of f
Nvip0   vi  gip0   vi  vss  nmos_lvt l=40n nfin=768 asej={768*1.755e-16} adej={768*1.755e-16} psej={768*6.7e-08} pdej={768*6.7e-08} $ integral, 768 fins so the DAC span at ss covers twice the drift, a band step and two counts
Ccpp0   p0  gpp0   {7.5f*cscale}   $ 3x the varactor's largest capacitance
Rbpp0   gb  gpp0   {20k*rscale}   $ 0.2 ns with Cc and the varactor, so the gate follows the ring above 1 GHz
Nvpp0   vp  gpp0   vp  vss  nmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ proportional, 50 MHz/V at the band that gives 5 GHz
Ccip1   p1  gip1   {192f*cscale}
Rbip1   gb  gip1   {1.33k*rscale}
Nvip1   vi  gip1   vi  vss  nmos_lvt l=40n nfin=768 asej={768*1.755e-16} adej={768*1.755e-16} psej={768*6.7e-08} pdej={768*6.7e-08} $ as Nvip0
Ccpp1   p1  gpp1   {7.5f*cscale}
Rbpp1   gb  gpp1   {20k*rscale}
Nvpp1   vp  gpp1   vp  vss  nmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ as Nvpp0
Ccip2   p2  gip2   {192f*cscale}
Rbip2   gb  gip2   {1.33k*rscale}
Nvip2   vi  gip2   vi  vss  nmos_lvt l=40n nfin=768 asej={768*1.755e-16} adej={768*1.755e-16} psej={768*6.7e-08} pdej={768*6.7e-08} $ as Nvip0
Ccpp2   p2  gpp2   {7.5f*cscale}
Rbpp2   gb  gpp2   {20k*rscale}
Nvpp2   vp  gpp2   vp  vss  nmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ as Nvpp0
Ccip3   p3  gip3   {192f*cscale}
Rbip3   gb  gip3   {1.33k*rscale}
Nvip3   vi  gip3   vi  vss  nmos_lvt l=40n nfin=768 asej={768*1.755e-16} adej={768*1.755e-16} psej={768*6.7e-08} pdej={768*6.7e-08} $ as Nvip0
Ccpp3   p3  gpp3   {7.5f*cscale}
Rbpp3   gb  gpp3   {20k*rscale}
Nvpp3   vp  gpp3   vp  vss  nmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ as Nvpp0
Ccin0   n0  gin0   {192f*cscale}
Rbin0   gb  gin0   {1.33k*rscale}
Nvin0   vi  gin0   vi  vss  nmos_lvt l=40n nfin=768 asej={768*1.755e-16} adej={768*1.755e-16} psej={768*6.7e-08} pdej={768*6.7e-08} $ as Nvip0
Ccpn0   n0  gpn0   {7.5f*cscale}
Rbpn0   gb  gpn0   {20k*rscale}
Nvpn0   vp  gpn0   vp  vss  nmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ as Nvpp0
Ccin1   n1  gin1   {192f*cscale}
Rbin1   gb  gin1   {1.33k*rscale}
Nvin1   vi  gin1   vi  vss  nmos_lvt l=40n nfin=768 asej={768*1.755e-16} adej={768*1.755e-16} psej={768*6.7e-08} pdej={768*6.7e-08} $ as Nvip0
Ccpn1   n1  gpn1   {7.5f*cscale}
Rbpn1   gb  gpn1   {20k*rscale}
Nvpn1   vp  gpn1   vp  vss  nmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ as Nvpp0
Ccin2   n2  gin2   {192f*cscale}
Rbin2   gb  gin2   {1.33k*rscale}
Nvin2   vi  gin2   vi  vss  nmos_lvt l=40n nfin=768 asej={768*1.755e-16} adej={768*1.755e-16} psej={768*6.7e-08} pdej={768*6.7e-08} $ as Nvip0
Ccpn2   n2  gpn2   {7.5f*cscale}
Rbpn2   gb  gpn2   {20k*rscale}
Nvpn2   vp  gpn2   vp  vss  nmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ as Nvpp0
Ccin3   n3  gin3   {192f*cscale}
Rbin3   gb  gin3   {1.33k*rscale}
Nvin3   vi  gin3   vi  vss  nmos_lvt l=40n nfin=768 asej={768*1.755e-16} adej={768*1.755e-16} psej={768*6.7e-08} pdej={768*6.7e-08} $ as Nvip0
Ccpn3   n3  gpn3   {7.5f*cscale}
Rbpn3   gb  gpn3   {20k*rscale}
Nvpn3   vp  gpn3   vp  vss  nmos_lvt l=40n nfin=24 asej={24*1.755e-16} adej={24*1.755e-16} psej={24*6.7e-08} pdej={24*6.7e-08} $ as Nvpp0

* TAIL DECOUPLING
Ctl tail vss {2p*cscale}

* WIRE LOAD
Cw1 p0 vss {0.15f*wireload*cscale}
Cw2 p1 vss {0.15f*wireload*cscale}
Cw3 p2 vss {0.15f*wireload*cscale}
Cw4 p3 vss {0.15f*wireload*cscale}
Cw5 n0 vss {0.15f*wireload*cscale}
Cw6 n1 vss {0.15f*wireload*cscale}
Cw7 n2 vss {0.15f*wireload*cscale}
Cw8 n3 vss {0.15f*wireload*cscale}
Cw9 gip0 vss {0.15f*wireload*cscale}
Cw10 gip1 vss {0.15f*wireload*cscale}
Cw11 gip2 vss {0.15f*wireload*cscale}
Cw12 gip3 vss {0.15f*wireload*cscale}
Cw13 gin0 vss {0.15f*wireload*cscale}
Cw14 gin1 vss {0.15f*wireload*cscale}
Cw15 gin2 vss {0.15f*wireload*cscale}
Cw16 gin3 vss {0.15f*wireload*cscale}
Cw17 gpp0 vss {0.15f*wireload*cscale}
Cw18 gpp1 vss {0.15f*wireload*cscale}
Cw19 gpp2 vss {0.15f*wireload*cscale}
Cw20 gpp3 vss {0.15f*wireload*cscale}
Cw21 gpn0 vss {0.15f*wireload*cscale}
Cw22 gpn1 vss {0.15f*wireload*cscale}
Cw23 gpn2 vss {0.15f*wireload*cscale}
Cw24 gpn3 vss {0.15f*wireload*cscale}
Cw25 gb vss {0.15f*wireload*cscale}
.ends ring
