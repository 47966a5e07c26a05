# caysel-gain: the project's make targets.
#   make sim        the main job at typical: the chain's gain at every code and the key
#                   figures (signoff sim of the main benches at corner tt)
#   make test       measurement tests, then signoff run on every configuration in signoff/,
#                   then the pending list; fails on a failed test or SIGNOFF FAIL
#   make plots      the datasheet's main curves (doc/*.png) from the last sign-off run
#   make steps-thermo  design review DR7: steps with thermometer-coded selects (recorded
#                   in doc/review.md)
# Every target installs what it imports (numpy, scipy, pytest, matplotlib from PyPI).

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM_BENCHES := steps chain bw hp noise p1db idd
JOBS ?= $(shell nproc)

.PHONY: deps tools sim test pytest signoff steps-thermo plots clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# A check that can't run fails: a missing tool stops here, never skips.
tools:
	@for t in ngspice $(SIGNOFF) $(PYTHON); do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done

sim: deps tools
	$(SIGNOFF) sim signoff/pga.toml $(SIM_BENCHES) --corner tt -j $(JOBS) --out build/sim
	@echo "=== gain at every code, 1 MHz, typical (steps bench)"
	@cat build/sim/spec/steps/tt/post.log
	@echo "=== key figures, typical"
	@cat build/sim/spec/table.md

pytest: deps tools
	$(PYTHON) -m pytest -q tests

signoff: deps tools
	@set -e; for c in $(CONFIGS); do echo "=== signoff run $$c"; $(SIGNOFF) run $$c -j $(JOBS); done

# Runs the tests and every configuration even when one fails, prints the pending list,
# then fails if anything failed (pytest, or signoff's SIGNOFF FAIL / ERROR).
test: deps tools
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for c in $(CONFIGS); do echo "=== signoff run $$c"; $(SIGNOFF) run $$c -j $(JOBS) || status=1; done; \
	echo "=== signoff/pending (figures not met, parts not built yet)"; cat signoff/pending; \
	exit $$status

steps-thermo: deps tools
	$(SIGNOFF) sim signoff/pga.toml steps --corner tt --at thermo=1 --out build/thermo
	@cat build/thermo/spec/steps/tt_thermo_1.0/post.log

plots: deps
	$(PYTHON) -m pga.plots build/signoff/pga doc

clean:
	rm -rf build
