# ==============================================================================================
# Makefile                                      Build, test and sign off TUBIL from source
# ==============================================================================================

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_RUNS    := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
CORNERS         := tt ss ff

# run folder of `signoff sim signoff/tubil.toml BENCH --corner CORNER`
sim_folder = build/signoff/tubil.sim.$(1)/spec/$(1)/$(2)

.PHONY: all logic programs gds plots-layout test unit signoff loop model tables clean

# ---------------------------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------------------------

all: logic programs gds

logic:
	$(MAKE) -C rtl

programs:
	$(MAKE) -C model

# Drawn ILFD; redrawn on every call, about a second
PYTHON_EXE ?= python3

gds:
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/ilfd.py build/gds/ilfd.gds

plots-layout: gds
	$(PYTHON_EXE) doc/plots/ilfd-layout.py build/gds/ilfd.gds doc/plots/ilfd-layout.png

# ---------------------------------------------------------------------------------------------
# Main job: the loop bench at the typical corner
# ---------------------------------------------------------------------------------------------
# signoff sim exits 1 while a row of the bench is not measured yet (the power row needs the
# logic's own power), so the job's status is the bench's own, which the program leaves in its
# run folder. signoff's verdict on each row is printed as it is.
LOOP_RUN := $(call sim_folder,loop,tt)

loop: all
	@echo "loop: bench loop at tt (characterisation, model, preset search, settling and transistor runs)"
	@rm -rf $(LOOP_RUN)
	@signoff sim signoff/tubil.toml loop --corner tt > build/loop-sim.log 2>&1 & simulation=$$!; \
	    tail --pid=$$simulation -n +1 -F $(LOOP_RUN)/command.log 2>/dev/null | grep --line-buffered -v ' = '; \
	    wait $$simulation; \
	    echo; echo "figures of bench loop at tt:"; grep ' = ' $(LOOP_RUN)/command.log | sed 's/^/  /'; \
	    echo; cat build/loop-sim.log; echo; \
	    echo "rows of this bench still on the pending list:"; \
	    grep -E '^tubil:spec:(lock_typical|lock|model_agreement|power) ' signoff/pending | sed 's/^/  /'; \
	    status=$$(cat $(LOOP_RUN)/exit_status 2>/dev/null || echo missing); \
	    if [ "$$status" != 0 ]; then echo "loop: the bench did not finish its runs (status $$status)"; exit 1; fi

# ---------------------------------------------------------------------------------------------
# The loop model alone, on the committed block tables, in seconds
# ---------------------------------------------------------------------------------------------

model: programs
	build/bin/tubil_model run tests/cases/model-tables-tt.txt

# Rewrites the committed block tables from bench model, about 7 CPU-minutes a corner; `make -j3
# tables` runs the corners side by side, each under its own copy of the configuration so that
# their run folders differ.
tables: $(addprefix tables-,$(CORNERS))

tables-%: all
	@mkdir -p build/tables
	cp signoff/tubil.toml build/tables/tables-$*.toml
	signoff sim build/tables/tables-$*.toml model --corner $* > build/tables/tables-$*.log 2>&1; \
	    folder=build/signoff/tables-$*.sim.model/spec/model/$*; \
	    test "$$(cat $$folder/exit_status 2>/dev/null)" = 0 || { cat build/tables/tables-$*.log; echo "tables: bench model failed at $*"; exit 1; }; \
	    { echo "# Written by 'make tables' from bench model at corner $* (schematic); do not edit."; \
	      cat $$folder/tables.txt; } > tests/cases/model-tables-$*.txt

# ---------------------------------------------------------------------------------------------
# Tests: unit tests, then every sign-off configuration whole
# ---------------------------------------------------------------------------------------------

test: unit signoff

unit: all
	$(MAKE) -C rtl test
	$(MAKE) -C model test
	ngspice -b tests/cases/dco-balance.sp > build/dco-balance.log 2>&1 || { cat build/dco-balance.log; exit 1; }
	grep 'dco-balance:' build/dco-balance.log

signoff: all
	@status=0; for config in $(SIGNOFF_RUNS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
