SIGNOFF ?= signoff
DATASHEET_PYTHON ?= /usr/bin/python3
VALUES ?= build/signoff/haucia/spec/values.csv
CORE_VALUES ?= build/signoff/core/spec/values.csv
MODEL_PARAMS ?= build/signoff/haucia/spec/model
SWEEPS ?= build/sweeps
DATASHEET_COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)
CURVES_RUN ?= signoff sim of the datasheet decks at commit $(DATASHEET_COMMIT)
SWEEPS_RUN ?= make sweeps at commit $(DATASHEET_COMMIT)

DATASHEET_DATA := build/datasheet
DATASHEET_OUT ?= doc/datasheet
DATASHEET_SOURCES := datasheet/datasheet.toml signoff/haucia.toml signoff/haucia.limits.toml \
	benches/fixture.spice $(wildcard spice/*.spice) build/layout/core.gds
WAKE_TRACES := $(foreach corner,tt slow fast,$(DATASHEET_DATA)/wake_$(corner).dat)
RESPONSES := $(foreach code,0 16 31,$(DATASHEET_DATA)/response_$(code).dat)

.PHONY: datasheet datasheet-inputs datasheet-python datasheet-test

datasheet: datasheet-inputs datasheet-python $(WAKE_TRACES) $(RESPONSES) $(DATASHEET_DATA)/noise_density.dat
	test -d $(SWEEPS) || $(MAKE) -f $(firstword $(MAKEFILE_LIST)) sweeps
	mkdir -p $(DATASHEET_OUT)
	$(DATASHEET_PYTHON) datasheet/tables.py --values $(VALUES) --core-values $(CORE_VALUES) \
		--model-params $(MODEL_PARAMS) --run "$(RUN)" --out $(DATASHEET_OUT)
	$(DATASHEET_PYTHON) datasheet/plots.py --data $(DATASHEET_DATA) --sweeps $(SWEEPS) --values $(VALUES) \
		--run "$(RUN)" --curves-run "$(CURVES_RUN)" --sweeps-run "$(SWEEPS_RUN)" --out $(DATASHEET_OUT)
	@large=$$(find $(DATASHEET_OUT) -name '*.png' -size +100k); \
		test -z "$$large" || { echo "datasheet: pictures over 100 kB: $$large" >&2; exit 1; }

datasheet-inputs:
	@test -n "$(RUN)" || { echo "datasheet: set RUN to the label of the sign-off run that wrote VALUES" >&2; exit 1; }
	@for file in $(VALUES) $(CORE_VALUES); do \
		test -s $$file || { echo "datasheet: missing $$file" >&2; exit 1; }; \
	done

datasheet-python:
	@$(DATASHEET_PYTHON) -c 'import matplotlib' 2>/dev/null \
		|| { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib >/dev/null; }
	@$(DATASHEET_PYTHON) -c 'import matplotlib, tomllib'

datasheet-test:
	$(DATASHEET_PYTHON) datasheet/test_tables.py

# Each signoff sim empties its bench's run folder, so the deck runs are chained one after
# the other, also under make -j.
$(DATASHEET_DATA)/wake_tt.dat: datasheet/wake_trace.sp $(DATASHEET_SOURCES)
$(DATASHEET_DATA)/wake_slow.dat: datasheet/wake_trace.sp $(DATASHEET_SOURCES) | $(DATASHEET_DATA)/wake_tt.dat
$(DATASHEET_DATA)/wake_fast.dat: datasheet/wake_trace.sp $(DATASHEET_SOURCES) | $(DATASHEET_DATA)/wake_slow.dat

$(WAKE_TRACES): $(DATASHEET_DATA)/wake_%.dat:
	mkdir -p $(DATASHEET_DATA)
	$(SIGNOFF) sim datasheet/datasheet.toml wake_trace --corner $* >$(DATASHEET_DATA)/wake_$*.log 2>&1 \
		|| { tail -n 20 $(DATASHEET_DATA)/wake_$*.log >&2; exit 1; }
	cp build/signoff/datasheet.sim.wake_trace/spec/wake_trace/$*/wake_trace.dat $@

$(RESPONSES) &: datasheet/response.sp $(DATASHEET_SOURCES) | $(DATASHEET_DATA)/wake_fast.dat
	$(SIGNOFF) sim datasheet/datasheet.toml response --corner tt >$(DATASHEET_DATA)/response.log 2>&1 \
		|| { tail -n 20 $(DATASHEET_DATA)/response.log >&2; exit 1; }
	cp $(foreach code,0 16 31,build/signoff/datasheet.sim.response/spec/response/tt/response_$(code).dat) $(DATASHEET_DATA)

$(DATASHEET_DATA)/noise_density.dat: datasheet/noise_density.sp $(DATASHEET_SOURCES) | $(RESPONSES)
	$(SIGNOFF) sim datasheet/datasheet.toml noise_density --corner tt >$(DATASHEET_DATA)/noise_density.log 2>&1 \
		|| { tail -n 20 $(DATASHEET_DATA)/noise_density.log >&2; exit 1; }
	cp build/signoff/datasheet.sim.noise_density/spec/noise_density/tt/noise_density.dat $@
