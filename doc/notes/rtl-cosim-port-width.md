# Co-simulation ports wider than 32 bits

The first intpath had one 45-bit input bus (clk, rst_n, cmp, the flags, the three gains and the preset). Run through d_cosim in the intpath case deck with preset 256.0, the Verilator build came out of reset at code 32 and the Icarus build gave every output bit unknown (the dac_bridge outputs sat at mid-level, read as 255.5).

Both shims keep a port's value in one 32-bit word and build bit masks as `1 << bit` on a C int. In Verilator the preset bits, above bit 31, never reached the port, and the clamp turned the preset of 0 into 32.0. In Icarus the bits above 31 stayed unknown, and every output followed.

We split the inputs into `preset[15:0]` and `in[28:0]`, both within 32 bits, and declared `preset` first because Verilator lists a 16-bit port ahead of a 29-bit one. The case decks then gave the same codes in both simulators (code 256 after reset). Every d_cosim port must stay within 32 bits, and tests/test_rtl.py compares the two simulators to catch a change of order.
