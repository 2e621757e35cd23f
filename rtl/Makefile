# ==============================================================================================
# Makefile                                  Verilated loop control and its unit bench
# ==============================================================================================

ROOT    := ..
BUILD   := $(ROOT)/build/logic
include sources.mk
SOURCES := $(RTL_SOURCES) $(RTL_COSIM)
COSIM   := $(BUILD)/tubil_ctrl_cosim.so
UNIT    := $(BUILD)/tubil_ctrl_unit

# Lock window of the ngspice loop benches, short so that lock comes within about 1 us.
LOOP_LOCK_WINDOW := 32

VERILATOR_FLAGS := --top-module tubil_ctrl_cosim -GLOCK_WINDOW=$(LOOP_LOCK_WINDOW)

.PHONY: all lint test clean

all: $(COSIM)

# ---------------------------------------------------------------------------------------------
# Lint, at the product window and at the loop benches' window
# ---------------------------------------------------------------------------------------------
lint: $(BUILD)/lint.done

$(BUILD)/lint.done: $(SOURCES)
	@mkdir -p $(BUILD)
	verilator --lint-only -Wall --top-module tubil_ctrl_cosim $(SOURCES)
	verilator --lint-only -Wall $(VERILATOR_FLAGS) $(SOURCES)
	touch $@

# ---------------------------------------------------------------------------------------------
# Library for ngspice's d_cosim
# ---------------------------------------------------------------------------------------------
# vlnggen names its library after the first .v file on its command line and finds none among
# .sv files, so it writes a bare ".so"; it runs in its own folder and the result is renamed.
$(COSIM): $(SOURCES) $(BUILD)/lint.done
	rm -rf $(BUILD)/vlnggen
	mkdir -p $(BUILD)/vlnggen
	cd $(BUILD)/vlnggen && ngspice vlnggen -- $(VERILATOR_FLAGS) $(abspath $(SOURCES)) \
	    > vlnggen.log 2>&1 || true
	@test -f $(BUILD)/vlnggen/.so || { cat $(BUILD)/vlnggen/vlnggen.log; exit 1; }
	mv $(BUILD)/vlnggen/.so $@

# ---------------------------------------------------------------------------------------------
# Unit bench
# ---------------------------------------------------------------------------------------------
test: $(UNIT)
	vvp -n $(UNIT)

$(UNIT): $(SOURCES) tests/tubil_ctrl_unit.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(RTL_SOURCES) \
	    tests/tubil_ctrl_unit.sv

clean:
	rm -rf $(BUILD)
