# ------------------------------------------------------------------------------
# Makefile  build, run and sign off the LEAP-BOUNCE channel
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOGIC   := logic/conversion_timer.sv logic/bounce_counter.sv logic/bounce_logic.sv

.PHONY: all build logic channel signoff unit test clean

all: build

build: logic

# ------------------------------------------------------------------------------
# Logic for the d_cosim co-simulation
# ------------------------------------------------------------------------------
logic: build/logic/bounce_logic

build/logic/bounce_logic: $(LOGIC)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s bounce_logic -o $@ $(LOGIC)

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

clean:
	rm -rf build
