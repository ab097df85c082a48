* tt wireload=2.0
.param vdd=0.7
