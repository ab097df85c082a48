intpath in Verilator through d_cosim, run from the project root after make cosim
.model intpath d_cosim simulation="build/cosim/intpath.so" delay=50p
.include intpath_cosim.inc
.end
