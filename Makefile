PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup sim test unit signoff layout crossings plots clean

all: test

setup:
	bash .ci/setup

# Modulator at typical on both ranges: trim, then -0.75, -0.5, +0.5 and +0.75 of full scale.
sim: setup
	signoff sim signoff/redzo.toml function --corner tt
	@grep -h '^run ' build/signoff/redzo.sim.function/spec/function/*/command.log

unit:
	tclsh tests/run.tcl
	build/venv/bin/python3 -m unittest discover -s tests -p 'test_*.py'

layout: build/gds/redzo_int1.gds

build/gds/redzo_int1.gds: layout/*.tcl
	mkdir -p build/gds
	$(MAGIC) layout/redzo_int1.tcl > build/gds/redzo_int1.log 2>&1 || { tail -20 build/gds/redzo_int1.log; exit 1; }
	@grep -q '^layout written' build/gds/redzo_int1.log || { tail -20 build/gds/redzo_int1.log; exit 1; }

doc/redzo_int1.png: build/gds/redzo_int1.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# Each block's shortest bench at the crossings of the specification's ranges; outside CI.
crossings: setup
	tclsh bench/crossings.tcl

# Datasheet curves from the typical runs. The model run goes last: a model run at another
# span would replace the 160 mV run folder that the transfer curve reads.
plots: setup
	signoff sim signoff/redzo.toml ota1 --corner tt
	signoff sim signoff/redzo.toml noise --corner tt --at span=160
	signoff sim signoff/redzo.toml model_sndr --corner tt
	signoff sim signoff/redzo.toml function --corner tt --at span=160
	signoff sim signoff/redzo.toml model --corner tt --at span=160
	build/venv/bin/python3 doc/plots.py build/signoff doc

signoff: layout
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: setup unit signoff

clean:
	rm -rf build
