# moltick build, tests and benches

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

include rtl/cosim.mk

.PHONY: all setup test loop loop-full loop-fine loop-n12 timing flow signoff plots layout-plot tables clean

all: cosim

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup cosim
	$(PYTHON) -m pytest -q tests

# the loop bench at CORNER, printing its figures (the two-run form at ss_hot and ff_cold)
loop: setup cosim
	$(SIGNOFF) sim signoff/moltick.toml loop --corner $(CORNER)

# the same at a 2.5 ps step, to check the bench's own step against (two to three times the CPU)
loop-fine: setup cosim
	MOLTICK_STEP_PS=2.5 $(SIGNOFF) sim signoff/moltick.toml loop --corner $(CORNER) --out build/loop-fine/$(CORNER)

# the whole closed loop on transistors at CORNER, where the bench takes the two-run form
loop-full: setup cosim
	MOLTICK_LOOP_FORM=full $(SIGNOFF) sim signoff/moltick.toml loop --corner $(CORNER) --out build/loop-full/$(CORNER)

# the loop at N = 12 with the reference 60 ps behind, so DN acts, and the model's agreement on it
loop-n12: setup cosim
	MOLTICK_DIVIDE=12 MOLTICK_REFERENCE_LEAD_PS=-60 $(SIGNOFF) sim signoff/moltick.toml loop --corner $(CORNER) \
	    --out build/loop-n12/$(CORNER)

# 2 ns of the whole deck at one corner, for the CPU budget
timing: cosim
	MOLTICK_TIMING_NS=2 $(SIGNOFF) sim signoff/moltick.toml loop --corner $(CORNER)

# the logic through the stock ORFS flow, with its timing, power and area
FLOW_RUN ?= build/flow/spec/flow/tt
flow:
	$(SIGNOFF) sim signoff/moltick.toml flow --out build/flow

signoff: cosim
	$(SIGNOFF) run signoff/moltick.toml

# pictures of doc/ from the last 'make signoff' (needs doc/plots/requirements.txt)
RUNS ?= build/signoff/moltick/spec
plots:
	$(PYTHON) doc/plots/lock_transient.py $(RUNS)/loop/tt/loop_cycles.csv \
	    doc/lock_transient.png "Transistor loop at tt, 4.0 GHz, N = 16 (loop bench, schematic)"
	$(PYTHON) doc/plots/tuning_curves.py doc/tuning_curves.png $(foreach corner,tt ss_hot ff_cold,$(corner) $(RUNS)/osc/$(corner)/osc_tuning.csv)
	$(PYTHON) doc/plots/phase_noise.py $(RUNS)/model/tt/phase_noise.csv \
	    doc/phase_noise.png "Phase noise by source at tt, 4.0 GHz, N = 16 (model bench, model)"

# the row and area tables of README.md and doc/datasheet.rst from a run's figures, for example
# make tables RUN=build/signoff/moltick RUN_NAME="clean-clone run of 1234abc (2026-12-21)"
RUN ?= build/signoff/moltick
RUN_NAME ?=
tables:
	$(PYTHON) doc/tables.py --run $(RUN) --name "$(RUN_NAME)"

# picture of the routed logic from the last 'make flow' (needs the klayout module of $PYTHON_EXE)
layout-plot:
	$(PYTHON_EXE) doc/plots/logic_layout.py $(FLOW_RUN)/orfs/results/asap7/moltick_logic/base/6_final.gds \
	    doc/logic_layout.png

clean:
	rm -rf build
