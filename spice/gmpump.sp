.subckt gmpump vdd vss holdp holdn pump pen ptrim0 ptrim1 ptrim2 ptrim3 ibias vp

* BIAS
* The held taps sit near 0.3 V, too low for an nMOS pair above a saturated tail, so the pair is
* pMOS and the ivr current is turned around once. Tail and pair run in weak inversion, so Gm
* follows the V/R current.
Nbias ibias ibias vss vss nmos_lvt nfin=32 l=40n     $ terminates ivr, 0.55 uA a fin
Nturn pb ibias vss vss nmos_lvt nfin=32 l=40n        $ 1:1 into the pMOS reference
Npref pb pb vdd vdd pmos_lvt nfin=40 l=40n           $ tail reference, 0.44 uA a fin
Cpb pb vdd {200f*cscale}                             $ holds the gate level while the tail gates charge

* ENABLE
Nenna enx pump vss vss nmos_lvt nfin=2 l=20n         $ NAND2 of pump and pen
Nennb enb pen enx vss nmos_lvt nfin=2 l=20n
Nenpa enb pump vdd vdd pmos_lvt nfin=1 l=20n
Nenpb enb pen vdd vdd pmos_lvt nfin=1 l=20n
Nenn en enb vss vss nmos_lvt nfin=2 l=20n            $ drives the switch gates
Nenp en enb vdd vdd pmos_lvt nfin=2 l=20n

Nt0na t0x en vss vss nmos_lvt nfin=2 l=20n           $ NAND2 per trim bit, then an inverter
Nt0nb t0b ptrim0 t0x vss nmos_lvt nfin=2 l=20n
Nt0pa t0b en vdd vdd pmos_lvt nfin=1 l=20n
Nt0pb t0b ptrim0 vdd vdd pmos_lvt nfin=1 l=20n
Nt0n t0 t0b vss vss nmos_lvt nfin=1 l=20n
Nt0p t0 t0b vdd vdd pmos_lvt nfin=1 l=20n

Nt1na t1x en vss vss nmos_lvt nfin=2 l=20n
Nt1nb t1b ptrim1 t1x vss nmos_lvt nfin=2 l=20n
Nt1pa t1b en vdd vdd pmos_lvt nfin=1 l=20n
Nt1pb t1b ptrim1 vdd vdd pmos_lvt nfin=1 l=20n
Nt1n t1 t1b vss vss nmos_lvt nfin=1 l=20n
Nt1p t1 t1b vdd vdd pmos_lvt nfin=1 l=20n

Nt2na t2x en vss vss nmos_lvt nfin=2 l=20n
Nt2nb t2b ptrim2 t2x vss nmos_lvt nfin=2 l=20n
Nt2pa t2b en vdd vdd pmos_lvt nfin=1 l=20n
Nt2pb t2b ptrim2 vdd vdd pmos_lvt nfin=1 l=20n
Nt2n t2 t2b vss vss nmos_lvt nfin=1 l=20n
Nt2p t2 t2b vdd vdd pmos_lvt nfin=1 l=20n

Nt3na t3x en vss vss nmos_lvt nfin=2 l=20n
Nt3nb t3b ptrim3 t3x vss nmos_lvt nfin=2 l=20n
Nt3pa t3b en vdd vdd pmos_lvt nfin=1 l=20n
Nt3pb t3b ptrim3 vdd vdd pmos_lvt nfin=1 l=20n
Nt3n t3 t3b vss vss nmos_lvt nfin=1 l=20n
Nt3p t3 t3b vdd vdd pmos_lvt nfin=1 l=20n

* TAIL GATE SWITCHES
* Each tail group takes its gate from pb while enabled and is pulled to vdd otherwise.
Ngfs gf enb pb vdd pmos_lvt nfin=2 l=20n             $ passes 0.45 V with 0.45 V of drive
Ngfr gf en vdd vdd pmos_lvt nfin=1 l=20n             $ pulls the gate off
Ng0s g0 t0b pb vdd pmos_lvt nfin=1 l=20n             $ small groups need less
Ng0r g0 t0 vdd vdd pmos_lvt nfin=1 l=20n
Ng1s g1 t1b pb vdd pmos_lvt nfin=1 l=20n
Ng1r g1 t1 vdd vdd pmos_lvt nfin=1 l=20n
Ng2s g2 t2b pb vdd pmos_lvt nfin=1 l=20n
Ng2r g2 t2 vdd vdd pmos_lvt nfin=1 l=20n
Ng3s g3 t3b pb vdd pmos_lvt nfin=2 l=20n
Ng3r g3 t3 vdd vdd pmos_lvt nfin=1 l=20n

* TAIL
* Sixteen fixed units and 1, 2, 4, 8 trim units of four fins, 16 + ptrim units in all.
Ntf tail gf vdd vdd pmos_lvt nfin=64 l=40n           $ 16 units, two thirds of nominal
Nt0 tail g0 vdd vdd pmos_lvt nfin=4 l=40n            $ one unit
Nt1 tail g1 vdd vdd pmos_lvt nfin=8 l=40n            $ two units
Nt2 tail g2 vdd vdd pmos_lvt nfin=16 l=40n           $ four units
Nt3 tail g3 vdd vdd pmos_lvt nfin=32 l=40n           $ eight units, code 8 gives 42 uA

* INPUT PAIR AND MIRROR
* A late ring holds holdp below holdn, so the holdp device sources into vp and the holdn side
* is mirrored out of it.
Nina da holdp tail vdd pmos_lvt nfin=128 l=40n       $ weak inversion, 0.16 uA a fin, so Gm keeps in step with I
Ninb db holdn tail vdd pmos_lvt nfin=128 l=40n

* OUTPUT SWITCHES
* While the sampler tracks, the hold nodes swing rail to rail and the floating tail node pumps
* charge from vp into the mirror through the pair. The pair drains are cut off outside the window.
Nsoa vp en da vss nmos_lvt nfin=16 l=20n             $ transmission gate, about 10 mV across it at 21 uA
Nspa vp enb da vdd pmos_lvt nfin=16 l=20n
Nsob mir en db vss nmos_lvt nfin=16 l=20n            $ same as the vp side
Nspb mir enb db vdd pmos_lvt nfin=16 l=20n
Nmird mir mir vss vss nmos_lvt nfin=16 l=40n         $ mirror diode, pole well above 1/Tp
Nmiro vp mir vss vss nmos_lvt nfin=16 l=40n

* WIRE LOAD
Cwenx enx vss {0.15f*wireload*cscale}
Cwenb enb vss {0.15f*wireload*cscale}
Cwen en vss {0.15f*wireload*cscale}
Cwt0x t0x vss {0.15f*wireload*cscale}
Cwt0b t0b vss {0.15f*wireload*cscale}
Cwt0 t0 vss {0.15f*wireload*cscale}
Cwt1x t1x vss {0.15f*wireload*cscale}
Cwt1b t1b vss {0.15f*wireload*cscale}
Cwt1 t1 vss {0.15f*wireload*cscale}
Cwt2x t2x vss {0.15f*wireload*cscale}
Cwt2b t2b vss {0.15f*wireload*cscale}
Cwt2 t2 vss {0.15f*wireload*cscale}
Cwt3x t3x vss {0.15f*wireload*cscale}
Cwt3b t3b vss {0.15f*wireload*cscale}
Cwt3 t3 vss {0.15f*wireload*cscale}
Cwgf gf vss {0.15f*wireload*cscale}
Cwg0 g0 vss {0.15f*wireload*cscale}
Cwg1 g1 vss {0.15f*wireload*cscale}
Cwg2 g2 vss {0.15f*wireload*cscale}
Cwg3 g3 vss {0.15f*wireload*cscale}
Cwtail tail vss {0.15f*wireload*cscale}
Cwmir mir vss {0.15f*wireload*cscale}
Cwda da vss {0.15f*wireload*cscale}
Cwdb db vss {0.15f*wireload*cscale}
Cwpb pb vss {0.15f*wireload*cscale}
Cwvp vp vss {0.15f*wireload*cscale}
.ends gmpump
