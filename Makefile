# Badlane
SHELL := bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

GENERATED := build/generated

.PHONY: all netlists update checkerboard sim model bist flow plots crossings ripple-sweep extended unit test signoff pending cpu clean

all: netlists

# Generated netlists and decks, built apart so that sign-off compares them with the committed ones
netlists:
	$(PYTHON) spice/make_array.py netlist --output $(GENERATED)/spice/array.sp
	$(PYTHON) spice/make_badlane.py $(GENERATED)/spice/badlane.sp
	$(PYTHON) benches/make_benches.py --folder $(GENERATED)/benches

# Array layout, drawn by the Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
.PHONY: layout rules
layout:
	$(LAYOUT_PYTHON) layout/array.py --output build/gds/array.gds

# LU.b and the wide-metal spacing rules, measured on the drawn array by the project's own script
rules: layout
	$(LAYOUT_PYTHON) layout/rules.py build/gds/array.gds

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

# Model bench at one corner: block decks, the model in Icarus and a four-cycle read on transistors
model: netlists layout
	$(SIGNOFF) sim signoff/badlane.toml model --corner $(CORNER)

# Self-test controller around the model, and through the OpenROAD flow
bist:
	$(PYTHON) benches/bist.py

flow:
	$(PYTHON) flow/bist_flow.py

# Datasheet plots from the last sign-off run
RUN ?= build/signoff/badlane
plots:
	$(PYTHON) doc/plots.py $(RUN)

# Runs outside CI, recorded in doc/crossings.rst, doc/ripple_sweep.rst and doc/extended_run.rst
JOBS ?= 4
CROSSINGS := ss_hot,ff_low,ff_cold,sf_cold,fs_cold,sf_high,fs_high,ss_bcs,ff_wcs
CROSSING_BENCHES := read_snm write_margin sense_offset bitline_split write_read
RIPPLE_PHASES := 0,0.5n,1n,1.5n,2n,2.5n,3n,3.5n

# Each block's shortest bench at the crossings of the ranges, nominal (about 10 minutes on 4 cores)
crossings: netlists layout
	@echo "crossings: $(CROSSING_BENCHES) at $(CROSSINGS), table in build/crossings/spec/table.md"
	$(SIGNOFF) sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# A write and its read at eight phases of the supply ripple, five corners (about 40 minutes on 4 cores)
ripple-sweep: netlists layout
	@echo "ripple sweep: write_read at $(RIPPLE_PHASES), table in build/ripple/spec/table.md"
	$(SIGNOFF) sim sweeps/crossings.toml write_read --corner tt,ss,ff,sf,fs --at ripple_delay=$(RIPPLE_PHASES) -j $(JOBS) --out build/ripple

# The full 16-word pattern on the extracted array at ss, in four parts of 16 cycles side by side
# (about 80 minutes on 4 cores). Each deck prints a line to its log every four cycles, and this
# target passes each one on as it comes.
EXTENDED_BENCHES := extended_1 extended_2 extended_3 extended_4
EXTENDED_LOGS := $(foreach bench,$(EXTENDED_BENCHES),build/extended/spec/$(bench)/ss/run.log)
extended: netlists layout
	@echo "extended run: 64 cycles at ss in four parts, about 80 minutes on 4 cores, figures in build/extended/spec/table.md"
	@rm -rf build/extended
	@mkdir -p build; : > build/extended.printed
	@$(SIGNOFF) sim sweeps/crossings.toml $(EXTENDED_BENCHES) --corner ss -j 4 --out build/extended & pid=$$!; \
	  while kill -0 $$pid 2>/dev/null; do \
	    sleep 15; \
	    cat $(EXTENDED_LOGS) 2>/dev/null | grep '^extended part ' | sort > build/extended.seen || true; \
	    comm -13 build/extended.printed build/extended.seen; \
	    mv build/extended.seen build/extended.printed; \
	  done; \
	  wait $$pid

# Project tests, then sign-off
unit:
	$(PYTHON) scripts/run_tests.py

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; code=$${PIPESTATUS[0]}; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq 'SIGNOFF (PASS|OPEN)' || status=1; \
	  [ $$code -eq 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

cpu:
	$(PYTHON) scripts/cpu_times.py build/signoff

test: unit rules
	@mkdir -p build
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	  $(MAKE) --no-print-directory pending cpu; exit $$status

clean:
	rm -rf build
