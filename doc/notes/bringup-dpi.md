# Bring-up code on the model

The C bring-up code runs inside the Verilator model of the loop, with the control logic as RTL and the block models at a corner's fitted parameters. Two problems were met while it was built.

- The first harness exported its write, read and wait tasks to C, so that the code could call them directly. Verilator 5.046 refuses this ("Unsupported: Timing controls inside DPI-exported tasks"), because an exported task cannot wait for a clock edge. The code now runs on its own stack (ucontext) and returns each register access or wait to the harness as a request, which the harness makes with its ordinary tasks before it resumes the code. The bring-up code itself only sees the three platform functions and does not know about the stack switch.
- Verilator compiles every C file that it is given as C++, which rejected the C99 code (an implicit conversion from `void *`) and would have given the DPI functions C++ linkage. The C files are now compiled on their own with `-std=c99 -Wall -Wextra -Werror` and only the objects are given to Verilator.

## Results

Bring-up at every ratio with noise on (seeds 23, 25 and 27), and once at N = 20 with every band 35% slow, on the model bench's fitted parameters of the last sign-off run at each corner (model, schematic fits). The four runs of a corner take about a second together.

| Case | tt | ss | ff |
|---|---|---|---|
| N = 16: band, ptrim, code, time to lock | 4, 8, 254, 4.48 µs | 4, 8, 295, 6.85 µs | 3, 8, 234, 5.38 µs |
| N = 18 | 12, 8, 217, 6.53 µs | 13, 8, 253, 5.31 µs | 10, 8, 235, 4.42 µs |
| N = 20 | 19, 9, 281, 5.31 µs | 24, 9, 169, 7.36 µs | 17, 9, 266, 4.54 µs |
| Every band 35% slow | error code 1 at band 31 after 464 cycles | the same | the same |

The time to lock is counted from the restart that the code writes, in the 16-cycle steps at which it reads STATUS, so it can run up to 64 ns beyond the lock flag.

These runs used the trim table of the time, codes 8, 8 and 9. With the present table the code reads ptrim 3, 4 and 5 at N = 16, 18 and 20. The model bench runs the same cases on its own fits and prints bringup_locked and bringup_unreachable.
