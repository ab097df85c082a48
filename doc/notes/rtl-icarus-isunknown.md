# $isunknown of a concatenation in Icarus

Icarus 13 can return 1 for `$isunknown` of a concatenation whose bits are all known, as a task argument and in `$display` alike. The first band search testbench reported an unknown output on every cycle because of it. `$isunknown` of a single signal, or of a vector that the concatenation is assigned to first, is right.

The testbenches assign the outputs they watch to one vector and call `$isunknown` on that vector.
