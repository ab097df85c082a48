.subckt div23 vdd vss in modin p out modout

* LOCAL CLOCKS
NPC1 ckb in vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ light load on the previous stage
NNC1 ckb in vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ matches NPC1
NPC2 ck ckb vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.755e-16} adej={3*1.755e-16} psej={3*6.7e-08} pdej={3*6.7e-08} $ drives eight pass-gate gates
NNC2 ck ckb vss vss nmos_lvt l=20n nfin=3 asej={3*1.755e-16} adej={3*1.755e-16} psej={3*6.7e-08} pdej={3*6.7e-08} $ matches NPC2

* NEXT STATE OF THE PRESCALER, na = !(modout.p + a)
NPA1 t1 a vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ series pull-up, two fins for 4.5 GHz at ff
NPA2 na modout t1 vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ parallel pair of the AOI
NPA3 na p t1 vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ parallel pair of the AOI
NNA1 na a vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ single pull-down, the master pass gate is a light load
NNA2 na modout t2 vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ series pair, twice NNA1
NNA3 t2 p vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ series pair, twice NNA1

* NEXT STATE OF THE END-OF-CYCLE FLAG, ne = !(modin.a)
NPE1 ne modin vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ parallel pull-up
NPE2 ne a vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ parallel pull-up
NNE1 ne modin t3 vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ series pair, twice the pull-up
NNE2 t3 a vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ series pair, twice the pull-up

* PRESCALER FLIP-FLOP, rising edge of in
NNM1 ma ckb na vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ master pass gate, open while in is low
NPM1 ma ck na vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ complementary half of the pass gate
NPM2 mab ma vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ master inverter, drives one pass gate
NNM2 mab ma vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPM2
NPM3 fma mab vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ feedback inverter, minimum size
NNM3 fma mab vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPM3
NNM4 ma ck fma vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ feedback pass gate, open while in is high
NPM4 ma ckb fma vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ complementary half of the pass gate
NNS1 sa ck mab vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ slave pass gate, open while in is high
NPS1 sa ckb mab vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ complementary half of the pass gate
NPS2 a sa vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ slave inverter, drives the AOI, the NAND and feedback
NNS2 a sa vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ matches NPS2
NPS3 fsa a vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ feedback inverter, minimum size
NNS3 fsa a vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPS3
NNS4 sa ckb fsa vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ feedback pass gate, open while in is low
NPS4 sa ck fsa vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ complementary half of the pass gate

* END-OF-CYCLE FLIP-FLOP, rising edge of in
NNM5 me ckb ne vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ master pass gate, open while in is low
NPM5 me ck ne vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ complementary half of the pass gate
NPM6 meb me vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ master inverter, drives one pass gate
NNM6 meb me vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPM6
NPM7 fme meb vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ feedback inverter, minimum size
NNM7 fme meb vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPM7
NNM8 me ck fme vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ feedback pass gate, open while in is high
NPM8 me ckb fme vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ complementary half of the pass gate
NNS5 se ck meb vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ slave pass gate, open while in is high
NPS5 se ckb meb vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ complementary half of the pass gate
NPS6 eb se vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ slave inverter, drives the feedback and the modout driver
NNS6 eb se vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ matches NPS6
NPS7 fse eb vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ feedback inverter, minimum size
NNS7 fse eb vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPS7
NNS8 se ckb fse vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ feedback pass gate, open while in is low
NPS8 se ck fse vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ complementary half of the pass gate

* OUTPUT DRIVERS
NPO1 out sa vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.755e-16} adej={3*1.755e-16} psej={3*6.7e-08} pdej={3*6.7e-08} $ out clocks the next cell or is left open
NNO1 out sa vss vss nmos_lvt l=20n nfin=3 asej={3*1.755e-16} adej={3*1.755e-16} psej={3*6.7e-08} pdej={3*6.7e-08} $ matches NPO1
NPO2 modout eb vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ modout carries fdiv to the PFD and a flip-flop clock pin
NNO2 modout eb vss vss nmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ matches NPO2

* WIRE LOAD
C1 ckb vss {0.15f*wireload*cscale}
C2 ck vss {0.15f*wireload*cscale}
C3 na vss {0.15f*wireload*cscale}
C4 t1 vss {0.15f*wireload*cscale}
C5 t2 vss {0.15f*wireload*cscale}
C6 ne vss {0.15f*wireload*cscale}
C7 t3 vss {0.15f*wireload*cscale}
C8 ma vss {0.15f*wireload*cscale}
C9 mab vss {0.15f*wireload*cscale}
C10 fma vss {0.15f*wireload*cscale}
C11 sa vss {0.15f*wireload*cscale}
C12 a vss {0.15f*wireload*cscale}
C13 fsa vss {0.15f*wireload*cscale}
C14 me vss {0.15f*wireload*cscale}
C15 meb vss {0.15f*wireload*cscale}
C16 fme vss {0.15f*wireload*cscale}
C17 se vss {0.15f*wireload*cscale}
C18 eb vss {0.15f*wireload*cscale}
C19 fse vss {0.15f*wireload*cscale}
C20 out vss {0.15f*wireload*cscale}
C21 modout vss {0.15f*wireload*cscale}
.ends div23
