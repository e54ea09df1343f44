# ------------------------------------------------------------------------------
# Makefile  build, run and sign off the LEAP-BOUNCE channel
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOGIC   := logic/conversion_timer.sv logic/bounce_counter.sv logic/bounce_logic.sv
DRAWN   := int_cap input_stage updown_copy comparator
GDS     := $(DRAWN:%=build/gds/%.gds)
PLOTS   := $(DRAWN:%=doc/layout_%.png)

.PHONY: all build logic layout plots channel signoff unit test crossings clean

all: build

build: logic layout

# ------------------------------------------------------------------------------
# Logic for the d_cosim co-simulation
# ------------------------------------------------------------------------------
logic: build/logic/bounce_logic

build/logic/bounce_logic: $(LOGIC)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s bounce_logic -o $@ $(LOGIC)

# ------------------------------------------------------------------------------
# Drawn leaves, built from the script with klayout.db
# ------------------------------------------------------------------------------
layout: $(GDS)

build/gds/%.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py $*

# generated views of the drawn leaves, committed in doc/
plots: $(PLOTS)

$(PLOTS): doc/layout_%.png: build/gds/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $*

# ------------------------------------------------------------------------------
# One conversion at 100 nA, typical corner
# ------------------------------------------------------------------------------
channel: build
	signoff sim signoff/leap_bounce.toml channel --corner tt

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------
signoff: build
	@set -e; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN) '; \
	done
	@echo "signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

test: build signoff unit

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------
# Each block's shortest testbench at the crossing corners of
# benches/crossings/crossings.toml, on the schematic. One bench runs its corners in turn, and
# up to three benches run at once, because one bench's runs share a folder.
CROSS_BENCHES := startup copy_sweep capacitance integrator_loop comparator_trip \
                 latch_race settle buffer_loop
CROSS_CORNERS := ss_hot ff_low_hot sf_low_cold sf_high_hot fs_low_cold \
                 fs_high_hot ss_passives_low ff_passives_high

crossings: build
	@mkdir -p build/crossings
	@echo $(CROSS_BENCHES) | tr ' ' '\n' | xargs -P 3 -I{} sh -c \
	    'for corner in $(CROSS_CORNERS); do \
	        signoff sim benches/crossings/crossings.toml {} --corner $$corner --schematic \
	            > build/crossings/{}.$$corner.log 2>&1 || echo "{} $$corner: a row missed or the run failed"; \
	     done'
	@grep -h '^row' build/crossings/*.log | sort > build/crossings/rows.txt
	@grep -c 'missed' build/crossings/rows.txt || true

clean:
	rm -rf build
