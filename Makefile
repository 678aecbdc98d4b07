CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup sim test unit signoff lock clean

all: test

setup:
	bash .ci/setup

# Modulator at typical on both ranges: trim, then -0.75, -0.5, +0.5 and +0.75 of full scale.
sim: setup
	signoff sim signoff/redzo.toml function --corner tt
	@grep -h '^run ' build/signoff/redzo.sim.function/spec/function/*/command.log

unit:
	tclsh tests/run.tcl

signoff:
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: setup unit signoff

clean:
	rm -rf build
