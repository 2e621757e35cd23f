# ==============================================================================================
# Makefile                                      Build, test and sign off TUBIL from source
# ==============================================================================================

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_RUNS    := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all logic benches test unit signoff loop clean

# ---------------------------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------------------------

all: logic benches

logic:
	$(MAKE) -C rtl

benches:
	$(MAKE) -C model

# ---------------------------------------------------------------------------------------------
# Main job: the whole transistor loop at the typical corner
# ---------------------------------------------------------------------------------------------

loop: all
	signoff sim signoff/tubil.toml loop --corner tt

# ---------------------------------------------------------------------------------------------
# Tests: unit tests, then every sign-off configuration whole
# ---------------------------------------------------------------------------------------------

test: unit signoff

unit: all
	$(MAKE) -C rtl test
	$(MAKE) -C model test

signoff: all
	@status=0; for config in $(SIGNOFF_RUNS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
