# Block interfaces

Every analog block is one hand-written SPICE subcircuit in spice/, named as the file. The top netlist spice/pll.sp connects them. This note fixes the ports, the signs and the timing that the blocks agree on, so that each block can be designed and benched alone.

## Conventions

- Devices are the kit's `nmos_lvt` and `pmos_lvt`, instance names starting with N (OSDI models), sized by `nfin` and `l` (20 nm minimum, 40 nm where speed allows, for lower flicker noise and mismatch).
- Every ideal resistor is written `{R*rscale}` and every ideal capacitor `{C*cscale}`. The kit has no resistor or capacitor devices.
- Every net that a block drives (its outputs and its internal nets) carries `0.15f*wireload*cscale` to vss inside that block. Input ports get theirs from the driving block.
- Buses are listed LSB first in port lists, with the bit number in the name (`band0 band1 ... band4`).
- Digital control inputs are full-swing CMOS levels and are static during a loop run unless stated.
- Flip-flops are kit cells: `DFFHQNx1_ASAP7_75t_L`, and `DFFASRHQNx1_ASAP7_75t_L` where an asynchronous set or reset is needed.
- Bias currents flow out of the bias block into each consumer's `ibias` port, 10 uA each unless stated, and each consumer terminates its port in its own diode-connected nMOS.
- Benches drive clocks through 100 ohm with 20 ps edges, drive static controls through 1 kohm, and load each block with its real next stage.

## Signs

The loop locks the rising crossing of the 0 degree tap (ring node p0, through its auxiliary buffer) onto the sampling instant.

| Quantity | Sign |
|---|---|
| ring frequency | rises with vp, with vi and with the band code |
| held voltage | holdp is the 0 degree tap, holdn the 180 degree tap; a late ring holds holdp below holdn |
| gm pump | sources current into vp in proportion to holdn minus holdp while pump and pen are high |
| comparator | cmp is 1 when holdn is above holdp (ring late, speed up) |
| PFD | up pulses when the divided edge comes after the reference edge (ring slow), dn when before |
| charge pump | up sources current into vp, dn sinks it |
| DAC | a higher code gives a higher vi |

## Reference cycle

The reference is 250 MHz with its rising edge at t = 0 of each 4 ns cycle.

| Event | Time after the rising reference edge |
|---|---|
| sampler opens (hold) | 0, plus the switch driver's delay |
| pump window | about 0.1 ns to 1.1 ns (Tp near 1 ns) |
| comparator strobe rises | about 1.3 ns, after the pump window |
| sampler closes again (track) | 2 ns, on the falling reference edge |
| logic samples cmp, upflag, dnflag | next rising reference edge |
| logic releases hold | 2 ns, on the falling reference edge |

## Ports

| Block | Ports |
|---|---|
| ring | vdd vss tail vp vi p0 p1 p2 p3 n0 n1 n2 n3 |
| bandbank | vdd vss ibias band0..band4 fast tail |
| qbuf | vdd vss in out |
| auxbuf | vdd vss in out |
| sampler | vdd vss refclk inp inn holdp holdn pump strobe |
| gmpump | vdd vss holdp holdn pump pen ptrim0..ptrim3 ibias vp |
| pfilter | vp vref |
| comparator | vdd vss holdp holdn strobe cmp |
| dzpfd | vdd vss refclk fdiv wide clear hold up dn upflag dnflag |
| chargepump | vdd vss up dn ibias vp |
| dac | vdd vss vrefl vrefh code0..code8 out |
| dacbuf | vdd vss ibias in vi |
| tspcdiv2 | vdd vss in out |
| div23 | vdd vss in modin p out modout |
| bandcounter | vdd vss in gate clear q0..q9 |
| bias | vdd vss ibias iband icp idac ivr vrefl vrefh vref |
| pll | vdd vss refclk ibias band0..band4 fast sel0 sel1 sel2 ptrim0..ptrim3 pen wide clear hold code0..code8 gate cclear ck0 ck90 ck180 ck270 fdiv cmp upflag dnflag q0..q9 |

Notes on the ports:

- `fast` bypasses the filter resistor of the tail mirror gate, so the tail settles within a search step during start-up, band search and hops. It is released before phase acquisition.
- `pen` enables the gm pump. It is low during frequency acquisition.
- `wide` selects the wide PFD window D; low selects the narrow window Da.
- `clear` clears the sticky PFD flags. The logic holds it high while `rst_n` is low or `hold` is high, and for one reference cycle after it has read a flag.
- `hold` holds both PFD flip-flops reset and clears both flags. The logic raises it with `rst_n` low, and for one cycle after a flag read while locked, and always releases it on a falling reference edge.
- `ivr` carries the pump's tail reference from a constant-gm loop on two copies of the filter resistor, so that Gm times R holds over the resistor spread, temperature and supply. `ptrim0..2` add pump cells to the four fixed ones and `ptrim3` low adds share capacitance, as in the note Trim of the proportional path.
- While `pump` is high the hold capacitors share their charge with the pump's input capacitors, so the comparator strobes the held differential divided by the share attenuation.
- `vref` is the rest voltage of vp, the bias of the proportional varactor.
- `sel2 sel1 sel0` set the 2/3 chain to N/2 = 8 + 4 sel2 + 2 sel1 + sel0, so 000, 001 and 010 give N = 16, 18 and 20.
- `gate` opens the band counter for W = 64 reference cycles. The counter retimes it to its own clock and holds its count once it closes. `cclear` clears it.

## Taps

| Ring node | Phase | Quadrature buffer | Auxiliary buffer feeds |
|---|---|---|---|
| p0 | 0 | ck0 | sampler inp |
| p2 | 90 | ck90 | divider (tspcdiv2) |
| n0 | 180 | ck180 | sampler inn |
| n2 | 270 | ck270 | dummy load |
| p1 p3 n1 n3 | 225 315 45 135 | dummy flip-flop | dummy load |

Every quadrature buffer drives the clock pin of one kit flip-flop, used or dummy, so every ring node sees the same load. Every auxiliary buffer output carries the same load as the sampler input.
