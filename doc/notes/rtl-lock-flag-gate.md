# Lock flag after leaving lock

The lock detector is cleared by the sequencer's registered run output, so it cleared one cycle after the sequencer left PHASE or LOCK. After a restart or a hop from lock, `locked` stayed high for one cycle in START or HOP.

The `locked` output is now the detector's flag gated by the same run output, which falls on the edge that leaves lock. The flag still stays high through the cycle after a flag read, because the sequencer leaves LOCK only on the detector's loss pulse, so the PFD hold still pulses for one period after a read in lock.
