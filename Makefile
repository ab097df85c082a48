SHELL := /bin/bash
CONFIG := signoff/howlringclock.toml
CORNER ?= tt
CORNERS ?= tt ss ff
PYTHON ?= python3

.PHONY: all deps test pytest loop cycles bench budget crossings model-params flow signoff pending clean

all: test

# PYTHON PACKAGES
deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

-include mk/rtl.mk
-include mk/model.mk

# TESTS
pytest: deps
	$(PYTHON) -m pytest -q tests

test: deps cosim rtl-test rtl-synth model-test pytest

# MAIN JOB: the settling run at the typical corner
loop: deps cosim model
	signoff sim $(CONFIG) loop --corner $(CORNER)

cycles: deps cosim
	signoff sim $(CONFIG) cycles --corner $(CORNER)

# JITTER BUDGET AT ONE CORNER, an estimate: make budget CORNER=ss
budget: deps
	signoff sim benches/budget.toml budget --corner $(CORNER) --out build/budget/$(CORNER)
	@grep -h ' = \|^budget' build/budget/$(CORNER)/spec/budget/$(CORNER)/command.log

# ONE BENCH AT ONE CORNER: make bench BENCH=vco CORNER=ss
bench: deps cosim model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CROSSINGS OF THE CORNER RANGES, outside CI: make crossings BENCHES="counter pfd"
crossings: deps cosim model
	$(PYTHON) benches/crossings.py $(BENCHES)

# MODEL PARAMETER SETS from a model bench run, its corners in tt, ss and ff below RUN:
# make model-params RUN=build/modelruns
model-params: deps
	$(if $(RUN),,$(error RUN must name the folder of a model bench run))
	$(PYTHON) -m howl.modelparams $(RUN) $(foreach corner,$(CORNERS),--corner $(corner))

# OPENROAD FLOW OF THE LOGIC, its reports in build/flow
flow:
	flow/run.sh build/flow

signoff: deps cosim model
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
