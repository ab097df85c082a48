# RTL SOURCES
RTL_SOURCES   := rtl/integrator.sv rtl/dsm.sv rtl/pfdhold.sv rtl/intpath.sv
LOGIC_SOURCES := rtl/pllctl_pkg.sv rtl/integrator.sv rtl/dsm.sv rtl/pfdhold.sv \
                 rtl/bandsearch.sv rtl/trim.sv rtl/lockdet.sv rtl/regs.sv rtl/sequencer.sv \
                 rtl/pllctl.sv
RTL_BUILD     := build/rtl
COSIM_BUILD   := build/cosim
PYTHON        ?= python3
BUILD_JOBS    ?= 1

# Each testbench with the sources it needs, the package first
TESTBENCHES          := intpath_tb bandsearch_tb sequencer_tb
intpath_tb_SOURCES    := tests/rtl/intpath_tb.sv $(RTL_SOURCES)
bandsearch_tb_SOURCES := rtl/pllctl_pkg.sv tests/rtl/bandsearch_tb.sv rtl/bandsearch.sv
sequencer_tb_SOURCES  := rtl/pllctl_pkg.sv tests/rtl/sequencer_tb.sv \
                         $(filter-out rtl/pllctl_pkg.sv,$(LOGIC_SOURCES))
reset_tb_SOURCES      := rtl/pllctl_pkg.sv tests/rtl/reset_tb.sv \
                         $(filter-out rtl/pllctl_pkg.sv,$(LOGIC_SOURCES))

.PHONY: cosim cosim-test rtl-lint rtl-test rtl-synth logic-reset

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

# RTL TESTBENCHES
rtl-lint:
	verilator --lint-only -Wall --top-module intpath $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module pllctl $(LOGIC_SOURCES)

.SECONDEXPANSION:
$(RTL_BUILD)/icarus/%.vvp: $$(%_SOURCES)
	mkdir -p $(RTL_BUILD)/icarus
	iverilog -g2012 -Wall -s $* -o $@ $($*_SOURCES)

$(RTL_BUILD)/verilator/%/run: $$(%_SOURCES)
	rm -rf $(RTL_BUILD)/verilator/$*
	mkdir -p $(RTL_BUILD)/verilator/$*
	verilator --binary --timing --build-jobs $(BUILD_JOBS) --top-module $* \
		-Mdir $(RTL_BUILD)/verilator/$* -o run $($*_SOURCES) \
		> $(RTL_BUILD)/verilator/$*.build.log 2>&1 \
		|| { cat $(RTL_BUILD)/verilator/$*.build.log; exit 1; }

# Built images are kept between runs.
.SECONDARY: $(TESTBENCHES:%=$(RTL_BUILD)/icarus/%.vvp) $(RTL_BUILD)/icarus/reset_tb.vvp \
	$(TESTBENCHES:%=$(RTL_BUILD)/verilator/%/run)

# A run passes only with exit status 0 and its own pass line.
rtl-test: rtl-lint logic-reset $(TESTBENCHES:%=rtl-icarus-%) $(TESTBENCHES:%=rtl-verilator-%)

rtl-icarus-%: $(RTL_BUILD)/icarus/%.vvp
	vvp -n $< > $(RTL_BUILD)/icarus/$*.log 2>&1; status=$$?; cat $(RTL_BUILD)/icarus/$*.log; \
		test $$status -eq 0 && grep -q '^RESULT pass' $(RTL_BUILD)/icarus/$*.log

rtl-verilator-%: $(RTL_BUILD)/verilator/%/run
	$< > $(RTL_BUILD)/verilator/$*.log 2>&1; status=$$?; cat $(RTL_BUILD)/verilator/$*.log; \
		test $$status -eq 0 && grep -q '^RESULT pass' $(RTL_BUILD)/verilator/$*.log

# RESET TEST OF THE LOGIC TOP (Icarus, which keeps unknown values)
# Prints reset_unknowns = N and fails unless N is 0 or when the line is missing.
logic-reset: $(RTL_BUILD)/icarus/reset_tb.vvp
	vvp -n $< > $(RTL_BUILD)/icarus/reset_tb.log 2>&1; status=$$?; \
		cat $(RTL_BUILD)/icarus/reset_tb.log; \
		test $$status -eq 0 && grep -q '^reset_unknowns = 0$$' $(RTL_BUILD)/icarus/reset_tb.log

# SYNTHESIS
rtl-synth: $(RTL_SOURCES) $(LOGIC_SOURCES)
	mkdir -p $(RTL_BUILD)
	yosys -q -s tests/rtl/synth.ys -l $(RTL_BUILD)/synth.log
