howlringclock loop on behavioural blocks
* Every block here is behavioural: ring, divider, sampler, gm pump, comparator and integrator.
* It fixes the loop's arithmetic before transistors are swapped in.

.param vdd=0.7 fref=250e6 fnom=5e9 ratio=20
.param kvcop=50e6 kvcoi=700e6 vp0=0.35 vi0=0.32
.param slope=30e9 half=0.35 ktap={slope/(half*2*3.14159265*fnom)}
.param gm=0.21m imax=40u rfilt=2k c2=50f tp=1n
.param chold=60f kistep=0.86u
.param start=40p verr=2m

* REFERENCE AND WINDOWS
Vref refclk 0 pulse(0 {vdd} 0 20p 20p {0.5/fref-20p} {1/fref})
Vpump pump 0 pulse(0 {vdd} 0.1n 20p 20p {tp} {1/fref})
Vstrobe strobe 0 pulse(0 {vdd} 1.3n 20p 20p 100p {1/fref})
Btrack track 0 V = {vdd} - v(refclk)

* RING AND DIVIDER
* excess phase in cycles against fnom*time; start late by `start`
Bfreq 0 theta I = {fnom} + {kvcop}*(v(vp)-{vp0}) + {kvcoi}*(v(vi)-{vi0}) + {verr}*{kvcoi} - {fnom}
Ctheta theta 0 1
.ic v(theta)={-start*fnom}
Btap0 tap0 0 V = {half} + {half}*tanh({ktap}*sin(2*pi*({fnom}*time + v(theta))))
Btap180 tap180 0 V = {half} - {half}*tanh({ktap}*sin(2*pi*({fnom}*time + v(theta))))

* SAMPLER
.model track_switch sw vt={vdd/2} vh=0.01 ron=100 roff=1e12
S0 tap0 holdp track 0 track_switch
S180 tap180 holdn track 0 track_switch
Chp holdp 0 {chold}
Chn holdn 0 {chold}

* GM PUMP AND FILTER
Bgm 0 vp I = {imax}*tanh({gm}*(v(holdn)-v(holdp))/{imax})*(v(pump) > {vdd/2} ? 1 : 0)
Rf vp vpref {rfilt}
C2 vp vpref {c2}
Vpref vpref 0 {vp0}

* COMPARATOR AND INTEGRAL PATH
Bsign 0 vi I = {kistep}*(v(holdn) > v(holdp) ? 1 : -1)*(v(strobe) > {vdd/2} ? 1 : 0)
Cint vi 0 1p
.ic v(vi)={vi0}

.options method=trap reltol=1e-4
.tran 2p 400n uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
linearize
wrdata loop_behavioural.txt v(refclk) v(tap0) v(holdp) v(holdn) v(vp) v(vi) v(theta)
.endc
.end
