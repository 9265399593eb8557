# Badlane
SHELL := bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

GENERATED := build/generated

.PHONY: all netlists update checkerboard sim model bist flow plots pictures crossings ripple-sweep wiring extended unit test signoff pending cpu clean

all: netlists

# Generated netlists and decks, built apart so that sign-off compares them with the committed ones
netlists:
	$(PYTHON) spice/make_array.py netlist --output $(GENERATED)/spice/array.sp
	$(PYTHON) spice/make_badlane.py $(GENERATED)/spice/badlane.sp
	$(PYTHON) spice/make_core.py --output $(GENERATED)/spice/core.sp
	$(PYTHON) benches/make_benches.py --folder $(GENERATED)/benches

# Array layout, drawn by the Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
.PHONY: layout rules
# Each drawn block has its own script, and the core script places the array and its column
# slices from their GDS files, so it comes last.
DRAWN_BLOCKS := array precharge write_driver sense_amp wordline_driver row_decoder core
DRAWN_GDS := $(foreach block,$(DRAWN_BLOCKS),build/gds/$(block).gds)
layout:
	@for block in $(DRAWN_BLOCKS); do \
	  $(LAYOUT_PYTHON) layout/$$block.py --output build/gds/$$block.gds || exit 1; \
	done

# LU.b and the wide-metal spacing rules, measured on every drawn GDS by the project's own script
rules: layout
	@for gds in $(DRAWN_GDS); do \
	  echo "== rules of $$gds"; $(LAYOUT_PYTHON) layout/rules.py $$gds || exit 1; \
	done

# Rewrite the committed netlists and decks after a change to their scripts
update:
	$(PYTHON) spice/make_array.py netlist
	$(PYTHON) spice/make_badlane.py
	$(PYTHON) spice/make_core.py
	$(PYTHON) benches/make_benches.py

# Main job: the checkerboard at one corner (about 20 minutes). The deck prints a line to its log
# every two cycles, and this target passes each one on as it comes.
checkerboard: netlists layout
	@echo "checkerboard at $(CORNER), figures in build/checkerboard/spec/table.md"
	@$(PYTHON) scripts/follow.py --logs 'build/checkerboard/spec/checkerboard/*/run.log' \
	  --prefix 'checkerboard: ' -- $(SIGNOFF) sim signoff/badlane.toml checkerboard --corner $(CORNER) \
	  --out build/checkerboard

# One bench at one corner, e.g. make sim BENCH=read_snm CORNER=sf
sim: netlists layout
	$(SIGNOFF) sim signoff/badlane.toml $(BENCH) --corner $(CORNER)

# Model bench at one corner: block decks, the model in Icarus and a four-cycle read on transistors
model: netlists layout
	$(SIGNOFF) sim signoff/badlane.toml model --corner $(CORNER)

# Self-test controller around the model, and through the OpenROAD flow
bist:
	$(PYTHON) benches/bist.py

flow:
	$(PYTHON) flow/bist_flow.py

# Pictures of the drawn blocks in doc/, from the built GDS
pictures: layout
	$(LAYOUT_PYTHON) layout/plot.py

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

# A write and its read at ss and sf with every extracted wire capacitance times 1.2, because the
# corners' cap keys do not move Magic's wire capacitance (about 10 minutes on 2 cores)
DRAWN_CELLS := array precharge write_driver sense_amp row_decoder wordline_driver
wiring: netlists layout
	@echo "wiring spread: write_read at ss and sf, wire capacitance times 1.2, table in build/wiring/run/spec/table.md"
	@for cell in $(DRAWN_CELLS); do $(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) scripts/scale_wiring.py --factor 1.2 --output build/wiring $(foreach cell,$(DRAWN_CELLS),build/extracted/$(cell).spice)
	$(SIGNOFF) sim sweeps/wiring.toml write_read --corner ss,sf -j 2 --out build/wiring/run

# The full 16-word pattern on the extracted array at ss, in four parts of 16 cycles side by side
# (about 80 minutes on 4 cores). Each deck prints a line to its log every four cycles, and this
# target passes each one on as it comes.
EXTENDED_BENCHES := extended_1 extended_2 extended_3 extended_4
extended: netlists layout
	@echo "extended run: 64 cycles at ss in four parts, about 80 minutes on 4 cores, figures in build/extended/spec/table.md"
	@$(PYTHON) scripts/follow.py --logs 'build/extended/spec/extended_*/ss/run.log' \
	  --prefix 'extended part ' --every 15 -- \
	  $(SIGNOFF) sim sweeps/crossings.toml $(EXTENDED_BENCHES) --corner ss -j 4 --out build/extended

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
