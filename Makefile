PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup sim test unit signoff layout crossings plots clean

all: test

setup:
	bash .ci/setup

# Modulator at typical on both ranges: the trim, then every DC point and the model at the
# same points. Each run is printed as it ends, with its range; the figures and rows follow.
SIM_RUNS := build/signoff/redzo.sim.modulator/spec/modulator
sim: setup layout
	rm -rf build/signoff/redzo.sim.modulator
	@signoff sim signoff/redzo.toml modulator --corner tt > build/sim.log 2>&1 & job=$$!; \
	tclsh bench/follow.tcl $$job $(SIM_RUNS)/tt_span_40/command.log $(SIM_RUNS)/tt_span_160/command.log; \
	wait $$job; status=$$?; cat build/sim.log; exit $$status

UNIT := tclsh tests/run.tcl && build/venv/bin/python3 -m unittest discover -s tests -p 'test_*.py'
unit:
	$(UNIT)

layout: build/gds/redzo_int1.gds

build/gds/redzo_int1.gds: layout/*.tcl
	mkdir -p build/gds
	$(MAGIC) layout/redzo_int1.tcl > build/gds/redzo_int1.log 2>&1 || { tail -20 build/gds/redzo_int1.log; exit 1; }
	@grep -q '^layout written' build/gds/redzo_int1.log || { tail -20 build/gds/redzo_int1.log; exit 1; }

doc/redzo_int1.png: build/gds/redzo_int1.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

# Each block's shortest bench at the crossings of the specification's ranges; outside CI.
crossings: setup layout
	tclsh bench/crossings.tcl

# Datasheet curves from the typical runs.
plots: setup layout
	signoff sim signoff/redzo.toml ota1 --corner tt
	signoff sim signoff/redzo.toml noise --corner tt --at span=160
	signoff sim signoff/redzo.toml model_sndr --corner tt
	signoff sim signoff/redzo.toml modulator --corner tt --at span=160
	build/venv/bin/python3 doc/plots.py build/signoff doc

signoff: layout
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# The unit tests and the other configurations run beside signoff/redzo.toml, whose jobs
# take most of the run, and their logs are printed after it ends.
MAIN := signoff/redzo.toml
BESIDE := $(filter-out $(MAIN),$(CONFIGS))

# signoff/redzo.toml runs 1.5 jobs a core. signoff starts the modulator jobs first, as its
# rows come, and a job holds its place while it waits on the run pool, which keeps the
# ngspice runs to one a core. At one job a core the offset jobs ran two at a time and the
# last of them ended the rows. At 1.5 every short chain starts early, and on 2 cores the
# longest job comes to about 43 of its 60 minutes by a count of its runs.
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
JOBS := $(shell expr $(CORES) \* 3 / 2)
test: setup layout
	@cat signoff/pending
	@mkdir -p build/beside
	@{ $(UNIT); } > build/beside/unit.log 2>&1 & pids=$$!; \
	for config in $(BESIDE); do \
	    signoff run $$config > build/beside/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run -j $(JOBS) $(MAIN); status=$$?; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in build/beside/unit.log $(patsubst signoff/%.toml,build/beside/%.log,$(BESIDE)); do \
	    echo "==== $$log"; cat $$log; \
	done; \
	exit $$status

clean:
	rm -rf build
