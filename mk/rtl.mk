# RTL SOURCES
RTL_SOURCES := rtl/integrator.sv rtl/dsm.sv rtl/pfdhold.sv rtl/intpath.sv
RTL_BENCH   := tests/rtl/intpath_tb.sv
RTL_BUILD   := build/rtl
COSIM_BUILD := build/cosim
PYTHON      ?= python3

.PHONY: cosim cosim-test rtl-lint rtl-test rtl-synth

# CO-SIMULATION LIBRARIES
cosim: $(COSIM_BUILD)/intpath.so $(COSIM_BUILD)/intpath.vvp

# vlnggen names the library after the first argument ending in .v, so our .sv
# sources give a library called ".so", which is renamed here.
$(COSIM_BUILD)/intpath.so: $(RTL_SOURCES)
	rm -rf $(COSIM_BUILD)/verilator $@
	mkdir -p $(COSIM_BUILD)/verilator
	cd $(COSIM_BUILD)/verilator && ngspice vlnggen -- --top-module intpath \
		$(abspath $(RTL_SOURCES)) < /dev/null > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(COSIM_BUILD)/verilator/.so || { cat $(COSIM_BUILD)/verilator/vlnggen.log; exit 1; }
	mv $(COSIM_BUILD)/verilator/.so $@

$(COSIM_BUILD)/intpath.vvp: $(RTL_SOURCES)
	mkdir -p $(COSIM_BUILD)
	iverilog -g2012 -s intpath -o $@ $(RTL_SOURCES)

cosim-test: cosim
	$(PYTHON) -m pytest -q tests/test_rtl.py

# RTL TESTBENCH
rtl-lint:
	verilator --lint-only -Wall --top-module intpath $(RTL_SOURCES)

$(RTL_BUILD)/icarus/intpath_tb.vvp: $(RTL_SOURCES) $(RTL_BENCH)
	mkdir -p $(RTL_BUILD)/icarus
	iverilog -g2012 -Wall -s intpath_tb -o $@ $(RTL_BENCH) $(RTL_SOURCES)

$(RTL_BUILD)/verilator/intpath_tb: $(RTL_SOURCES) $(RTL_BENCH)
	rm -rf $(RTL_BUILD)/verilator
	mkdir -p $(RTL_BUILD)
	verilator --binary --timing --build-jobs 2 --top-module intpath_tb \
		-Mdir $(RTL_BUILD)/verilator -o intpath_tb $(RTL_BENCH) $(RTL_SOURCES) \
		> $(RTL_BUILD)/verilator.build.log 2>&1 \
		|| { cat $(RTL_BUILD)/verilator.build.log; exit 1; }

# A run passes only with exit status 0 and its own pass line.
rtl-test: rtl-lint $(RTL_BUILD)/icarus/intpath_tb.vvp $(RTL_BUILD)/verilator/intpath_tb
	vvp -n $(RTL_BUILD)/icarus/intpath_tb.vvp > $(RTL_BUILD)/icarus.log 2>&1; \
		status=$$?; cat $(RTL_BUILD)/icarus.log; \
		test $$status -eq 0 && grep -q '^RESULT pass' $(RTL_BUILD)/icarus.log
	$(RTL_BUILD)/verilator/intpath_tb > $(RTL_BUILD)/verilator.log 2>&1; \
		status=$$?; cat $(RTL_BUILD)/verilator.log; \
		test $$status -eq 0 && grep -q '^RESULT pass' $(RTL_BUILD)/verilator.log

# SYNTHESIS
rtl-synth: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	yosys -q -s tests/rtl/synth.ys -l $(RTL_BUILD)/synth.log
