# ivlng hangs on a missing Icarus image

A deck whose d_cosim model named an Icarus image that did not exist (`sim_args=["absent.vvp"]`) ran to the end in some runs and in others never ended, with both of its threads waiting on each other. Three of six runs of the same one-bit deck hung, and one pytest run waited for its 300 s time-out. The runs that ended exited 0 after printing "Unable to open input file", and a missing Verilator library also exits 0 after "d_cosim failed to load simulation binary".

`howl.rtl.run_case` now checks every library and image that the deck's models name before it starts ngspice, turns a time-out into a failure, and fails on the loader's messages and on a mismatched bit count in the log. tests/test_rtl.py covers each of these.
