# DOUBLED WIRE LOAD AND AREA
# make wireload runs every bench at wireload = 2 (about two hours on five cores), then the report.
# make wireload-doc WIRELOAD_RUN=... BASELINE_RUN=... rewrites the report from finished runs;
# PARTIAL=1 reads a doubled run that has not finished from its bench logs.
WIRELOAD_RUN     ?= build/wireload
BASELINE_RUN     ?= build/signoff/howlringclock
WIRELOAD_COMMIT  ?=
BASELINE_COMMIT  ?=
WIRELOAD_JOBS    ?= 5
WIRELOAD_BENCHES := loop cycles model quad vco counter pump pfd dac logic
PARTIAL          ?=

.PHONY: wireload wireload-doc

# A missed row must not stop the report, which lists it, so the run's exit status is printed instead.
wireload: deps cosim model
	signoff sim $(CONFIG) $(WIRELOAD_BENCHES) --corner tt,ss,ff --at wireload=2 \
		-j $(WIRELOAD_JOBS) --out $(WIRELOAD_RUN) \
		|| echo "signoff sim exited $$?; doc/wireload.md lists what failed"
	$(MAKE) --no-print-directory wireload-doc

wireload-doc: deps
	$(PYTHON) -m howl.wireload --baseline $(BASELINE_RUN) --doubled $(WIRELOAD_RUN) \
		$(if $(BASELINE_COMMIT),--baseline-commit $(BASELINE_COMMIT)) \
		$(if $(WIRELOAD_COMMIT),--doubled-commit $(WIRELOAD_COMMIT)) \
		$(if $(PARTIAL),--partial) --out doc/wireload.md
