SIGNOFF ?= signoff
PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := signoff/haucia.toml signoff/core.toml
CROSSINGS := slow_high_supply fast_low_supply slow_low_passives fast_high_passives
CROSSING_BENCHES := start stab trimrange wake
WAKE_CROSSINGS = $(shell sed -n 's/^name = "\(.*_vexc[0-9]*\)"$$/\1/p' crossings/wake.toml | paste -sd, -)
WAKE_JOBS ?= 8

.PHONY: sim test unit layout layout-rc signoff crossings wake-crossings plots model-params tools clean

# whole front end waking at full-scale input, typical corner
sim: tools layout
	$(SIGNOFF) sim signoff/haucia.toml wake --corner tt

test: tools unit model-test layout signoff

unit:
	tclsh tests/trim.test
	tclsh tests/benches.test
	tclsh tests/stab.test
	tclsh tests/model.test
	$(PYTHON_EXE) tests/test_matching.py
	$(DATASHEET_PYTHON) datasheet/test_tables.py

# the drawn core, built from its script; never committed
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/conveyor.tcl layout/resistors.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/core.tcl </dev/null >magic.log 2>&1 \
		|| { tail -n 20 magic.log >&2; exit 1; }
	test -s $@

# the core with wire resistance against capacitance only, core bench and gain at tt, outside CI
layout-rc: tools layout
	mkdir -p build/layout-rc
	@for extraction in c rc; do \
		$(SIGNOFF) sim layout/rc.toml core gain --corner tt -D extraction=$$extraction \
			>build/layout-rc/$$extraction.log 2>&1 || { tail -n 20 build/layout-rc/$$extraction.log >&2; exit 1; }; \
		grep -E '^(core|gain) tt:' build/layout-rc/$$extraction.log | sed "s/^/$$extraction: /"; \
	done
	@c=$$(sed -n 's/^gain tt: gain=//p' build/layout-rc/c.log); \
	rc=$$(sed -n 's/^gain tt: gain=//p' build/layout-rc/rc.log); \
	test -n "$$c" -a -n "$$rc" || { echo "no gain in build/layout-rc" >&2; exit 1; }; \
	awk -v c=$$c -v rc=$$rc 'BEGIN { printf "gain with wire resistance against capacitance only: %+.3f%%\n", 100 * (rc / c - 1) }'

signoff:
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: tools layout
	mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			echo "== $$bench at $$corner"; \
			$(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner \
				>build/crossings/$$bench.$$corner.log 2>&1; \
			echo "exit $$?" >>build/crossings/$$bench.$$corner.log; \
			grep -E '^(row|$$bench )|^exit' build/crossings/$$bench.$$corner.log; \
		done; \
	done

# the first wake at every crossing of the supply and temperature ranges with each process and
# both excitations, at both signs and both ends of the trim ranges, outside CI
wake-crossings: tools layout
	@tclsh crossings/corners.tcl | cmp -s - crossings/wake.toml \
		|| { echo "crossings/wake.toml differs from what crossings/corners.tcl writes" >&2; exit 1; }
	mkdir -p build/crossings
	$(SIGNOFF) sim -j $(WAKE_JOBS) crossings/wake.toml wake_ends --corner $(WAKE_CROSSINGS) \
		>build/crossings/wake_ends.log 2>&1 || { tail -n 20 build/crossings/wake_ends.log >&2; exit 1; }
	@grep -E '^wake_ends ' build/crossings/wake_ends.log

# committed pictures, made from the built layout
plots: layout
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core_layout.png

# the typical corner's model parameters, from the model bench's own block runs
model-params: tools layout
	$(SIGNOFF) sim signoff/haucia.toml model --corner tt
	cp build/signoff/haucia.sim.model/spec/model/tt/haucia.params model/haucia_tt.params

# tclsh comes from Debian; ngspice, magic, Icarus, signoff and the kit come with the machine
tools:
	@command -v tclsh >/dev/null || { apt-get update -qq && apt-get install -y -qq tcl; }
	@for tool in tclsh ngspice magic iverilog vvp $(DATASHEET_PYTHON) $(SIGNOFF); do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: PDK_ROOT does not hold sky130A" >&2; exit 1; }

clean:
	rm -rf build

include model/model.mk
include datasheet/datasheet.mk
