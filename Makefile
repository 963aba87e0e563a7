SIGNOFF ?= signoff
CONFIG := signoff/haucia.toml

.PHONY: sim test unit signoff clean

# whole front end waking at full-scale input, typical corner
sim:
	$(SIGNOFF) sim $(CONFIG) wake --corner tt

test: unit signoff

unit:
	tclsh tests/trim.test
	tclsh tests/benches.test

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
