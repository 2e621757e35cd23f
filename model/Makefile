# ==============================================================================================
# Makefile                                      TUBIL model program, its benches and tests
# ==============================================================================================

ROOT      := ..
BUILD     ?= $(ROOT)/build/model
BINARY    ?= $(ROOT)/build/bin/tubil_model
TESTS     := $(BUILD)/model_tests
VERILATED := $(BUILD)/verilated

MAKEFLAGS += --no-print-directory
.DEFAULT_GOAL := all

CXX      ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror -Isource -Itests

# ---------------------------------------------------------------------------------------------
# Verilated logic, built from the same RTL as the ngspice library
# ---------------------------------------------------------------------------------------------
include $(ROOT)/rtl/sources.mk

VERILATOR_ROOT    := $(shell verilator --getenv VERILATOR_ROOT)
VERILATED_FLAGS   := -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd -I$(VERILATED)
VERILATED_LIBRARY := $(VERILATED)/Vtubil_ctrl__ALL.a $(VERILATED)/libverilated.a

# SAIF tracing gives the loop bench its logic activity; a model with no window open skips it.
$(VERILATED)/Vtubil_ctrl.h: $(addprefix $(ROOT)/rtl/,$(RTL_SOURCES)) Makefile
	rm -rf $(VERILATED)
	mkdir -p $(VERILATED)
	verilator --cc --build -j 1 -O3 -Wno-fatal --trace-saif --trace-underscore --top-module tubil_ctrl -Mdir $(VERILATED) \
	    -CFLAGS "-std=c++17 -O2" $(abspath $(filter %.sv,$^)) > $(BUILD)/verilator.log 2>&1 \
	    || { cat $(BUILD)/verilator.log; exit 1; }

$(VERILATED_LIBRARY): $(VERILATED)/Vtubil_ctrl.h

# ---------------------------------------------------------------------------------------------
# Program and tests
# ---------------------------------------------------------------------------------------------
# One program, one C++ tree: each subfolder of source/ registers its own subcommands.
LIBRARY_SOURCES := $(filter-out source/main.cpp,$(wildcard source/*.cpp source/*/*.cpp))
LIBRARY_OBJECTS := $(patsubst source/%.cpp,$(BUILD)/%.o,$(LIBRARY_SOURCES))
TEST_SOURCES    := $(wildcard tests/*.cpp tests/*/*.cpp)
TEST_OBJECTS    := $(patsubst tests/%.cpp,$(BUILD)/tests/%.o,$(TEST_SOURCES))
HEADERS         := $(wildcard source/*.hpp source/*/*.hpp tests/*.hpp tests/*/*.hpp)

.PHONY: all test clean

all: $(BINARY)

# Objects, never an archive: the subcommands register themselves from static objects.
$(BINARY): $(BUILD)/main.o $(LIBRARY_OBJECTS) $(VERILATED_LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $(BUILD)/main.o $(LIBRARY_OBJECTS) $(VERILATED_LIBRARY) -pthread

$(BUILD)/%.o: source/%.cpp $(HEADERS) $(VERILATED)/Vtubil_ctrl.h
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(VERILATED_FLAGS) -c -o $@ $<

$(BUILD)/tests/%.o: tests/%.cpp $(HEADERS) $(VERILATED)/Vtubil_ctrl.h
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(VERILATED_FLAGS) -c -o $@ $<

# The tests link every library object but main, so that the subcommands are there too.
$(TESTS): $(TEST_OBJECTS) $(LIBRARY_OBJECTS) $(VERILATED_LIBRARY)
	$(CXX) $(CXXFLAGS) -o $@ $(TEST_OBJECTS) $(LIBRARY_OBJECTS) $(VERILATED_LIBRARY) -pthread

# Tests run from the project root, where their inputs are, with the program under test in
# TUBIL_MODEL.
test: $(TESTS) $(BINARY)
	cd $(ROOT) && TUBIL_MODEL=$(abspath $(BINARY)) $(abspath $(TESTS))

clean:
	rm -rf $(BUILD) $(BINARY)
