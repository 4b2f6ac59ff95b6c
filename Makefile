# moltick build, tests and benches

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

-include rtl/cosim.mk

.PHONY: all test loop timing signoff plots clean

all: cosim

test: cosim
	$(PYTHON) -m pytest -q tests

# typical closed loop on transistors, printing its figures
loop: cosim
	$(SIGNOFF) sim signoff/moltick.toml loop --corner $(CORNER)

# 2 ns of the whole deck at one corner, for the CPU budget
timing: cosim
	MOLTICK_TIMING_NS=2 $(SIGNOFF) sim signoff/moltick.toml loop --corner $(CORNER)

signoff: cosim
	$(SIGNOFF) run signoff/moltick.toml

plots:
	$(PYTHON) doc/plots/lock_transient.py build/signoff/moltick.sim.loop/spec/loop/tt/loop_cycles.csv doc/lock_transient.png

clean:
	rm -rf build
