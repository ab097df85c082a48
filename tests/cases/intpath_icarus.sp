intpath in Icarus through d_cosim, run from the project root after make cosim
.model intpath d_cosim simulation="ivlng" sim_args=["build/cosim/intpath.vvp"] delay=50p
.include intpath_cosim.inc
.end
