# ============================================================================
# model.mk  Builds and runs of the real-number model
# ============================================================================

VERILATOR       ?= verilator
IVERILOG        ?= iverilog
PYTHON          ?= python3

# Parameter overrides as NAME=VALUE words, for example
#   make model MODEL_DIR=build/model_slow MODEL_PARAMS="GM0=1.0e-3 A0=800"
# MODEL_OVERRIDES takes the same as Verilator flags (-GGM0=1.0e-3 -GA0=800).
# Each set needs its own build, because Verilator fixes parameters at compile
# time. A changed set rebuilds the binary in MODEL_DIR.
MODEL_DIR       ?= build/model
MODEL_PARAMS    ?=
MODEL_OVERRIDES ?=
MODEL_SETTINGS  := $(addprefix -G,$(MODEL_PARAMS)) $(MODEL_OVERRIDES)
MODEL_BIN       := $(MODEL_DIR)/Vmodel_tb
MODEL_VVP       := $(MODEL_DIR)/model_tb.vvp
MODEL_STAMP     := $(MODEL_DIR)/params.txt
MODEL_SOURCES   := rtl/pulsegen_table.sv rtl/pulsegen.sv \
                   model/dtgm_model.sv model/integ_model.sv model/clatune_model.sv \
                   model/model_tb.sv

# The model files carry their own timescale. The generator RTL has none, so it
# gets the same one here, which also keeps the TIMESCALEMOD warning away.
MODEL_FLAGS     := --timing --timescale 1ps/1fs --top-module model_tb

# Step run of model-step
MODEL_RANGE     ?= 0
MODEL_CODE      ?= 8
MODEL_STOP      ?= 2.22e-6
MODEL_RECORD    ?= $(MODEL_DIR)/step.txt

.PHONY: model model-icarus model-lint model-step model-sweep model-clean model-force

model: $(MODEL_BIN)

# --------------------------------------------------------------------------
# Build
# --------------------------------------------------------------------------

# The stamp is rewritten only when the parameter set changes.
$(MODEL_STAMP): model-force
	@mkdir -p $(MODEL_DIR)
	@echo '$(MODEL_SETTINGS)' | cmp -s - $@ || echo '$(MODEL_SETTINGS)' > $@

$(MODEL_BIN): $(MODEL_SOURCES) model/model.mk $(MODEL_STAMP)
	rm -rf $(MODEL_DIR)/obj
	$(VERILATOR) --binary $(MODEL_FLAGS) --Mdir $(MODEL_DIR)/obj --build-jobs 2 \
	  $(MODEL_SETTINGS) $(MODEL_SOURCES)
	cp $(MODEL_DIR)/obj/Vmodel_tb $@

# Icarus runs the same testbench about 15 times slower, with the same plusargs
# (vvp -n $(MODEL_VVP) +stimulus=step ...).
model-icarus: $(MODEL_VVP)

$(MODEL_VVP): $(MODEL_SOURCES) model/model.mk $(MODEL_STAMP)
	$(IVERILOG) -g2012 -s model_tb $(addprefix -Pmodel_tb.,$(MODEL_PARAMS) $(MODEL_OVERRIDES:-G%=%)) \
	  -o $@ $(MODEL_SOURCES)

model-lint:
	$(VERILATOR) --lint-only -Wall $(MODEL_FLAGS) $(MODEL_SOURCES)

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

model-step: $(MODEL_BIN)
	$(MODEL_BIN) +stimulus=step +range=$(MODEL_RANGE) +code=$(MODEL_CODE) \
	  +stop=$(MODEL_STOP) +record=$(MODEL_RECORD)

# Every code of both ranges as stepped sines, outside CI
model-sweep:
	$(PYTHON) tools/model_sweep.py $(MODEL_SWEEP_ARGS)

model-clean:
	rm -rf $(MODEL_DIR)
