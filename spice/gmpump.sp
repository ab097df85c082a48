.subckt gmpump vdd vss holdp holdn pump pen ptrim0 ptrim1 ptrim2 ptrim3 ibias vp

* BIAS
Nbias ibias ibias vss vss nmos_lvt nfin=32 l=40n asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ terminates the constant-gm current, 0.5 uA a fin
Nturn pb ibias vss vss nmos_lvt nfin=32 l=40n asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ 1:1 into the pMOS reference
* Npref sees the same source switch drop as every tail, or the tail lost 20% of its current
* and the loss followed the current, so Gm R moved with the resistor spread.
Nsref sr vss vdd vdd pmos_lvt nfin=19 l=20n asej={19*1.755e-16} adej={19*1.755e-16} psej={19*6.7e-08} pdej={19*6.7e-08} $ 0.9 uA a fin like every tail switch
Npref pb pb sr vdd pmos_lvt nfin=64 l=40n asej={64*1.755e-16} adej={64*1.755e-16} psej={64*6.7e-08} pdej={64*6.7e-08} $ tail reference, 0.27 uA a fin like every tail
Cpb pb vdd {1p*cscale}                               $ absorbs the tail sources' coupling at each window edge

* ENABLE
Nenna enx pump vss vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ NAND2 of pump and pen
Nennb enb pen enx vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Nenpa enb pump vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nenpb enb pen vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nenn en enb vss vss nmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ drives the trim gates
Nenp en enb vdd vdd pmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nswn swf en vss vss nmos_lvt nfin=6 l=20n asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08} $ low while the four fixed cells pump
Nswp swf en vdd vdd pmos_lvt nfin=6 l=20n asej={6*1.755e-16} adej={6*1.755e-16} psej={6*6.7e-08} pdej={6*6.7e-08}

Nt0na t0x en vss vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ NAND2 per trim bit, low while its cells pump
Nt0nb t0b ptrim0 t0x vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Nt0pa t0b en vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nt0pb t0b ptrim0 vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

Nt1na t1x en vss vss nmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nt1nb t1b ptrim1 t1x vss nmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nt1pa t1b en vdd vdd pmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Nt1pb t1b ptrim1 vdd vdd pmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}

Nt2na t2x en vss vss nmos_lvt nfin=8 l=20n asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08}
Nt2nb t2b ptrim2 t2x vss nmos_lvt nfin=8 l=20n asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08}
Nt2pa t2b en vdd vdd pmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nt2pb t2b ptrim2 vdd vdd pmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}

Nt3n t3b ptrim3 vss vss nmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08} $ static, for the attenuation switch
Nt3p t3b ptrim3 vdd vdd pmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}

* SHARE TIMING
* The reset and share switches must never be on together, or holdp and holdn are shorted, so
* two cross-coupled NOR2 gates with two inverters in each feedback path keep them apart.
Nsin pumpn pump vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ pump inverted
Nsip pumpn pump vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nshna sh pumpn vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08} $ share, NOR2 of pumpn and the delayed reset
Nshnb sh rsd vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nshpa shx pumpn vdd vdd pmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Nshpb sh rsd shx vdd pmos_lvt nfin=2 l=20n asej={2*1.755e-16} adej={2*1.755e-16} psej={2*6.7e-08} pdej={2*6.7e-08}
Nshbn shb sh vss vss nmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ drives the pMOS share gates
Nshbp shb sh vdd vdd pmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nshdn shd shb vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nshdp shd shb vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nsh2n sh2 shb vss vss nmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ drives the nMOS share gates
Nsh2p sh2 shb vdd vdd pmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nrsna rs pump vss vss nmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08} $ reset, NOR2 of pump and the delayed share
Nrsnb rs shd vss vss nmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nrspa rsx pump vdd vdd pmos_lvt nfin=8 l=20n asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08}
Nrspb rs shd rsx vdd pmos_lvt nfin=8 l=20n asej={8*1.755e-16} adej={8*1.755e-16} psej={8*6.7e-08} pdej={8*6.7e-08}
Nrsbn rsb rs vss vss nmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nrsbp rsb rs vdd vdd pmos_lvt nfin=4 l=20n asej={4*1.755e-16} adej={4*1.755e-16} psej={4*6.7e-08} pdej={4*6.7e-08}
Nrsdn rsd rsb vss vss nmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}
Nrsdp rsd rsb vdd vdd pmos_lvt nfin=1 l=20n asej={1*1.755e-16} adej={1*1.755e-16} psej={1*6.7e-08} pdej={1*6.7e-08}

* CHARGE SHARE
* While the window is high each hold capacitor shares its charge with Cx on its own side, and
* the pair sees the held differential divided by (Ch + Cx)/Ch. While it is low, Cxp and Cxn
* are shorted, which clears their differential and leaves their common mode at that of the
* hold nodes.
Nshpn holdp sh2 xp vss nmos_lvt nfin=16 l=20n asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08} $ transmission gate, settles within 0.15 ns of the window
Nshpp holdp shb xp vdd pmos_lvt nfin=16 l=20n asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08}
Nshnn holdn sh2 xn vss nmos_lvt nfin=16 l=20n asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08} $ same as the holdp side
Nshnp holdn shb xn vdd pmos_lvt nfin=16 l=20n asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08}
Nrsn xp rs xn vss nmos_lvt nfin=16 l=20n asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08} $ 0.3 ns with Cx and Cxe, so no memory of the last cycle
Nrsp xp rsb xn vdd pmos_lvt nfin=16 l=20n asej={16*1.755e-16} adej={16*1.755e-16} psej={16*6.7e-08} pdej={16*6.7e-08}
Cxp xp vss {120f*cscale}                             $ with the pair gates, 4.5:1 at code 8
Cxn xn vss {120f*cscale}
* The share nodes have no DC path of their own. 20 Mohm to the hold nodes sets their level at
* the operating point and is 3000 times the reference period with Cx.
Rxp holdp xp {20meg*rscale}
Rxn holdn xn {20meg*rscale}

* ATTENUATION TRIM
* ptrim3 low adds Cxe on each side, about 3.1 times the attenuation of code 8.
Nxpn xp t3b xpe vss nmos_lvt nfin=32 l=20n asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08} $ static transmission gate, 0.2 ns with Cxe
Nxpp xp ptrim3 xpe vdd pmos_lvt nfin=32 l=20n asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08}
Nxnn xn t3b xne vss nmos_lvt nfin=32 l=20n asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08}
Nxnp xn ptrim3 xne vdd pmos_lvt nfin=32 l=20n asej={32*1.755e-16} adej={32*1.755e-16} psej={32*6.7e-08} pdej={32*6.7e-08}
Cxpe xpe vss {570f*cscale}
Cxne xne vss {570f*cscale}
Rxpe xp xpe {20meg*rscale}                           $ level for Cxe while it is switched out
Rxne xn xne {20meg*rscale}

* PUMP CELLS
* Each cell is a pair of 176 fins a side and a tail of 110 fins, 1.7 times the reference current,
* at fixed densities (pair 0.08 uA a fin), so Gm follows the cell count. 3.68 cells pump
* at every code and ptrim0..2 add 1.25, 2.5 and 5. The fixed share sets G at code 8, which
* every corner takes at N = 16, so it sits between ff's bandwidth and ss's peaking there. A pMOS switch in each tail source turns the
* cells off outside the window, because switching the tail gates drew their charge from pb each
* cycle.
Nswf sf swf vdd vdd pmos_lvt nfin=128 l=20n asej={128*1.755e-16} adej={128*1.755e-16} psej={128*6.7e-08} pdej={128*6.7e-08} $ 6 mV at 115 uA
Ntf cf pb sf vdd pmos_lvt nfin=405 l=40n asej={405*1.755e-16} adej={405*1.755e-16} psej={405*6.7e-08} pdej={405*6.7e-08} $ 3.68 cells
Nfa da xp cf vdd pmos_lvt nfin=648 l=40n asej={648*1.755e-16} adej={648*1.755e-16} psej={648*6.7e-08} pdej={648*6.7e-08} $ weak inversion, so Gm keeps in step with I
Nfb db xn cf vdd pmos_lvt nfin=648 l=40n asej={648*1.755e-16} adej={648*1.755e-16} psej={648*6.7e-08} pdej={648*6.7e-08}
Nsw0 s0 t0b vdd vdd pmos_lvt nfin=40 l=20n asej={40*1.755e-16} adej={40*1.755e-16} psej={40*6.7e-08} pdej={40*6.7e-08}
Nt0 c0 pb s0 vdd pmos_lvt nfin=138 l=40n asej={138*1.755e-16} adej={138*1.755e-16} psej={138*6.7e-08} pdej={138*6.7e-08} $ 1.25 cells
N0a da xp c0 vdd pmos_lvt nfin=220 l=40n asej={220*1.755e-16} adej={220*1.755e-16} psej={220*6.7e-08} pdej={220*6.7e-08}
N0b db xn c0 vdd pmos_lvt nfin=220 l=40n asej={220*1.755e-16} adej={220*1.755e-16} psej={220*6.7e-08} pdej={220*6.7e-08}
Nsw1 s1 t1b vdd vdd pmos_lvt nfin=80 l=20n asej={80*1.755e-16} adej={80*1.755e-16} psej={80*6.7e-08} pdej={80*6.7e-08}
Nt1 c1 pb s1 vdd pmos_lvt nfin=275 l=40n asej={275*1.755e-16} adej={275*1.755e-16} psej={275*6.7e-08} pdej={275*6.7e-08} $ 2.5 cells
N1a da xp c1 vdd pmos_lvt nfin=440 l=40n asej={440*1.755e-16} adej={440*1.755e-16} psej={440*6.7e-08} pdej={440*6.7e-08}
N1b db xn c1 vdd pmos_lvt nfin=440 l=40n asej={440*1.755e-16} adej={440*1.755e-16} psej={440*6.7e-08} pdej={440*6.7e-08}
Nsw2 s2 t2b vdd vdd pmos_lvt nfin=160 l=20n asej={160*1.755e-16} adej={160*1.755e-16} psej={160*6.7e-08} pdej={160*6.7e-08}
Nt2 c2 pb s2 vdd pmos_lvt nfin=550 l=40n asej={550*1.755e-16} adej={550*1.755e-16} psej={550*6.7e-08} pdej={550*6.7e-08} $ five cells
N2a da xp c2 vdd pmos_lvt nfin=880 l=40n asej={880*1.755e-16} adej={880*1.755e-16} psej={880*6.7e-08} pdej={880*6.7e-08}
N2b db xn c2 vdd pmos_lvt nfin=880 l=40n asej={880*1.755e-16} adej={880*1.755e-16} psej={880*6.7e-08} pdej={880*6.7e-08}

* OUTPUT MIRRORS
* Both pair drains go into nMOS diodes, so vp can swing without taking the pair out of
* saturation. A late ring holds holdp below holdn, the holdp side wins, and its current is
* turned twice to source into vp while the holdn side is mirrored once to sink from it. The
* diodes are left to discharge on their own outside the window. Clamped to the rails, they took
* 150 ps to charge the pair drains again, and the slower holdp side let vp dip by 55 mV.
* Every mirror device is degenerated, because the pump's zero is its mirrors' threshold spread
* times their gm/I over the pair's, and the pairs and mirrors all sit near weak inversion. The
* nMOS drop is held to about 50 mV at code 11, since the diodes set the pair drains.
Nda da da rda vss nmos_lvt nfin=480 l=40n asej={480*1.755e-16} adej={480*1.755e-16} psej={480*6.7e-08} pdej={480*6.7e-08} $ up to 190 uA at code 15
Ndb db db rdb vss nmos_lvt nfin=480 l=40n asej={480*1.755e-16} adej={480*1.755e-16} psej={480*6.7e-08} pdej={480*6.7e-08}
Nma pc da rma vss nmos_lvt nfin=480 l=40n asej={480*1.755e-16} adej={480*1.755e-16} psej={480*6.7e-08} pdej={480*6.7e-08}
Npc pc pc rpc vdd pmos_lvt nfin=480 l=40n asej={480*1.755e-16} adej={480*1.755e-16} psej={480*6.7e-08} pdej={480*6.7e-08}
Npo vp pc rpo vdd pmos_lvt nfin=456 l=40n asej={456*1.755e-16} adej={456*1.755e-16} psej={456*6.7e-08} pdej={456*6.7e-08} $ 5% below Npc, against its larger drain voltage
Nso vp db rso vss nmos_lvt nfin=480 l=40n asej={480*1.755e-16} adej={480*1.755e-16} psej={480*6.7e-08} pdej={480*6.7e-08} $ sinks the holdn side
Rda rda vss {400*rscale}                             $ gm R near 1 at code 8
Rdb rdb vss {400*rscale}
Rma rma vss {400*rscale}
Rso rso vss {400*rscale}
Rpc vdd rpc {700*rscale}                             $ Npo keeps 0.18 V of drain at code 15 and ss
Rpo vdd rpo {700*rscale}
* The degenerated diodes see the pair drains' 2000 fins of junction through a larger resistance,
* and the pulse came 0.1 ns later and lost 10% of its area in the hold half at N = 16. Cma and
* Cso bypass the output devices' resistors, and their zero cancels the diodes' pole. Cpo does
* the same for pc, or the source side lagged the sink side and doubled vp's dip at the window
* edges. None of them moves the mirrors' DC ratio, and with it the pump's zero.
Cma rma vss {400f*cscale}
Cso rso vss {400f*cscale}
Cpo vdd rpo {300f*cscale}

* WIRE LOAD
Cwenx enx vss {0.15f*wireload*cscale}
Cwenb enb vss {0.15f*wireload*cscale}
Cwen en vss {0.15f*wireload*cscale}
Cwt0x t0x vss {0.15f*wireload*cscale}
Cwt0b t0b vss {0.15f*wireload*cscale}
Cwt1x t1x vss {0.15f*wireload*cscale}
Cwt1b t1b vss {0.15f*wireload*cscale}
Cwt2x t2x vss {0.15f*wireload*cscale}
Cwt2b t2b vss {0.15f*wireload*cscale}
Cwt3b t3b vss {0.15f*wireload*cscale}
Cwpumpn pumpn vss {0.15f*wireload*cscale}
Cwsh2 sh2 vss {0.15f*wireload*cscale}
Cwswf swf vss {0.15f*wireload*cscale}
Cwsh sh vss {0.15f*wireload*cscale}
Cwshx shx vss {0.15f*wireload*cscale}
Cwshb shb vss {0.15f*wireload*cscale}
Cwshd shd vss {0.15f*wireload*cscale}
Cwrs rs vss {0.15f*wireload*cscale}
Cwrsx rsx vss {0.15f*wireload*cscale}
Cwrsb rsb vss {0.15f*wireload*cscale}
Cwrsd rsd vss {0.15f*wireload*cscale}
Cwxp xp vss {0.15f*wireload*cscale}
Cwxn xn vss {0.15f*wireload*cscale}
Cwxpe xpe vss {0.15f*wireload*cscale}
Cwxne xne vss {0.15f*wireload*cscale}
Cwsf sf vss {0.15f*wireload*cscale}
Cwcf cf vss {0.15f*wireload*cscale}
Cws0 s0 vss {0.15f*wireload*cscale}
Cwc0 c0 vss {0.15f*wireload*cscale}
Cws1 s1 vss {0.15f*wireload*cscale}
Cwc1 c1 vss {0.15f*wireload*cscale}
Cws2 s2 vss {0.15f*wireload*cscale}
Cwc2 c2 vss {0.15f*wireload*cscale}
Cwda da vss {0.15f*wireload*cscale}
Cwdb db vss {0.15f*wireload*cscale}
Cwpc pc vss {0.15f*wireload*cscale}
Cwpb pb vss {0.15f*wireload*cscale}
Cwsr sr vss {0.15f*wireload*cscale}
Cwvp vp vss {0.15f*wireload*cscale}
Cwrda rda vss {0.15f*wireload*cscale}
Cwrdb rdb vss {0.15f*wireload*cscale}
Cwrma rma vss {0.15f*wireload*cscale}
Cwrso rso vss {0.15f*wireload*cscale}
Cwrpc rpc vss {0.15f*wireload*cscale}
Cwrpo rpo vss {0.15f*wireload*cscale}
.ends gmpump
