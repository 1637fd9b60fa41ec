# KUSTRA build and checks

CELLS := kustra_nvc kustra_active_diode kustra_sub_bias kustra_comparator kustra_bias kustra_trim kustra_osc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
PYTHON_EXE ?= python3
SWEEP := $(PYTHON) -m kustra.sweep
CORNER ?= tt

.PHONY: all netlists layout test signoff check sim record sweep piezo plots clean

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
record: netlists layout
	$(PYTHON) -m kustra.trim_table --output doc/records/trim_corners.csv \
	  --codes-output doc/records/trim_codes_tt.csv
	$(SWEEP) reverse_codes --bench reverse --corner ss_cold --at code=5,6,7 \
	  --target record --output doc/records/reverse_ss_cold_codes.csv
	$(SWEEP) quiescent_codes --bench quiescent --corner tt \
	  --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 --target record \
	  --output doc/records/quiescent_tt_codes.csv
	$(SWEEP) search_landing --bench search --corner ss_cold,ff_hot --samples 30 --cores 2 \
	  --target record --output doc/records/search_landing_corners.csv
	$(SWEEP) search_800hz --bench search --corner tt,ss_cold,ff_hot --at freq=800 --samples 0 \
	  --cores 2 --target record --output doc/records/search_800hz.csv
	$(SWEEP) calibration_samples --bench calibration --corner ss_cold,ff_hot --at code=7 --samples 30 \
	  --cores 2 --target record --output doc/records/calibration_samples_corners.csv

# Recorded sweeps, outside CI
CROSSINGS := ss_cold,ff_hot,ff_hot_high_rc,ss_cold_low_rc,sf_cold,sf_hot,fs_cold,fs_hot,ss_hot,ff_cold

sweep: netlists layout
	$(SWEEP) step_pce --bench pce --corner tt --at maxstep=0.5u,0.25u \
	  --output doc/records/step_pce_tt.csv
	$(SWEEP) step_reverse --bench reverse --corner tt --at maxstep=0.2u,0.1u \
	  --output doc/records/step_reverse_tt.csv
	$(SWEEP) loads --bench pce --corner tt --at rload=500,1k,2k,5.5k,15.5k \
	  --output doc/records/loads_tt.csv
	$(SWEEP) quiescent --bench quiescent --corner tt,ss_cold,ff_hot \
	  --output doc/records/quiescent_corners.csv
	$(SWEEP) latch_code1 --bench latch --corner tt,ss_cold,ff_hot --at peak=0,1 --at code=1 \
	  --output doc/records/latch_code1.csv
	$(SWEEP) crossings_pce --config sweeps/crossings.toml --bench pce --corner $(CROSSINGS) \
	  --at freq=800 --at vdd=1.2,1.8 --output doc/records/crossings_pce_800hz.csv
	$(SWEEP) crossings_reverse --config sweeps/crossings.toml --bench reverse --corner $(CROSSINGS) \
	  --at vdd=1.2,1.8 --output doc/records/crossings_reverse.csv
	$(SWEEP) crossings_startup --config sweeps/crossings.toml --bench startup --corner $(CROSSINGS) \
	  --output doc/records/crossings_startup.csv
	$(SWEEP) crossings_bias --config sweeps/crossings.toml --bench bias_startup --corner $(CROSSINGS) \
	  --output doc/records/crossings_bias_startup.csv
	$(SWEEP) crossings_trim --config sweeps/crossings.toml --bench trim --corner $(CROSSINGS) \
	  --samples 0 --output doc/records/crossings_trim.csv
	$(SWEEP) crossings_low_rail --config sweeps/crossings.toml --bench low_rail --corner $(CROSSINGS) \
	  --output doc/records/crossings_low_rail.csv
	$(SWEEP) crossings_osc --config sweeps/crossings.toml --bench osc --corner $(CROSSINGS) \
	  --at rail=0.9,1.8 --cores 2 --output doc/records/crossings_osc.csv
	$(SWEEP) osc_samples_tt --bench osc --corner tt --at rail=0.9,1.8 --samples 30 --cores 2 \
	  --output doc/records/osc_samples_tt.csv
	$(SWEEP) step_pce_12k8 --bench pce --corner tt --at freq=12.8k --at rload=5.5k \
	  --at maxstep=0.5u,0.2u,0.1u --cores 2 --output doc/records/step_pce_12k8_tt.csv
	$(PYTHON) -m kustra.model_sweep --cores 2

# Recorded capacitive-source runs, outside CI
piezo: netlists layout
	$(SWEEP) step_piezo --bench piezo --corner tt --at steps=625,1250 --cores 2 --target piezo \
	  --output doc/records/step_piezo_tt.csv
	$(SWEEP) piezo_grid --config sweeps/piezo.toml --bench piezo --corner tt,ss_cold,ff_hot \
	  --cores 2 --target piezo --output doc/records/piezo_grid.csv
	$(SWEEP) piezo_samples --config sweeps/piezo_samples.toml --bench piezo --corner tt \
	  --samples 30 --cores 2 --target piezo --output doc/records/piezo_samples_tt.csv

# Datasheet plots from a fresh start-up run, the records and the built layouts
DRAWN := kustra_nvc kustra_active_diode kustra_sub_bias kustra_comparator
STARTUP_RUN := build/signoff/kustra.sim.startup/spec/startup/tt_vdd_1.2

plots: netlists layout
	signoff sim signoff/kustra.toml startup --corner tt
	$(PYTHON) doc/plots/startup_plot.py $(STARTUP_RUN)
	$(PYTHON) doc/plots/trim_plot.py
	$(PYTHON) doc/plots/load_plot.py
	$(PYTHON) doc/plots/amplitude_plot.py
	@for cell in $(DRAWN); do \
	  echo "$(PYTHON_EXE) doc/plots/layout_png.py $$cell"; \
	  $(PYTHON_EXE) doc/plots/layout_png.py $$cell || exit 1; \
	done

clean:
	rm -rf build
