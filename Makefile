# ============================================================================
# Makefile  Build, simulate and test clatune
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps sim typical figures tracking table sweep compare crossed layout extract gen flow plots test pytest signoff clean

all: cosim

include rtl/cosim.mk
include model/model.mk

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
DEPS_STAMP := build/deps.stamp

deps: $(DEPS_STAMP)

$(DEPS_STAMP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p build
	@touch $@

# ----------------------------------------------------------------------------
# Typical-corner runs
# ----------------------------------------------------------------------------
# make sim is the step at n = 8 alone, a few minutes. make typical runs every
# bench of the specification's rows at typical, one after another.
SIM_RUN      := build/sim
TYPICAL_RUN  := build/typical
TYPICAL_BENCHES := opamp noise power tuning range hd3

sim: cosim deps extract
	$(SIGNOFF) sim signoff/clatune.toml step8 --corner typ --samples 0 --out $(SIM_RUN)
	$(PYTHON) tools/plot_step.py $(SIM_RUN)/spec/step8/typ build/step8_typ.png

typical: cosim deps extract
	@for bench in $(TYPICAL_BENCHES); do \
	  $(SIGNOFF) sim signoff/clatune.toml $$bench --corner typ --samples 0 --out $(TYPICAL_RUN)/$$bench || exit 1; \
	done
	$(PYTHON) tools/plot_step.py $(TYPICAL_RUN)/tuning/spec/tuning/typ build/step_typ.png

# ----------------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------------
KLAYOUT      ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/dtgm.gds

build/layout/dtgm.gds: layout/dtgm.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/dtgm.py -rd out=$@

# The filter benches simulate the extraction with its fingers merged back
# into multi-finger devices, because ngspice evaluates every finger.
extract: build/extracted/dtgm.merged.spice

build/extracted/dtgm.merged.spice: build/layout/dtgm.gds tools/merge_fingers.py
	$(SIGNOFF) extract signoff/dtgm.toml dtgm
	$(PYTHON) tools/merge_fingers.py build/extracted/dtgm.spice $@

doc/dtgm_layout.png: layout/dtgm.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/dtgm.py -rd out=build/layout/dtgm.gds -rd png=$@

# ----------------------------------------------------------------------------
# Block figures, measured tracking and the window table made from them
# ----------------------------------------------------------------------------
# The table meets its target poles with the typical corner's block figures,
# then centres codes 4 to 14 between the corners where the tracking stands
# furthest apart, from their block figures and every code's step measured
# there with the table of the time.
FIGURES_RUN   := build/figures
TRACKING_RUN  := build/tracking
TABLE_CORNERS := slow_cold fast_cold
AT_slow_cold  := --corner slow_cold --at temp=-40 --at vdd=1.08 --at vddd=1.08
AT_fast_cold  := --corner fast_hot --at temp=-40 --at vdd=1.32 --at vddd=1.32

# Each record is copied whatever the rows of its run read, and a run that
# wrote none makes the copy fail.
figures: cosim deps extract
	-$(SIGNOFF) sim signoff/clatune.toml model --corner typ --out $(FIGURES_RUN)/typ
	-$(SIGNOFF) sim signoff/clatune.toml model $(AT_slow_cold) --samples 0 --out $(FIGURES_RUN)/slow_cold
	-$(SIGNOFF) sim signoff/clatune.toml model $(AT_fast_cold) --samples 0 --out $(FIGURES_RUN)/fast_cold
	cp $(FIGURES_RUN)/typ/spec/model/typ/figures.txt doc/block_figures_typ.txt
	cp $(FIGURES_RUN)/slow_cold/spec/model/*/figures.txt doc/block_figures_slow_cold.txt
	cp $(FIGURES_RUN)/fast_cold/spec/model/*/figures.txt doc/block_figures_fast_cold.txt

tracking: cosim deps extract
	-$(SIGNOFF) sim signoff/clatune.toml codes $(AT_slow_cold) --samples 0 --out $(TRACKING_RUN)/slow_cold
	-$(SIGNOFF) sim signoff/clatune.toml codes $(AT_fast_cold) --samples 0 --out $(TRACKING_RUN)/fast_cold
	cp $(TRACKING_RUN)/slow_cold/spec/codes/*/tracking.txt doc/tracking_slow_cold.txt
	cp $(TRACKING_RUN)/fast_cold/spec/codes/*/tracking.txt doc/tracking_fast_cold.txt

table: deps
	cd python && $(PYTHON) -m clatune_meas.table --figures ../doc/block_figures_typ.txt --damping --fit-passes 2 \
	  $(foreach corner,$(TABLE_CORNERS),--corner ../doc/block_figures_$(corner).txt ../doc/tracking_$(corner).txt) \
	  --write ../rtl/pulsegen_table.sv

# ----------------------------------------------------------------------------
# Every-code sweep, outside CI
# ----------------------------------------------------------------------------
sweep: cosim deps extract
	$(PYTHON) tools/sweep.py

# Model steps against the transistor steps of every code, from the last make
# sweep and make model-sweep
compare: deps
	$(PYTHON) tools/compare_sweeps.py

# ----------------------------------------------------------------------------
# Crossed corners, outside CI
# ----------------------------------------------------------------------------
CROSSED_CORNERS := ss_cold_fastrc ff_hot_lowv_slowrc ff_cold_slowrc
CROSSED_BENCHES := clkdrv opamp cell hd3 step15

# One corner a process, each running its benches in turn.
crossed: cosim deps extract
	@mkdir -p build/crossed
	@for corner in $(CROSSED_CORNERS); do \
	  ( for bench in $(CROSSED_BENCHES); do \
	      $(SIGNOFF) sim signoff/crossed/crossed.toml $$bench --corner $$corner \
	        --out build/crossed/$$bench.$$corner > build/crossed/$$bench.$$corner.log 2>&1 \
	        || echo "crossed: $$bench at $$corner failed" >> build/crossed/$$bench.$$corner.log; \
	    done ) & \
	done; wait
	@cat build/crossed/*.log
	@! grep -q "^crossed: .* failed" build/crossed/*.log

# ----------------------------------------------------------------------------
# Generator's benches and flow
# ----------------------------------------------------------------------------
gen:
	bash tb/run_gen.sh

flow:
	bash flow/run.sh

# ----------------------------------------------------------------------------
# Datasheet plots from the last make signoff
# ----------------------------------------------------------------------------
plots: deps
	$(PYTHON) tools/plot_datasheet.py --run build/signoff/clatune/spec --out doc
	$(PYTHON) tools/plot_step.py build/signoff/clatune/spec/tuning/typ doc/step_typ.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: cosim deps pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

# The filter's configuration takes every core but one, and the others run one
# after another on that core, so that no run waits for a core and the CPU time
# stays that of the runs alone. Only SIGNOFF PASS and SIGNOFF OPEN let the
# target pass.
CORES         ?= $(shell nproc)
LONG_CONFIG   := signoff/clatune.toml
SHORT_CONFIGS := $(filter-out $(LONG_CONFIG),$(CONFIGS))

signoff: cosim deps extract
	@mkdir -p build
	@long=$$(( $(CORES) > 2 ? $(CORES) - 1 : 1 )); \
	$(SIGNOFF) run $(LONG_CONFIG) -j $$long > build/$$(basename $(LONG_CONFIG) .toml).signoff.log 2>&1 & \
	( for config in $(SHORT_CONFIGS); do \
	    $(SIGNOFF) run $$config -j 1 > build/$$(basename $$config .toml).signoff.log 2>&1; \
	  done ) & \
	wait
	@status=0; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  cat $$log; \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config: $$verdict"; status=1 ;; \
	  esac; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	echo "minutes of each run, by bench:"; $(PYTHON) tools/run_times.py build/signoff || status=1; \
	exit $$status

clean:
	rm -rf build
