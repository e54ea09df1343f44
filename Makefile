# ------------------------------------------------------------------------------
# Makefile  build, run and sign off the LEAP-BOUNCE channel
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LOGIC   := logic/clock_gate.sv logic/conversion_timer.sv logic/bounce_counter.sv logic/bounce_logic.sv
DRAWN   := int_cap input_stage updown_copy comparator
GDS     := $(DRAWN:%=build/gds/%.gds)
PLOTS   := $(DRAWN:%=doc/layout_%.png)

.PHONY: all build logic routed layout plots matplotlib sheet-plots electrical-table channel signoff unit \
        test crossings crossings-blocks crossings-tables crossings-linearity solver-accuracy model-range model-mismatch model-sweeps clean

all: build

build: logic layout routed

# ------------------------------------------------------------------------------
# Logic for the d_cosim co-simulation
# ------------------------------------------------------------------------------
logic: build/logic/bounce_logic

build/logic/bounce_logic: $(LOGIC)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s bounce_logic -o $@ $(LOGIC)

# ------------------------------------------------------------------------------
# Logic through the stock flow, read by the flow and supply testbenches
# ------------------------------------------------------------------------------
ROUTED := build/flow/results/sky130hd/bounce_logic/base/6_final.odb

routed: $(ROUTED)

$(ROUTED): $(LOGIC) flow/config.mk flow/constraint.sdc flow/flow.py
	$(PYTHON) flow/flow.py route

# ------------------------------------------------------------------------------
# Drawn leaves, built from the script with klayout.db
# ------------------------------------------------------------------------------
layout: $(GDS)

build/gds/%.gds: layout/core.py
	$(PYTHON_EXE) layout/core.py $*

# generated views of the drawn leaves and the datasheet plots, committed in doc/
plots: $(PLOTS) doc/layout_areas.rst sheet-plots

$(PLOTS): doc/layout_%.png: build/gds/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $*

doc/layout_areas.rst: $(GDS) doc/plots/areas.py cells/leap_bounce.sp
	$(PYTHON_EXE) doc/plots/areas.py $@ $(DRAWN)

# ------------------------------------------------------------------------------
# Datasheet plots from their own runs, outside CI
# ------------------------------------------------------------------------------
# Each script runs its testbench with signoff sim at tt, ss_cold and ff_hot,
# two runs at a time, and draws its PNG in doc/. The transfer curve runs the
# model's range sweep and the model testbench, which takes the longest.
matplotlib:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || \
	    $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib

sheet-plots: build matplotlib
	$(PYTHON) doc/plots/turn.py
	$(PYTHON) doc/plots/supply.py
	$(PYTHON) doc/plots/transfer.py

# The electrical table of the datasheet, from the report of a whole signoff
# run in build/signoff/leap_bounce, for example
#   make electrical-table RUN="the CI run on commit abc1234"
electrical-table:
	@test -n "$(RUN)" || { echo "name the run: make electrical-table RUN=\"...\"" >&2; exit 1; }
	$(PYTHON) doc/plots/electrical_table.py --run "$(RUN)"

# ------------------------------------------------------------------------------
# One conversion at 100 nA, typical corner
# ------------------------------------------------------------------------------
channel: build
	signoff sim signoff/leap_bounce.toml channel --corner tt

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------
# Past six ngspice runs at a time this machine's cores slow each other (a
# 100 nA conversion took 78 s of CPU time alone or five at once, 116 s nine at
# once), so the CPU time grows faster than the throughput.
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

signoff: build
	@set -e; for config in $(CONFIGS); do \
	    echo "signoff run -j $(JOBS) $$config"; \
	    signoff run -j $(JOBS) $$config | tee build/signoff-$$(basename $$config .toml).log; \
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
# up to three benches run at once, each run in a folder of its own.
CROSS_BENCHES := startup copy_sweep capacitance integrator_loop comparator_trip \
                 latch_race settle buffer_loop
CROSS_CORNERS := ss_hot ff_low_hot sf_low_cold sf_high_hot fs_low_cold \
                 fs_high_hot ss_passives_low ff_passives_high

# The channel's linearity with the core extracted, at the process crossings
# with both supplies and both temperatures, the passive crossings and the CI
# corners. signoff sim runs the corners of one bench three at a time in its
# own folder.
CROSS_LINEARITY := sf_low_cold sf_low_hot sf_high_cold sf_high_hot \
                   fs_low_cold fs_low_hot fs_high_cold fs_high_hot \
                   ss_passives_low ff_passives_high ff_cold_passives_high \
                   tt ss_cold ff_hot

crossings: crossings-blocks crossings-linearity solver-accuracy

crossings-blocks: build
	@mkdir -p build/crossings/runs
	@echo $(CROSS_BENCHES) | tr ' ' '\n' | xargs -P 3 -I{} sh -c \
	    'for corner in $(CROSS_CORNERS); do \
	        signoff sim benches/crossings/crossings.toml {} --corner $$corner --schematic \
	            --out build/crossings/runs/{}.$$corner \
	            > build/crossings/{}.$$corner.log 2>&1 || echo "{} $$corner: a row missed or the run failed"; \
	     done'
	@grep -h '^row' build/crossings/*.log | sort > build/crossings/rows.txt
	@grep -c 'missed' build/crossings/rows.txt || true

# The tables of the corner crossings document, from the logs above, for example
#   make crossings-tables RUN="commit abc1234"
# BLOCK_RUN names the block runs where they come from an earlier run, and
# BLOCKS_ONLY=1 writes the block table alone after make crossings-blocks.
crossings-tables:
	@test -n "$(RUN)" || { echo "name the run: make crossings-tables RUN=\"...\"" >&2; exit 1; }
	$(PYTHON) doc/plots/crossings_table.py --run "$(RUN)" $(if $(BLOCK_RUN),--block-run "$(BLOCK_RUN)") \
	    $(if $(BLOCKS_ONLY),--blocks-only)

crossings-linearity: build
	@mkdir -p build/crossings
	signoff sim benches/crossings/crossings.toml linearity -j 3 \
	    --corner $(shell echo $(CROSS_LINEARITY) | tr ' ' ',') \
	    --out build/crossings/linearity > build/crossings/linearity.log 2>&1 \
	    || echo "linearity: a row missed or a run failed"
	@grep -h '^row' build/crossings/linearity.log | sort > build/crossings/linearity_rows.txt
	@grep -c 'missed' build/crossings/linearity_rows.txt || true

# ------------------------------------------------------------------------------
# Solver accuracy, outside CI
# ------------------------------------------------------------------------------
# One 1 uA conversion at a crossing corner, at the channel harness's settings
# and again with reltol 1e-4, both at once.
SOLVER_CORNER := ff_cold_passives_high

solver-accuracy: build
	@mkdir -p build/solver
	signoff sim benches/solver/accuracy.toml lone_1u --corner $(SOLVER_CORNER) \
	    --out build/solver/harness > build/solver/harness.log 2>&1 & \
	signoff sim benches/solver/accuracy_reltol.toml lone_1u --corner $(SOLVER_CORNER) \
	    --out build/solver/reltol > build/solver/reltol.log 2>&1; \
	status=$$?; wait $$! || status=1; \
	grep -h "^lone_1u\|^row" build/solver/harness.log build/solver/reltol.log; exit $$status

# ------------------------------------------------------------------------------
# Model sweeps, outside CI
# ------------------------------------------------------------------------------
# Each run extracts the model's parameters from the block decks at its corner
# or mismatch sample, then sweeps the model. Two runs go at once.
MODEL_CORNERS := tt,ss_cold,ff_hot

model-range: build
	@mkdir -p build/model
	set -o pipefail; signoff sim -j 2 --out build/model/range benches/model/sweeps.toml model_range \
	    --corner $(MODEL_CORNERS) | tee build/model/range.log

model-mismatch: build
	@mkdir -p build/model
	set -o pipefail; signoff sim -j 2 --out build/model/mismatch benches/model/sweeps.toml model_mismatch \
	    --corner tt | tee build/model/mismatch.log

model-sweeps: model-range model-mismatch

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Logic bench and the stock flow
# ------------------------------------------------------------------------------
.PHONY: logic-bench flow

logic-bench:
	$(PYTHON) tests/logic/logic_bench.py

flow: routed
	$(PYTHON) flow/flow.py
