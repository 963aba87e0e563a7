SIGNOFF ?= signoff
CONFIG := signoff/haucia.toml

.PHONY: sim test unit signoff tools clean

# whole front end waking at full-scale input, typical corner
sim: tools
	$(SIGNOFF) sim $(CONFIG) wake --corner tt

test: tools unit signoff

unit:
	tclsh tests/trim.test
	tclsh tests/benches.test

signoff:
	$(SIGNOFF) run $(CONFIG)

# tclsh comes from Debian; ngspice, signoff and the kit come with the machine
tools:
	@command -v tclsh >/dev/null || { apt-get update -qq && apt-get install -y -qq tcl; }
	@for tool in tclsh ngspice $(SIGNOFF); do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: PDK_ROOT does not hold sky130A" >&2; exit 1; }

clean:
	rm -rf build
