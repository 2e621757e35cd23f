# ==============================================================================================
# Makefile                                      Loop bench driver and its tests
# ==============================================================================================

ROOT     := ../..
BUILD    := $(ROOT)/build/loop
BINARY   := $(ROOT)/build/bin/loop_bench
TESTS    := $(BUILD)/loop_tests

MAKEFLAGS += --no-print-directory

CXX      ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror

LIBRARY_SOURCES := $(filter-out source/main.cpp,$(wildcard source/*.cpp))
LIBRARY_OBJECTS := $(patsubst source/%.cpp,$(BUILD)/%.o,$(LIBRARY_SOURCES))
TEST_SOURCES    := $(wildcard tests/*.cpp)
TEST_OBJECTS    := $(patsubst tests/%.cpp,$(BUILD)/tests/%.o,$(TEST_SOURCES))
HEADERS         := $(wildcard source/*.hpp tests/*.hpp)

.PHONY: all test clean

all: $(BINARY)

$(BINARY): $(BUILD)/main.o $(LIBRARY_OBJECTS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/%.o: source/%.cpp $(HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BUILD)/tests/%.o: tests/%.cpp $(HEADERS)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(TESTS): $(TEST_OBJECTS) $(LIBRARY_OBJECTS)
	$(CXX) $(CXXFLAGS) -o $@ $^

# Tests run from the project root, where their inputs are.
test: $(TESTS) $(BINARY)
	cd $(ROOT) && build/loop/loop_tests

clean:
	rm -rf $(BUILD) $(BINARY)
