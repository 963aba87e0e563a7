SIGNOFF ?= signoff
DATASHEET_PYTHON ?= /usr/bin/python3
PYTHON_EXE ?= python3
VALUES ?= build/signoff/haucia/spec/values.csv
CORE_VALUES ?= build/signoff/core/spec/values.csv
NETLIST ?= build/signoff/haucia/netlists/core.spice
MODEL_PARAMS ?= build/signoff/haucia/spec/model
SWEEPS ?= build/sweeps
DATASHEET_COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)
CURVES_RUN ?= signoff sim of the datasheet decks at commit $(DATASHEET_COMMIT)
SWEEPS_RUN ?= make sweeps at commit $(DATASHEET_COMMIT)

# the configuration's name must match its runs' folders, build/signoff/NAME.sim.BENCH
DATASHEET_CONFIG ?= datasheet/datasheet.toml
DATASHEET_NAME ?= datasheet
DATASHEET_JOBS ?= 2
DATASHEET_DATA ?= build/datasheet
DATASHEET_OUT ?= doc/datasheet
DATASHEET_SOURCES := datasheet/datasheet.toml signoff/haucia.toml signoff/haucia.limits.toml \
	benches/fixture.spice benches/defaults.spice $(wildcard spice/*.spice) build/layout/core.gds
WAKE_TRACES := $(foreach corner,tt slow fast,$(DATASHEET_DATA)/wake_$(corner).dat)
RESPONSES := $(foreach code,0 16 31,$(DATASHEET_DATA)/response_$(code).dat)
INTEGRATION_BENCHES := conversion rejection input swing vref thresholds cm_step noise_conversion
INTEGRATION_VALUES := $(foreach bench,$(INTEGRATION_BENCHES),$(DATASHEET_DATA)/values/$(bench).csv)

.PHONY: datasheet datasheet-inputs datasheet-python datasheet-test

datasheet: datasheet-inputs datasheet-python $(WAKE_TRACES) $(RESPONSES) $(DATASHEET_DATA)/noise_density.dat \
		$(INTEGRATION_VALUES) $(DATASHEET_DATA)/area.txt
	test -d $(SWEEPS) || $(MAKE) -f $(firstword $(MAKEFILE_LIST)) sweeps
	mkdir -p $(DATASHEET_OUT)
	$(DATASHEET_PYTHON) datasheet/tables.py --values $(VALUES) --core-values $(CORE_VALUES) \
		--model-params $(MODEL_PARAMS) --netlist $(NETLIST) --run "$(RUN)" \
		--integration $(DATASHEET_DATA)/values --integration-run "$(CURVES_RUN)" --area $(DATASHEET_DATA)/area.txt \
		--datasheet-config $(DATASHEET_CONFIG) --out $(DATASHEET_OUT)
	$(DATASHEET_PYTHON) datasheet/plots.py --data $(DATASHEET_DATA) --sweeps $(SWEEPS) --values $(VALUES) \
		--netlist $(NETLIST) --run "$(RUN)" --curves-run "$(CURVES_RUN)" --sweeps-run "$(SWEEPS_RUN)" \
		--out $(DATASHEET_OUT)
	@large=$$(find $(DATASHEET_OUT) -name '*.png' -size +100k); \
		test -z "$$large" || { echo "datasheet: pictures over 100 kB: $$large" >&2; exit 1; }

datasheet-inputs:
	@test -n "$(RUN)" || { echo "datasheet: set RUN to the label of the sign-off run that wrote VALUES" >&2; exit 1; }
	@for file in $(VALUES) $(CORE_VALUES) $(NETLIST); do \
		test -s $$file || { echo "datasheet: missing $$file" >&2; exit 1; }; \
	done

datasheet-python:
	@$(DATASHEET_PYTHON) -c 'import matplotlib' 2>/dev/null \
		|| { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib >/dev/null; }
	@$(DATASHEET_PYTHON) -c 'import matplotlib, tomllib'

datasheet-test:
	$(DATASHEET_PYTHON) datasheet/test_tables.py

# each run's netlist header says what it simulated
datasheet_source = head -n 1 build/signoff/$(DATASHEET_NAME).sim.$(1)/netlists/core.spice > $(2)

# Each signoff sim empties its bench's run folder, so the runs of one deck are chained one
# after the other, also under make -j.
$(DATASHEET_DATA)/wake_tt.dat: datasheet/wake_trace.sp $(DATASHEET_SOURCES)
$(DATASHEET_DATA)/wake_slow.dat: datasheet/wake_trace.sp $(DATASHEET_SOURCES) | $(DATASHEET_DATA)/wake_tt.dat
$(DATASHEET_DATA)/wake_fast.dat: datasheet/wake_trace.sp $(DATASHEET_SOURCES) | $(DATASHEET_DATA)/wake_slow.dat

$(WAKE_TRACES): $(DATASHEET_DATA)/wake_%.dat:
	mkdir -p $(DATASHEET_DATA)
	$(SIGNOFF) sim -j $(DATASHEET_JOBS) $(DATASHEET_CONFIG) wake_trace --corner $* >$(DATASHEET_DATA)/wake_$*.log 2>&1 \
		|| { tail -n 20 $(DATASHEET_DATA)/wake_$*.log >&2; exit 1; }
	cp build/signoff/$(DATASHEET_NAME).sim.wake_trace/spec/wake_trace/$*/wake_trace.dat $@
	$(call datasheet_source,wake_trace,$(DATASHEET_DATA)/wake_$*.source)

$(RESPONSES) &: datasheet/response.sp $(DATASHEET_SOURCES) | $(DATASHEET_DATA)/wake_fast.dat
	$(SIGNOFF) sim -j $(DATASHEET_JOBS) $(DATASHEET_CONFIG) response --corner tt >$(DATASHEET_DATA)/response.log 2>&1 \
		|| { tail -n 20 $(DATASHEET_DATA)/response.log >&2; exit 1; }
	cp $(foreach code,0 16 31,build/signoff/$(DATASHEET_NAME).sim.response/spec/response/tt/response_$(code).dat) \
		$(DATASHEET_DATA)
	$(call datasheet_source,response,$(DATASHEET_DATA)/response.source)

$(DATASHEET_DATA)/noise_density.dat: datasheet/noise_density.sp $(DATASHEET_SOURCES) | $(RESPONSES)
	$(SIGNOFF) sim -j $(DATASHEET_JOBS) $(DATASHEET_CONFIG) noise_density --corner tt \
		>$(DATASHEET_DATA)/noise_density.log 2>&1 || { tail -n 20 $(DATASHEET_DATA)/noise_density.log >&2; exit 1; }
	cp build/signoff/$(DATASHEET_NAME).sim.noise_density/spec/noise_density/tt/noise_density.dat $@
	$(call datasheet_source,noise_density,$(DATASHEET_DATA)/noise_density.source)

# the integration figures: each deck at every corner in one run, its rows' values kept with the
# header of the core netlist it simulated
$(INTEGRATION_VALUES): $(DATASHEET_DATA)/values/%.csv: datasheet/%.sp $(DATASHEET_SOURCES)
	mkdir -p $(@D)
	$(SIGNOFF) sim -j $(DATASHEET_JOBS) $(DATASHEET_CONFIG) $* --corner tt,slow,fast >$(@D)/$*.log 2>&1 \
		|| { tail -n 20 $(@D)/$*.log >&2; exit 1; }
	test -s build/signoff/$(DATASHEET_NAME).sim.$*/spec/values.csv
	cp build/signoff/$(DATASHEET_NAME).sim.$*/spec/values.csv $@
	$(call datasheet_source,$*,$(@D)/$*.source)

$(DATASHEET_DATA)/area.txt: build/layout/core.gds datasheet/area.py
	mkdir -p $(@D)
	$(PYTHON_EXE) datasheet/area.py build/layout/core.gds --out $@
