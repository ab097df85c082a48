.subckt bandcounter vdd vss in gate clear q0 q1 q2 q3 q4 q5 q6 q7 q8 q9

* CLEAR
NPR1 rstn clear vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ drives ten reset pins
NNR1 rstn clear vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ matches NPR1

* GATE RETIMED TO THE COUNTED CLOCK
XS1 vss vdd in gate g1n DFFHQNx1_ASAP7_75t_L
XS2 vss vdd in g1n en DFFHQNx1_ASAP7_75t_L
NPG1 enb en vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ drives two pass gates only
NNG1 enb en vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPG1

* FIRST BIT, TOGGLES WHILE ENABLED AND HOLDS OTHERWISE
NNT1 d0 en qn0 vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ toggle path, one D pin to drive
NPT1 d0 enb qn0 vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ complementary half of the pass gate
NNT2 d0 enb q0 vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ hold path
NPT2 d0 en q0 vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ complementary half of the pass gate
XB0 vss vdd in d0 rstn vdd qn0 DFFASRHQNx1_ASAP7_75t_L

* RIPPLE BITS
XB1 vss vdd qn0 qn1 rstn vdd qn1 DFFASRHQNx1_ASAP7_75t_L
XB2 vss vdd qn1 qn2 rstn vdd qn2 DFFASRHQNx1_ASAP7_75t_L
XB3 vss vdd qn2 qn3 rstn vdd qn3 DFFASRHQNx1_ASAP7_75t_L
XB4 vss vdd qn3 qn4 rstn vdd qn4 DFFASRHQNx1_ASAP7_75t_L
XB5 vss vdd qn4 qn5 rstn vdd qn5 DFFASRHQNx1_ASAP7_75t_L
XB6 vss vdd qn5 qn6 rstn vdd qn6 DFFASRHQNx1_ASAP7_75t_L
XB7 vss vdd qn6 qn7 rstn vdd qn7 DFFASRHQNx1_ASAP7_75t_L
XB8 vss vdd qn7 qn8 rstn vdd qn8 DFFASRHQNx1_ASAP7_75t_L
XB9 vss vdd qn8 qn9 rstn vdd qn9 DFFASRHQNx1_ASAP7_75t_L

* OUTPUTS
NPQ0 q0 qn0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ drives the logic and the hold path
NNQ0 q0 qn0 vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPQ0
NPQ1 q1 qn1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ drives the logic input
NNQ1 q1 qn1 vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPQ1
NPQ2 q2 qn2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ drives the logic input
NNQ2 q2 qn2 vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPQ2
NPQ3 q3 qn3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ drives the logic input
NNQ3 q3 qn3 vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPQ3
NPQ4 q4 qn4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ drives the logic input
NNQ4 q4 qn4 vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPQ4
NPQ5 q5 qn5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ drives the logic input
NNQ5 q5 qn5 vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPQ5
NPQ6 q6 qn6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ drives the logic input
NNQ6 q6 qn6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPQ6
NPQ7 q7 qn7 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ drives the logic input
NNQ7 q7 qn7 vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPQ7
NPQ8 q8 qn8 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ drives the logic input
NNQ8 q8 qn8 vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPQ8
NPQ9 q9 qn9 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ drives the logic input
NNQ9 q9 qn9 vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ matches NPQ9

* WIRE LOAD
C1 rstn vss {0.15f*wireload*cscale}
C2 g1n vss {0.15f*wireload*cscale}
C3 en vss {0.15f*wireload*cscale}
C4 enb vss {0.15f*wireload*cscale}
C5 d0 vss {0.15f*wireload*cscale}
C6 qn0 vss {0.15f*wireload*cscale}
C7 qn1 vss {0.15f*wireload*cscale}
C8 qn2 vss {0.15f*wireload*cscale}
C9 qn3 vss {0.15f*wireload*cscale}
C10 qn4 vss {0.15f*wireload*cscale}
C11 qn5 vss {0.15f*wireload*cscale}
C12 qn6 vss {0.15f*wireload*cscale}
C13 qn7 vss {0.15f*wireload*cscale}
C14 qn8 vss {0.15f*wireload*cscale}
C15 qn9 vss {0.15f*wireload*cscale}
C16 q0 vss {0.15f*wireload*cscale}
C17 q1 vss {0.15f*wireload*cscale}
C18 q2 vss {0.15f*wireload*cscale}
C19 q3 vss {0.15f*wireload*cscale}
C20 q4 vss {0.15f*wireload*cscale}
C21 q5 vss {0.15f*wireload*cscale}
C22 q6 vss {0.15f*wireload*cscale}
C23 q7 vss {0.15f*wireload*cscale}
C24 q8 vss {0.15f*wireload*cscale}
C25 q9 vss {0.15f*wireload*cscale}
.ends bandcounter
