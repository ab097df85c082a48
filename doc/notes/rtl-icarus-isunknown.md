# $isunknown of a concatenation in Icarus

Icarus 13 returns 1 for `$isunknown` of a concatenation when the call is the argument of a task, even when every bit is known. The first band search testbench reported an unknown output on every cycle because of it. `$isunknown` of a single signal, or of a concatenation assigned to a net first, is right.

The testbenches assign the outputs they watch to one vector and call `$isunknown` on that vector.
