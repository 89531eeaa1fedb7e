# ============================================================================
# Makefile  Build, simulate and test clatune
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps sim sweep test pytest signoff clean

all: cosim

include rtl/cosim.mk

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
# Typical-corner benches
# ----------------------------------------------------------------------------
SIM_BENCHES := opamp noise power tuning range hd3

sim: cosim deps
	@for bench in $(SIM_BENCHES); do \
	  $(SIGNOFF) sim signoff/clatune.toml $$bench --corner typ --samples 0 || exit 1; \
	done
	$(PYTHON) tools/plot_step.py build/signoff/clatune.sim.tuning/spec/tuning/typ doc/step_typ.png

# ----------------------------------------------------------------------------
# Every-code sweep, outside CI
# ----------------------------------------------------------------------------
sweep: cosim
	$(PYTHON) tools/sweep.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: cosim deps pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, so a short one shares the cores of the long
# one. Only SIGNOFF PASS and SIGNOFF OPEN let the target pass.
signoff: cosim deps
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	done; wait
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
	exit $$status

clean:
	rm -rf build
