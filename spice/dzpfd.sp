.subckt dzpfd vdd vss refclk fdiv wide clear hold up dn upflag dnflag

* PHASE DETECTOR
XFU vss vdd refclk vdd rstn vdd uqn DFFASRHQNx1_ASAP7_75t_L
XFD vss vdd fdiv vdd rstn vdd dqn DFFASRHQNx1_ASAP7_75t_L
NPU upr uqn vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ raw up, drives chain and gate
NNU upr uqn vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ raw up pull-down
NPD dnr dqn vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ raw dn, same as up
NND dnr dqn vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ raw dn pull-down

* RESET PATH
* Two inverters after the coincidence gate hold reset long enough for both kit flops to clear.
NPR1 rb upr vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ coincidence nand
NPR2 rb dnr vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ coincidence nand
NNR1 rb upr rm vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ coincidence nand, stacked
NNR2 rm dnr vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ coincidence nand, stacked
NPR3 rd rb vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ reset delay stage
NNR3 rd rb vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ reset delay stage
NPR4 rstn rd rh vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ releases both reset pins, load on rd as without hold
NPR5 rh hold vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ hold, wide so the release stays well before the next edge
NNR4 rstn rd vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ drives both reset pins
NNR5 rstn hold vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ hold, static

* FLAG CLEAR
* Hold clears the flags as well, so a flag set before release is never read.
NPC1 clm clear vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ clear or hold, series pull-up
NPC2 clrb hold clm vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ clear or hold, series pull-up
NNC1 clrb clear vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ clear or hold
NNC2 clrb hold vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ clear or hold
NPC3 clr clrb vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ drives both flag latches
NNC3 clr clrb vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ drives both flag latches

* WINDOW SELECT
NPW wideb wide vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ select complement
NNW wideb wide vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ select complement

* UP PULSE FILTER
NPU1 ua1 upr vdd vdd pmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow chain, long gate tracks the reset path
NNU1 ua1 upr vss vss nmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow chain, long gate tracks the reset path
NPU2 ua2 ua1 vdd vdd pmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow chain, long gate tracks the reset path
NNU2 ua2 ua1 vss vss nmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow chain, long gate tracks the reset path
NPU3 ua3 ua2 vdd vdd pmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow chain, long gate tracks the reset path
NNU3 ua3 ua2 vss vss nmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow chain, long gate tracks the reset path
NPU4 ua4 ua3 vdd vdd pmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow tap, long gate tracks the reset path
NNU4 ua4 ua3 vss vss nmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow tap, long gate tracks the reset path
NPU5 ud1 ua4 vdd vdd pmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NNU5 ud1 ua4 vss vss nmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NPU6 ud2 ud1 vdd vdd pmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NNU6 ud2 ud1 vss vss nmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NPU7 ud3 ud2 vdd vdd pmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NNU7 ud3 ud2 vss vss nmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NPU8 ud4 ud3 vdd vdd pmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NNU8 ud4 ud3 vss vss nmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NPU9 ud5 ud4 vdd vdd pmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NNU9 ud5 ud4 vss vss nmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NPU10 ud6 ud5 vdd vdd pmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide tap, long gate for delay
NNU10 ud6 ud5 vss vss nmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide tap, long gate for delay
NPU11 usa ua4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, narrow leg
NPU12 usa wideb vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, narrow leg
NNU11 usa ua4 usam vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, narrow leg
NNU12 usam wideb vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, narrow leg
NPU13 usd ud6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, wide leg
NPU14 usd wide vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, wide leg
NNU13 usd ud6 usdm vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, wide leg
NNU14 usdm wide vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, wide leg
NPU15 usel usa vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux output
NPU16 usel usd vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux output
NNU15 usel usa uselm vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux output
NNU16 uselm usd vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux output
NPU17 fub upr vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ pulse gate
NPU18 fub usel vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ pulse gate
NNU17 fub upr fum vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ pulse gate, fast fall
NNU18 fum usel vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ pulse gate
NPU19 up fub vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ drives pump switch
NNU19 up fub vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ drives pump switch
NNU20 ufb up vss vss nmos_lvt l=20n nfin=14 asej={14*1.755e-16} adej={14*1.755e-16} psej={14*6.7e-08} pdej={14*6.7e-08} $ flag set, wide so a runt that just reaches half supply on up sets it
NNU21 ufb upflag vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ flag latch
NPU20 ufb up ufm vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ flag latch, weak series pull-up
NPU21 ufm upflag vdd vdd pmos_lvt l=200n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ flag latch, long so ufb stays low until upflag has risen
NNU22 upflag ufb vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ flag latch
NNU23 upflag clr vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ flag clear
NPU22 upflag ufb ucm vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ flag latch, drives the synchronising flop
NPU23 ucm clr vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ flag latch


* DN PULSE FILTER
NPD1 da1 dnr vdd vdd pmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow chain, long gate tracks the reset path
NND1 da1 dnr vss vss nmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow chain, long gate tracks the reset path
NPD2 da2 da1 vdd vdd pmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow chain, long gate tracks the reset path
NND2 da2 da1 vss vss nmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow chain, long gate tracks the reset path
NPD3 da3 da2 vdd vdd pmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow chain, long gate tracks the reset path
NND3 da3 da2 vss vss nmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow chain, long gate tracks the reset path
NPD4 da4 da3 vdd vdd pmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow tap, long gate tracks the reset path
NND4 da4 da3 vss vss nmos_lvt l=100n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ narrow tap, long gate tracks the reset path
NPD5 dd1 da4 vdd vdd pmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NND5 dd1 da4 vss vss nmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NPD6 dd2 dd1 vdd vdd pmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NND6 dd2 dd1 vss vss nmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NPD7 dd3 dd2 vdd vdd pmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NND7 dd3 dd2 vss vss nmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NPD8 dd4 dd3 vdd vdd pmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NND8 dd4 dd3 vss vss nmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NPD9 dd5 dd4 vdd vdd pmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NND9 dd5 dd4 vss vss nmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide chain, long gate for delay
NPD10 dd6 dd5 vdd vdd pmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide tap, long gate for delay
NND10 dd6 dd5 vss vss nmos_lvt l=180n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ wide tap, long gate for delay
NPD11 dsa da4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, narrow leg
NPD12 dsa wideb vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, narrow leg
NND11 dsa da4 dsam vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, narrow leg
NND12 dsam wideb vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, narrow leg
NPD13 dsd dd6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, wide leg
NPD14 dsd wide vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, wide leg
NND13 dsd dd6 dsdm vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, wide leg
NND14 dsdm wide vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux, wide leg
NPD15 dsel dsa vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux output
NPD16 dsel dsd vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux output
NND15 dsel dsa dselm vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux output
NND16 dselm dsd vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ mux output
NPD17 fdb dnr vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ pulse gate
NPD18 fdb dsel vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ pulse gate
NND17 fdb dnr fdm vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ pulse gate, fast fall
NND18 fdm dsel vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ pulse gate
NPD19 dn fdb vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ drives pump switch
NND19 dn fdb vss vss nmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ drives pump switch
NND20 dfb dn vss vss nmos_lvt l=20n nfin=14 asej={14*1.755e-16} adej={14*1.755e-16} psej={14*6.7e-08} pdej={14*6.7e-08} $ flag set, wide so a runt that just reaches half supply on dn sets it
NND21 dfb dnflag vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ flag latch
NPD20 dfb dn dfm vdd pmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ flag latch, weak series pull-up
NPD21 dfm dnflag vdd vdd pmos_lvt l=200n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ flag latch, long so dfb stays low until dnflag has risen
NND22 dnflag dfb vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ flag latch
NND23 dnflag clr vss vss nmos_lvt l=20n nfin=1 asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ flag clear
NPD22 dnflag dfb dcm vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ flag latch, drives the synchronising flop
NPD23 dcm clr vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ flag latch


* WIRE LOADS
CW1 uqn vss {0.15f*wireload*cscale}
CW2 dqn vss {0.15f*wireload*cscale}
CW3 upr vss {0.15f*wireload*cscale}
CW4 dnr vss {0.15f*wireload*cscale}
CW5 rb vss {0.15f*wireload*cscale}
CW6 rd vss {0.15f*wireload*cscale}
CW7 rstn vss {0.15f*wireload*cscale}
CW8 wideb vss {0.15f*wireload*cscale}
CW10 ua1 vss {0.15f*wireload*cscale}
CW11 ua2 vss {0.15f*wireload*cscale}
CW12 ua3 vss {0.15f*wireload*cscale}
CW13 ua4 vss {0.15f*wireload*cscale}
CW14 ud1 vss {0.15f*wireload*cscale}
CW15 ud2 vss {0.15f*wireload*cscale}
CW16 ud3 vss {0.15f*wireload*cscale}
CW17 ud4 vss {0.15f*wireload*cscale}
CW18 ud5 vss {0.15f*wireload*cscale}
CW19 ud6 vss {0.15f*wireload*cscale}
CW20 usa vss {0.15f*wireload*cscale}
CW21 usd vss {0.15f*wireload*cscale}
CW22 usel vss {0.15f*wireload*cscale}
CW23 fub vss {0.15f*wireload*cscale}
CW24 up vss {0.15f*wireload*cscale}
CW25 upflag vss {0.15f*wireload*cscale}
CW26 ufb vss {0.15f*wireload*cscale}
CW27 da1 vss {0.15f*wireload*cscale}
CW28 da2 vss {0.15f*wireload*cscale}
CW29 da3 vss {0.15f*wireload*cscale}
CW30 da4 vss {0.15f*wireload*cscale}
CW31 dd1 vss {0.15f*wireload*cscale}
CW32 dd2 vss {0.15f*wireload*cscale}
CW33 dd3 vss {0.15f*wireload*cscale}
CW34 dd4 vss {0.15f*wireload*cscale}
CW35 dd5 vss {0.15f*wireload*cscale}
CW36 dd6 vss {0.15f*wireload*cscale}
CW37 dsa vss {0.15f*wireload*cscale}
CW38 dsd vss {0.15f*wireload*cscale}
CW39 dsel vss {0.15f*wireload*cscale}
CW40 fdb vss {0.15f*wireload*cscale}
CW41 dn vss {0.15f*wireload*cscale}
CW42 dnflag vss {0.15f*wireload*cscale}
CW43 dfb vss {0.15f*wireload*cscale}
CW44 rm vss {0.15f*wireload*cscale}
CW45 usam vss {0.15f*wireload*cscale}
CW46 usdm vss {0.15f*wireload*cscale}
CW47 uselm vss {0.15f*wireload*cscale}
CW48 fum vss {0.15f*wireload*cscale}
CW49 ufm vss {0.15f*wireload*cscale}
CW50 ucm vss {0.15f*wireload*cscale}
CW51 dsam vss {0.15f*wireload*cscale}
CW52 dsdm vss {0.15f*wireload*cscale}
CW53 dselm vss {0.15f*wireload*cscale}
CW54 fdm vss {0.15f*wireload*cscale}
CW55 dfm vss {0.15f*wireload*cscale}
CW56 dcm vss {0.15f*wireload*cscale}
CW57 rh vss {0.15f*wireload*cscale}
CW58 clm vss {0.15f*wireload*cscale}
CW59 clrb vss {0.15f*wireload*cscale}
CW60 clr vss {0.15f*wireload*cscale}

.ends dzpfd
