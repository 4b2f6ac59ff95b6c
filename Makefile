# moltick build, tests and benches

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

include rtl/cosim.mk

.PHONY: all setup test loop timing signoff plots clean

all: cosim

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test: setup cosim
	$(PYTHON) -m pytest -q tests

# typical closed loop on transistors, printing its figures
loop: setup cosim
	$(SIGNOFF) sim signoff/moltick.toml loop --corner $(CORNER)

# 2 ns of the whole deck at one corner, for the CPU budget
timing: cosim
	MOLTICK_TIMING_NS=2 $(SIGNOFF) sim signoff/moltick.toml loop --corner $(CORNER)

signoff: cosim
	$(SIGNOFF) run signoff/moltick.toml

# lock transient from the last 'make loop' (needs doc/plots/requirements.txt)
plots:
	$(PYTHON) doc/plots/lock_transient.py build/signoff/moltick.sim.loop/spec/loop/tt/loop_cycles.csv \
	    doc/lock_transient.png "Transistor loop at tt, 4.0 GHz, N = 16 (loop bench, schematic)"

clean:
	rm -rf build
