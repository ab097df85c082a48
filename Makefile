SHELL := /bin/bash
CONFIG := signoff/howlringclock.toml
CORNER ?= tt
CORNERS ?= tt ss ff
PYTHON ?= python3
TEST_WORKERS ?= 4

.PHONY: all deps test pytest loop cycles bench budget crossings dac-ranges startup model-params datasheet plots \
        layout-plot flow signoff pending clean

all: test

# PYTHON PACKAGES
deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

-include mk/rtl.mk
-include mk/model.mk
-include mk/wireload.mk

# TESTS
pytest: deps
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) tests

test: deps cosim rtl-test rtl-synth model-test pytest

# MAIN JOB: the settling run at the typical corner
loop: deps cosim model
	signoff sim $(CONFIG) loop --corner $(CORNER)

cycles: deps cosim
	signoff sim $(CONFIG) cycles --corner $(CORNER)

# JITTER BUDGET AT ONE CORNER, an estimate: make budget CORNER=ss
budget: deps model
	signoff sim benches/budget.toml budget --corner $(CORNER) --out build/budget/$(CORNER)
	@grep -h ' = \|^budget' build/budget/$(CORNER)/spec/budget/$(CORNER)/command.log

# ONE BENCH AT ONE CORNER: make bench BENCH=vco CORNER=ss
bench: deps cosim model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CROSSINGS OF THE CORNER RANGES, outside CI: make crossings BENCHES="counter pfd" WORKERS=4
WORKERS ?= 2
crossings: deps cosim model
	$(PYTHON) benches/crossings.py --workers $(WORKERS) $(BENCHES) $(if $(CROSSINGS),--corners $(CROSSINGS))

# DAC BENCH OVER THE RANGES, outside CI: make dac-ranges WORKERS=3 POINTS="ss_665mv_0c_rc08"
dac-ranges: deps cosim model
	$(PYTHON) benches/crossings.py --workers $(WORKERS) --ranges $(POINTS)

# POWER-UP OF THE TAIL CURRENT at tt, ss at 0 C and ff at 100 C, outside CI: make startup
startup: deps
	$(PYTHON) -m howl.startup --workers 3

# MODEL PARAMETER SETS from a model bench run, its corners in tt, ss and ff below RUN:
# make model-params RUN=build/modelruns
model-params: deps
	$(if $(RUN),,$(error RUN must name the folder of a model bench run))
	$(PYTHON) -m howl.modelparams $(RUN) $(foreach corner,$(CORNERS),--corner $(corner))

# DATASHEET AND README TABLES from a sign-off run, written between the markers of doc/datasheet.md and README.md:
# make datasheet SIGNOFF_OUT=build/signoff/howlringclock RUN_COMMIT=3b59815
SIGNOFF_OUT ?= build/signoff/howlringclock
datasheet:
	$(if $(RUN_COMMIT),,$(error RUN_COMMIT must give the commit that the sign-off run was made at))
	$(PYTHON) -m howl.datasheet --values $(SIGNOFF_OUT)/spec/values.csv \
		--report $(SIGNOFF_OUT)/report.json --run "sign-off run at commit $(RUN_COMMIT)" \
		--cost $(SIGNOFF_OUT)/spec --document doc/datasheet.md
	$(PYTHON) -m howl.datasheet --values $(SIGNOFF_OUT)/spec/values.csv \
		--report $(SIGNOFF_OUT)/report.json --run "sign-off run at commit $(RUN_COMMIT)" \
		--summary --merit --cost $(SIGNOFF_OUT)/spec --document README.md

# PLOTS OF THE DATASHEET from the run folders below; the budget runs at tt when its spectra are
# missing, and the layout is drawn only when LAYOUT_GDS names the flow's routed GDS
PLOT_RUN   ?= $(SIGNOFF_OUT)/spec
VCO_RUN    ?= $(PLOT_RUN)/vco
LOOP_RUN   ?= $(PLOT_RUN)/loop/tt
MODEL_RUN  ?= $(PLOT_RUN)/model/tt/model
BUDGET_RUN ?= build/budget/tt/spec/budget/tt/budget
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYERS ?= $(or $(PDK_ROOT),/opt/pdk)/asap7/klayout/asap7.lyp
PLOTS := doc/plots

plots: deps model $(BUDGET_RUN)/spectra.csv
	$(PYTHON) -m howl.plots tuning $(foreach corner,$(CORNERS),$(corner)=$(VCO_RUN)/$(corner)/vco) \
		--out $(PLOTS)/tuning.png
	rm -rf build/plots/lock
	$(PYTHON) -m howl.plots lock $(MODEL_RUN)/parameters.args --folder build/plots/lock \
		--out $(PLOTS)/lock.png
	$(PYTHON) -m howl.plots settling $(LOOP_RUN)/loop $(LOOP_RUN)/command.log \
		--out $(PLOTS)/settling.png
	$(PYTHON) -m howl.plots budget $(BUDGET_RUN)/spectra.csv --out $(PLOTS)/budget.png
	$(if $(LAYOUT_GDS),$(MAKE) layout-plot,@echo "plots: no layout plot, LAYOUT_GDS is not given")

build/budget/tt/spec/budget/tt/budget/spectra.csv:
	$(MAKE) budget CORNER=tt

layout-plot:
	$(if $(LAYOUT_GDS),,$(error LAYOUT_GDS must name the routed GDS of the logic's flow))
	$(KLAYOUT_PYTHON) -m howl.layoutplot $(LAYOUT_GDS) --layers $(LAYERS) --out $(PLOTS)/layout.png

# OPENROAD FLOW OF THE LOGIC, its reports in build/flow
flow:
	flow/run.sh build/flow

signoff: deps cosim model
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
