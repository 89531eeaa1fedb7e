# ============================================================================
# Makefile  Build, simulate and test clatune
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim test pytest signoff clean

all: cosim

include rtl/cosim.mk

# ----------------------------------------------------------------------------
# Typical-corner benches
# ----------------------------------------------------------------------------
SIM_BENCHES := opamp noise power tuning range hd3

sim: cosim
	@for bench in $(SIM_BENCHES); do \
	  $(SIGNOFF) sim signoff/clatune.toml $$bench --corner typ || exit 1; \
	done
	$(PYTHON) tools/plot_step.py build/signoff/clatune.sim.tuning/spec/tuning/typ doc/step_typ.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: cosim pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; \
	  status=$$?; cat build/$$(basename $$config .toml).signoff.log; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config: $$verdict (exit $$status)"; exit 1 ;; \
	  esac; \
	done

clean:
	rm -rf build
