# AMBIT sequencer build

# Build the d_cosim library the way ngspice's vlnggen script does, with the
# commands written out because vlnggen only names its output after a .v file.
# Usage: make -C rtl    (output in build/rtl/ambit_seq.so)

BUILD     := ../build/rtl
OBJ_DIR   := $(BUILD)/ambit_seq_obj
LIBRARY   := $(BUILD)/ambit_seq.so
TOP       := ambit_seq_cosim
SOURCES   := ambit_seq_cosim.sv ambit_seq.sv ambit_seq_sampler.sv

NGSPICE   ?= $(shell command -v ngspice)
SHIM_DIR  ?= $(abspath $(dir $(NGSPICE))../share/ngspice/scripts/src)
VERILATOR ?= verilator
CXX       ?= g++

VFLAGS := --cc --Mdir $(OBJ_DIR) --prefix Vlng --top-module $(TOP) \
          --no-timing -Wall -CFLAGS -fpic -CFLAGS -I$(SHIM_DIR)

.PHONY: all lint clean

all: $(LIBRARY)

lint:
	$(VERILATOR) --lint-only -Wall --top-module $(TOP) $(SOURCES)

# Check for the ngspice shim sources
$(SHIM_DIR)/verilator_shim.cpp:
	@echo "ngspice Verilator shim not found in $(SHIM_DIR)" >&2
	@false

# Translate to C++ and list the port bits for the shim
$(OBJ_DIR)/ports.stamp: $(SOURCES) $(SHIM_DIR)/verilator_shim.cpp
	@echo "verilating $(TOP)"
	rm -rf $(OBJ_DIR)
	mkdir -p $(OBJ_DIR)
	$(VERILATOR) $(VFLAGS) $(SOURCES)
	echo "/* Generated from Vlng.h by rtl/Makefile */" > $(OBJ_DIR)/inputs.h
	echo "/* Generated from Vlng.h by rtl/Makefile */" > $(OBJ_DIR)/outputs.h
	echo "/* Generated from Vlng.h by rtl/Makefile */" > $(OBJ_DIR)/inouts.h
	sed -n -e 's/.*VL_IN\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(OBJ_DIR)/Vlng.h >> $(OBJ_DIR)/inputs.h
	sed -n -e 's/.*VL_OUT\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(OBJ_DIR)/Vlng.h >> $(OBJ_DIR)/outputs.h
	sed -n -e 's/.*VL_INOUT\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(OBJ_DIR)/Vlng.h >> $(OBJ_DIR)/inouts.h
	grep -q VL_DATA $(OBJ_DIR)/inputs.h
	grep -q VL_DATA $(OBJ_DIR)/outputs.h
	touch $@

# Compile the model with the shim and link the shared object
$(LIBRARY): $(OBJ_DIR)/ports.stamp
	@echo "compiling $(TOP) with the d_cosim shim"
	$(VERILATOR) $(VFLAGS) --build --build-jobs 1 --exe \
	    $(SHIM_DIR)/verilator_main.cpp $(SHIM_DIR)/verilator_shim.cpp $(SOURCES)
	$(CXX) -shared $(OBJ_DIR)/verilator_shim.o $(OBJ_DIR)/verilated.o \
	    $(OBJ_DIR)/verilated_threads.o $(OBJ_DIR)/Vlng__ALL.a -pthread -o $@
	@echo "built $@"

clean:
	rm -rf $(OBJ_DIR) $(LIBRARY)
