# MODEL SOURCES
MODEL_SOURCES := model/modelparam.sv model/reference.sv model/ring.sv model/divider.sv \
                 model/sampler.sv model/vrefbuf.sv model/comparator.sv model/pfd.sv model/dac.sv \
                 model/bandcounter.sv model/pllmodel.sv
LOOP_SOURCES  := $(LOGIC_SOURCES) rtl/intpath.sv $(MODEL_SOURCES) model/loop.sv
HARNESS       := model/loopharness.svh
MODEL_BUILD   := build/model
MODEL_CHECK   := tests/model/model_tb.sv
ROUND_ARGS    := $(shell grep -v '^\#' tests/cases/model_round.args)
TT_ARGS       := $(shell grep -v '^\#' tests/cases/params_tt.args)
VERILATOR_MODEL = verilator --binary --timing -O2 --build-jobs $(BUILD_JOBS) -Imodel

.PHONY: model logic-bench model-test

# LOOP MODEL, BRING-UP HARNESS AND LOGIC BENCH
model: $(MODEL_BUILD)/verilator/loopmodel $(MODEL_BUILD)/icarus/loopmodel.vvp \
       $(MODEL_BUILD)/verilator/bringupmodel

logic-bench: $(MODEL_BUILD)/verilator/logicbench $(MODEL_BUILD)/icarus/logicbench.vvp

$(MODEL_BUILD)/icarus/%.vvp: model/%.sv $(LOOP_SOURCES) $(HARNESS)
	mkdir -p $(MODEL_BUILD)/icarus
	iverilog -g2012 -I model -s $* -o $@ $(LOOP_SOURCES) $<

$(MODEL_BUILD)/verilator/%: model/%.sv $(LOOP_SOURCES) $(HARNESS)
	rm -rf $(MODEL_BUILD)/verilator/$*.obj
	mkdir -p $(MODEL_BUILD)/verilator
	$(VERILATOR_MODEL) --top-module $* -Mdir $(MODEL_BUILD)/verilator/$*.obj -o ../$* \
		$(LOOP_SOURCES) $< > $(MODEL_BUILD)/verilator/$*.build.log 2>&1 \
		|| { cat $(MODEL_BUILD)/verilator/$*.build.log; exit 1; }

# BRING-UP CODE
# Compiled as C on its own, because Verilator compiles the C files that it is given as C++.
# Only the Verilator model links it, as Icarus has no DPI.
BRINGUP_CFLAGS  := -std=c99 -O2 -Wall -Wextra -Werror -Isw
BRINGUP_OBJECTS := $(MODEL_BUILD)/bringup/bringup.o $(MODEL_BUILD)/bringup/bringupdpi.o

$(MODEL_BUILD)/bringup/bringup.o: sw/bringup.c sw/bringup.h
$(MODEL_BUILD)/bringup/bringupdpi.o: model/bringupdpi.c sw/bringup.h
$(BRINGUP_OBJECTS):
	mkdir -p $(@D)
	$(CC) $(BRINGUP_CFLAGS) -c -o $@ $<

$(MODEL_BUILD)/verilator/bringupmodel: model/bringupmodel.sv $(LOOP_SOURCES) $(HARNESS) \
                                       $(BRINGUP_OBJECTS)
	rm -rf $(MODEL_BUILD)/verilator/bringupmodel.obj
	mkdir -p $(MODEL_BUILD)/verilator
	$(VERILATOR_MODEL) --top-module bringupmodel \
		-Mdir $(MODEL_BUILD)/verilator/bringupmodel.obj -o ../bringupmodel \
		$(LOOP_SOURCES) $< $(abspath $(BRINGUP_OBJECTS)) \
		> $(MODEL_BUILD)/verilator/bringupmodel.build.log 2>&1 \
		|| { cat $(MODEL_BUILD)/verilator/bringupmodel.build.log; exit 1; }

# KNOWN ANSWERS OF THE BLOCK MODELS
$(MODEL_BUILD)/icarus/model_tb.vvp: $(MODEL_SOURCES) $(MODEL_CHECK)
	mkdir -p $(MODEL_BUILD)/icarus
	iverilog -g2012 -s model_tb -o $@ $(MODEL_SOURCES) $(MODEL_CHECK)

$(MODEL_BUILD)/verilator/model_tb: $(MODEL_SOURCES) $(MODEL_CHECK)
	rm -rf $(MODEL_BUILD)/verilator/model_tb.obj
	mkdir -p $(MODEL_BUILD)/verilator
	$(VERILATOR_MODEL) --top-module model_tb -Mdir $(MODEL_BUILD)/verilator/model_tb.obj \
		-o ../model_tb $(MODEL_SOURCES) $(MODEL_CHECK) \
		> $(MODEL_BUILD)/verilator/model_tb.build.log 2>&1 \
		|| { cat $(MODEL_BUILD)/verilator/model_tb.build.log; exit 1; }

# Both simulators must pass the known answers and give the same lock trace, line for line, with
# every integer field equal and every real within a part in a million (howl/traces.py).
model-test: $(MODEL_BUILD)/icarus/model_tb.vvp $(MODEL_BUILD)/verilator/model_tb model
	@vvp -n $(MODEL_BUILD)/icarus/model_tb.vvp $(ROUND_ARGS) +seed=1 +noise=0 \
		> $(MODEL_BUILD)/icarus/model_tb.log 2>&1; status=$$?; \
		cat $(MODEL_BUILD)/icarus/model_tb.log; \
		test $$status -eq 0 && grep -q '^RESULT pass' $(MODEL_BUILD)/icarus/model_tb.log
	@$(MODEL_BUILD)/verilator/model_tb $(ROUND_ARGS) +seed=1 +noise=0 \
		> $(MODEL_BUILD)/verilator/model_tb.log 2>&1; status=$$?; \
		cat $(MODEL_BUILD)/verilator/model_tb.log; \
		test $$status -eq 0 && grep -q '^RESULT pass' $(MODEL_BUILD)/verilator/model_tb.log
	@vvp -n $(MODEL_BUILD)/icarus/loopmodel.vvp $(TT_ARGS) +seed=3 +noise=1 +mode=lock +ratio=20 \
		+cycles=2500 +trace=$(MODEL_BUILD)/icarus/lock.trace \
		> $(MODEL_BUILD)/icarus/lock.log 2>&1; \
		status=$$?; cat $(MODEL_BUILD)/icarus/lock.log; \
		test $$status -eq 0 && grep -q '^locked = 1$$' $(MODEL_BUILD)/icarus/lock.log
	@$(MODEL_BUILD)/verilator/loopmodel $(TT_ARGS) +seed=3 +noise=1 +mode=lock +ratio=20 \
		+cycles=2500 +trace=$(MODEL_BUILD)/verilator/lock.trace \
		> $(MODEL_BUILD)/verilator/lock.log 2>&1; \
		status=$$?; cat $(MODEL_BUILD)/verilator/lock.log; \
		test $$status -eq 0 && grep -q '^locked = 1$$' $(MODEL_BUILD)/verilator/lock.log
	$(PYTHON) -m howl.traces $(MODEL_BUILD)/icarus/lock.trace $(MODEL_BUILD)/verilator/lock.trace
	test $$(wc -l < $(MODEL_BUILD)/icarus/lock.trace) -gt 1000

# SCRATCH PARAMETER SETS
# The committed sets under the tree's sources hash, in build/logicparams, for a logic bench
# run before the sets are generated again: HOWL_LOGIC_PARAMS=build/logicparams. Never committed.
.PHONY: logic-params-scratch
logic-params-scratch:
	$(PYTHON) -m howl.modelparams --scratch build/logicparams
