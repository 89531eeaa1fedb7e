# ============================================================================
# cosim.mk  d_cosim library of the pulse generator
# ============================================================================

VERILATOR        ?= verilator
NGSPICE_SCRIPTS  ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts)

COSIM_DIR        := build/cosim
COSIM_OBJ        := $(COSIM_DIR)/obj
COSIM_LIB        := $(COSIM_DIR)/pulsegen_cosim.so
COSIM_TOP        := pulsegen_cosim
COSIM_SOURCES    := rtl/pulsegen_table.sv rtl/pulsegen_cosim.sv rtl/pulsegen.sv
COSIM_SHIM       := $(NGSPICE_SCRIPTS)/src

# The same Verilator and g++ steps as ngspice's vlnggen script. vlnggen itself
# only recognises sources ending in .v and writes into the working directory,
# so its steps are repeated here with the output kept under build/.
COSIM_VERILATE   := $(VERILATOR) --Mdir $(COSIM_OBJ) --prefix Vlng \
                    --top-module $(COSIM_TOP) --CFLAGS -fpic

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_SOURCES) rtl/cosim.mk
	@test -f $(COSIM_SHIM)/verilator_shim.cpp || \
	  { echo "cosim: no verilator_shim.cpp in $(COSIM_SHIM)"; exit 1; }
	rm -rf $(COSIM_OBJ)
	mkdir -p $(COSIM_OBJ)

# C++ model
	$(COSIM_VERILATE) --cc $(COSIM_SOURCES)

# port tables for the shim
	sed -n 's/.*VL_IN\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/outputs.h
	sed -n 's/.*VL_INOUT\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inouts.h
	test -s $(COSIM_OBJ)/inputs.h && test -s $(COSIM_OBJ)/outputs.h

# shim and model objects
	$(COSIM_VERILATE) --CFLAGS -I$(COSIM_SHIM) --build --build-jobs 2 \
	  --cc --exe $(COSIM_SHIM)/verilator_main.cpp $(COSIM_SHIM)/verilator_shim.cpp \
	  $(COSIM_SOURCES)

# shared library
	$(CXX) -shared $(COSIM_OBJ)/verilator_shim.o $(COSIM_OBJ)/verilated.o \
	  $(COSIM_OBJ)/verilated_threads.o $(COSIM_OBJ)/Vlng__ALL.a \
	  -pthread -lpthread -o $@

cosim-clean:
	rm -rf $(COSIM_DIR)
