# KUSTRA build and checks

CELLS := nvc active_diode sub_bias comparator bias trim
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
CORNER ?= tt

.PHONY: all netlists layout test signoff check sim record clean

all: netlists layout

# Netlist each leaf cell
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  --tcl 'set top_is_subckt 1' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Draw each layout script's cell
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no layout for $*"; exit 1; }

# Unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# Whole sign-off on every configuration
signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Tests, then sign-off
check: test signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# One bench at one corner, for example: make sim BENCH=pce CORNER=tt
sim: netlists layout
	signoff sim signoff/kustra.toml $(BENCH) --corner $(CORNER)

# Recorded runs over trim codes and corners, outside CI
record: netlists
	$(PYTHON) -m kustra.trim_table --output doc/records/trim_corners.csv
	$(PYTHON) -m kustra.record reverse ss_cold 7 8 9 --output doc/records/reverse_ss_cold_codes.csv
	$(PYTHON) -m kustra.record quiescent tt 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 \
	  --output doc/records/quiescent_tt_codes.csv

clean:
	rm -rf build
