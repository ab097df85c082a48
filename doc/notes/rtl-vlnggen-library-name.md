# vlnggen names the library after a .v file

`ngspice vlnggen -- --top-module intpath rtl/integrator.sv rtl/dsm.sv rtl/intpath.sv` built without error but left no intpath.so. The script takes the library's name from the first argument that ends in `.v`, and with only `.sv` sources it wrote a hidden file called `.so` and a build folder called `_obj_dir` in the working directory.

The cosim target builds in its own folder, build/cosim/verilator, checks that `.so` is there and renames it to build/cosim/intpath.so. The folder and the old library are removed first, so a Verilator error fails the target rather than leaving an old library in place.
