# Register writes at release and the band override

Two faults of the logic bench itself, met while its cases were brought up.

- The first register write after reset release was lost, because the logic's reset synchroniser holds the registers for two more rising edges. Every run at N = 16 and 18 then ran at N = 20. The bench now waits three rising edges after release before it writes.
- With the band override, CONTROL was written before BANDSET, so for two cycles the forced band was 0. With fast high the tail followed it, the ring nearly stopped and slipped about 1.8 ns, and the release cases saw a 1.8 ns PFD pulse. BANDSET is now written first.
