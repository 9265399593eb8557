# Badlane
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

GENERATED := build/generated

.PHONY: all netlists update checkerboard sim unit test signoff pending cpu clean

all: netlists

# Generated netlists and decks, built apart so that sign-off compares them with the committed ones
netlists:
	$(PYTHON) spice/make_array.py netlist --output $(GENERATED)/spice/array.sp
	$(PYTHON) spice/make_badlane.py $(GENERATED)/spice/badlane.sp
	$(PYTHON) benches/make_benches.py --folder $(GENERATED)/benches

# Array layout, drawn by the Python that has the klayout module
LAYOUT_PYTHON ?= $(PYTHON_EXE)
.PHONY: layout
layout:
	$(LAYOUT_PYTHON) layout/array.py --output build/gds/array.gds

# Rewrite the committed netlists and decks after a change to their scripts
update:
	$(PYTHON) spice/make_array.py netlist
	$(PYTHON) spice/make_badlane.py
	$(PYTHON) benches/make_benches.py

# Main job: the checkerboard at one corner
checkerboard: netlists
	$(SIGNOFF) sim signoff/badlane.toml checkerboard --corner $(CORNER)

# One bench at one corner, e.g. make sim BENCH=read_snm CORNER=sf
sim: netlists
	$(SIGNOFF) sim signoff/badlane.toml $(BENCH) --corner $(CORNER)

# Project tests, then sign-off
unit:
	$(PYTHON) scripts/run_tests.py

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; code=$$?; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq 'SIGNOFF (PASS|OPEN)' || status=1; \
	  [ $$code -eq 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

cpu:
	$(PYTHON) scripts/cpu_times.py build/signoff

test: unit
	@mkdir -p build
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	  $(MAKE) --no-print-directory pending cpu; exit $$status

clean:
	rm -rf build
