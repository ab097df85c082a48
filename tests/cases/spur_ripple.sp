* pump ripple on vp at 250 MHz, tt, ptrim 8, 2 mV held differential
.include HEADER
.include NETLIST
.options method=trap
.options klu
Vdd vdd 0 {vdd}
Iib vdd ibias 20u
xbias vdd 0 ibias iband icp idac ivr vrefl vrefh vref bias
Rband iband 0 1k
Rcp icp 0 1k
Rdac idac 0 1k
Vhp hps 0 0.330
Rhp hps holdp 200
Vhn hns 0 0.332
Rhn hns holdn 200
Vpump pumps 0 pulse(0 {vdd} 0.1n 20p 20p 0.98n 4n)
Rpump pumps pump 100
Vpen pen 0 {vdd}
Vt0 ptrim0 0 0
Vt1 ptrim1 0 0
Vt2 ptrim2 0 0
Vt3 ptrim3 0 {vdd}
xgm vdd 0 holdp holdn pump pen ptrim0 ptrim1 ptrim2 ptrim3 ivr vp gmpump
xfilt vp vref pfilter
Cvar vp 0 {10f*cscale}
.control
tran 2p 16n 0 2p
set wr_singlescale
set wr_vecnames
option numdgt=7
linearize v(vp)
wrdata ripple.txt v(vp)
.endc
.end
