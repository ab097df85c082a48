# Narrowest up pulse did not set its flag

The first sticky flags were NAND latches set directly by the pulse gate output (fub, fdb), in parallel with the inverter that drives the pump. In the flag deck of the pfd bench at tt, the narrowest up pulse (error 58.9 ps, 1.8 ps above half supply on up) left upflag low. A runt on fub can just cross the output inverter's trip point while it is too short to flip the latch, so the pump saw a pulse that the logic never would.

We now set each flag from the pump input itself (up or dn) through a NOR latch whose set device is a 3-fin nMOS against a weak series pMOS pull-up. Its trip point lies well below half supply, so any pulse that crosses half supply on up or dn has already passed it for several picoseconds. The same run then set and cleared both flags at the narrowest pulse of both window settings.
