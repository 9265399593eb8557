# Badlane

Badlane is a 256-bit single-port 6T SRAM macro, 16 words of 16 bits, for the flow-state and
lookup tables of a packet-switch chip. It is built on IHP SG13G2 from sg13_lv devices, runs from
1.2 V and is clocked at 125 MHz. Every analog block is a hand-written SPICE subcircuit for ngspice.
The bitcell, the sense amplifier and the sense timer are sized from a yield budget, in which
Pelgrom's law turns device area into a mismatch allowance for each cell and each column
(doc/yield_budget.rst).

```
 CLK ──► control ──┬─ PCH_B ────────────► precharge ×16 ─┐
 RE,WE ─► latch ─► │─ WLEN ─┐                             │ BL/BLB[15:0]
 A[3:0] ► latch ─► row_decoder ─► wordline_driver ×16 ─WL─► array 16×16 + dummy ring
 D[15:0] ► latch ──┴─ WDE ────────► write_driver ×16 ────┤
                   └─ sense_timer ─ SAE ─► sense_amp ×16 ─┴─► Q[15:0]
```

## Design

A read is launched by the rising clock edge. The input latches close, the row decoder and a
wordline driver raise one of the 16 wordlines, and the selected cells pull one line of each
bitline pair down from its precharge. The sense timer delays the clock through six stages
whose delay follows the NMOS, as the cell's read current does, and fires SAE on all 16 StrongARM
sense amplifiers. Their set-reset latches hold Q until the next read. Precharge and the latch
enable come from a replica of the wordline path, so the wordline is off before precharge turns
on in every cycle. The yield budget (doc/yield_budget.rst) gives the reasons for the sizes.

The macro contains no feedback amplifier and no self-biased block. The sense amplifier is a
clocked latch that is reset while SAE is low, every other block is static CMOS logic, and no
node is biased by a reference, so there is no loop whose stability or start-up needs a check.
The dummy ring of 68 cells around the array is unpowered (its VDD at VSS), and its n-well is tied
to VNW at VDD.

## Results

The datasheet (doc/datasheet.rst) gives every figure at every corner. The table below follows it,
with the value at tt and the worst corner. The figures come from the CI run of commit 86faa4f on a
clean clone, which runs `signoff run` on every configuration in signoff/ (reports in
build/signoff/NAME/report.json, corner tables in build/signoff/NAME/spec/). Mismatch rows take 30
fixed-seed samples at each corner. The netlist column says what was simulated. "extracted" means
the drawn array, the drawn precharge, write driver and sense amplifier of every column and the
drawn row decoder and wordline drivers, each extracted from its layout, with the control, timer
and latches on the schematic; the sign-off command prints these rows as met on the schematic,
because those are not drawn yet. "schematic" means transistor netlists alone, and "model" the
timed SystemVerilog model with parameters that its bench measured at the same corner. The drawn
wiring is typical at every corner.

| figure | limit | tt | worst | netlist | bench |
|---|---|---|---|---|---|
| read access, clock edge to last Q (ns) | at most 4.5, stretch 3.5 | 1.53 | 2.41 at ss | extracted | checkerboard |
| bit errors, checkerboard on the rippled supply, every row read twice | 0 | 0 | 0 at every corner | extracted | checkerboard |
| model access against a four-cycle read on transistors (%) | at most 15 | 2.8 | 3.5 at ss | model, extracted | model |
| bitline split at SAE, smallest of the pattern (mV) | at least 120 at sf | 292.3 | 224.1 at sf | extracted | checkerboard |
| checkerboard split over the bench's nominal | 0.9 to 1.1 | 0.980 | 0.919 at ff | extracted | checkerboard, bitline_split |
| SAE after the wordline's 50% point, shortest window (ps) | at least 0 | 239 | 185 at ff | extracted | checkerboard |
| wordline below 10% before precharge turns on, PCH_B below 90% (ps) | at least 0 | 185 | 126 at ff | extracted | checkerboard |
| precharge off, PCH_B above 90%, before WDE reaches 10% (ps) | at least 0 | 128 | 89 at ff | extracted | checkerboard |
| precharge off before the first wordline reaches 10% (ps) | own row, at least 0 | 108 | 77 at ff | extracted | checkerboard |
| highest unselected wordline (% of the supply) | own row, at most 10 | 0.94 | 1.07 at sf | extracted | checkerboard |
| clock edge to the wordline's 50% point, slowest row (ps) | stretch, at most 700 | 491 | 880 at ss, missed at ss | extracted | checkerboard |
| supply power, 125 MHz, reads and writes alternating (mW) | at most 0.8 | 0.387 | tt only | extracted | power |
| standby leakage at ff, 1.32 V, 85 C (nA a bit) | at most 4 | ff only | 3.94 at ff | extracted | leakage |
| read static noise margin, least of 30 samples (mV) | at least 90 | 193.6 | 137.7 at ff | schematic | read_snm |
| write margin, nominal (mV) | at least 150 | 440 | 316 at ss | schematic | write_margin |
| write margin, least of 30 samples, writes of 0 and 1 (mV) | at least 150 | 392.1 | 266.8 at ss | schematic | write_margin |
| bitline split at SAE, least of 30 samples (mV) | at least 80 | 267.2 | 204.6 at ss | extracted | bitline_split |
| sense offset sigma, 30 samples (mV) | at most 12 | 4.54 | 5.58 at ff | extracted | sense_offset |
| read, write and sense margins (sigma) | stretch, at least 5; own rows 5.33, 5.33, 4.5 | 15.9, 20.8, 19.3 | 12.0 read at ff, 14.4 write at ss, 14.2 sense at ss | model | model |
| model leakage at ff (nA a bit) | own row, at most 4 | ff only | 3.87 at ff | model | model_margins |
| model sigma over the 30-sample sigma, read lobes and write | 0.6 to 1.4 | 0.87, 1.10, 0.99 | 0.86 (read, q low, ff) to 1.16 (read, q high, ss) | model | model, read_snm, write_margin |
| bitline capacitance of the array (fF) | at most 25 | 20.55 | 20.69 at ss | extracted array alone | bitline_cap (array.toml) |
| precharge: BL and BLB apart at the end of the macro's low phase at ss (mV) | at most 10 | 0.000 | 0.007 at ff | extracted | precharge_equalise (precharge.toml) |
| write driver: WDE to BL below 10% (ns) | at most 1 | 0.199 | 0.313 at ss | extracted | write_pulldown (write_driver.toml) |
| sense amplifier: systematic offset on the drawn line (mV) | at most 1.5 in magnitude | -0.09 | +1.34 at ff | extracted | sense_offset (sense_amp.toml) |
| wordline driver: ROW_B to WL, 50% to 50% (ns) | own row, at most 0.30 | 0.173 | 0.262 at ss | extracted | wordline_rise (wordline_driver.toml) |
| row decoder: address to row line, every bit moving (ns) | own row, at most 0.46 | 0.370 | 0.589 at ss, missed | extracted | decoder_delay (row_decoder.toml) |
| column slice: circuits and wire on a bitline (fF) | own budget, at most 20 | 19.31 | 19.37 at ff | extracted core | slice_load (core.toml) |
| even amplifier's offset on the core, odd column reading (mV) | own row, at most 1.5 in magnitude | -0.84 | +1.49 at ff | extracted core | crossing_offset (core.toml) |
| column slice height (um) | own budget, at most 40 | 39.99 | | drawn core | core.toml |
| self-test: runs that end wrong, unknown outputs in reset | 0, 0 | 0, 0 | no corner | model | bist |
| self-test controller: setup and hold slack (ns), route violations | at least 0, 0 | 1.690, 0.106, 0 | slow and fast corners, 5% derate | sg13g2_stdcell, routed | bist_flow |

The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C), ff (1.32 V, 85 C), sf and fs (1.08 V, 85 C).
The configurations of the drawn blocks judge their own rows at tt, ss and ff only. The decoder's
row is missed at ss and stands in signoff/pending. With the row slice on the schematic the split
bench's nominal at tt was 4.7% higher (doc/datasheet.rst, Timing). The yield budget
(doc/yield_budget.rst) compares the bitline split with the sense offset at each corner,
doc/model.rst the model with the transistors, and doc/crossings.rst, doc/ripple_sweep.rst and
doc/extended_run.rst hold the runs outside CI, which were not rerun with the row slice drawn.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, rising edge starts a cycle, 8 ns period |
| RE | in | read enable, sampled at the rising edge |
| WE | in | write enable, sampled at the rising edge; with RE also high the cycle is a write |
| A0..A3 | in | word address, A0 is the least significant bit |
| D0..D15 | in | write data |
| Q0..Q15 | out | read data, held until the next read |
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |

Every input must be stable from 0.5 ns before to 0.5 ns after the rising clock edge (setup and
hold at the pin). The input latches are transparent while the clock is low and close shortly
after the rising edge, so a controller must not change an input within the hold time. With
neither RE nor WE, the cycle is idle: no wordline rises and no sense happens.

## Use

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and matplotlib, a
Python with the klayout module (`$PYTHON_EXE`, or `pip install klayout`) for the layout scripts,
Icarus Verilog 13 for the model and the controller, OpenROAD-flow-scripts under `$FLOW_HOME` with
Yosys, OpenROAD and KLayout for the controller's flow, and the sign-off command `signoff`, which
the project needs and does not contain. Only a `signoff run`
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is
listed in signoff/pending.

| command | what it runs | time |
|---|---|---|
| `make layout` | draws every block and the core into build/gds/ | seconds |
| `make rules` | the project's own check of LU.b and the wide-metal spacing rules on every drawn GDS | seconds |
| `make pictures` | the layout pictures in doc/ from the built GDS | seconds |
| `make checkerboard` | the checkerboard pattern at tt (CORNER=ss for another), access time and bit errors; prints a line every two cycles | 14 to 16 minutes |
| `make model CORNER=ss` | the model bench at one corner: block decks, the model in Icarus and a four-cycle read on transistors | 10 to 12 minutes |
| `make bist` | the self-test controller around the model, its planted memory faults and its reset test | seconds |
| `make flow` | the self-test controller through the kit's OpenROAD flow, timed at the slow and fast corners | about 2 minutes |
| `make plots RUN=build/signoff/badlane` | the datasheet's plots from a sign-off run's folder | seconds |
| `make sim BENCH=read_snm CORNER=sf` | one bench at one corner while designing | 1 to 10 minutes |
| `make test` | the unit tests, the rules, `signoff run` on each configuration in signoff/, the pending list and each bench's CPU time | about 60 minutes on 8 cores |
| `make crossings` | each block's shortest bench at the crossings of the ranges (doc/crossings.rst) | about 30 minutes on 4 cores |
| `make wiring` | a write and its read at ss and sf with every extracted wire capacitance times 1.2 (doc/crossings.rst) | about 20 minutes on 2 cores |
| `make ripple-sweep` | a write and its read at eight phases of the supply ripple, five corners (doc/ripple_sweep.rst) | about an hour on 4 cores |
| `make extended` | the full 16-word pattern on the extracted array at ss, in four parts side by side (doc/extended_run.rst) | about 80 minutes on 4 cores |

The long jobs print each run as it ends, and `signoff run` prints each check as it ends. Each
part of the extended run is a single transient of 16 cycles, so its deck also prints a line to
its log every four cycles, and `make extended` passes each line on as it comes, as `make
checkerboard` does with its deck's line every two cycles. After a change to spice/make_array.py,
spice/make_core.py, spice/make_badlane.py or benches/make_benches.py, run `make update` and commit
the regenerated files with the script.

## Layout

The array, the column slice below it and the row slice to its left are drawn, each block by its
own klayout.db script that writes build/gds/.

| block | script | size (um) | configuration and its own row |
|---|---|---|---|
| array with its dummy ring | layout/array.py | 38.28 by 55.32 | signoff/array.toml, bitline capacitance |
| precharge, one column | layout/precharge.py | 2.06 by 2.25 | signoff/precharge.toml, equalisation at the end of the low phase |
| write driver, one column | layout/write_driver.py | 2.06 by 3.54 | signoff/write_driver.toml, BL pull-down time |
| sense amplifier, one column | layout/sense_amp.py | 4.12 by 17.10 | signoff/sense_amp.toml, systematic offset on the drawn line |
| wordline driver, one row | layout/wordline_driver.py | 6.91 by 2.82 | signoff/wordline_driver.toml, rise into the extracted wordline |
| row decoder, predecoders and 16 row gates | layout/row_decoder.py | 19.66 by 54.80, the whole slice | signoff/row_decoder.toml, address to row line |
| core: the array, 16 column slices and the row slice | layout/core.py | 57.94 by 95.31 | signoff/core.toml, DRC and LVS as one cell, slice load on a bitline, the even amplifier's offset with the odd column reading |

layout/array.py places the bitcell 16 by 16 with mirroring, so that neighbours share contacts and
wells, and adds the dummy ring and the substrate and well ties. The column slice continues each
bitline pair straight down on Metal2: the precharge, the write driver and the sense amplifiers of
a pair of columns sit one above the other under the pair, the odd column's blocks mirrored. The
amplifiers are 4.12 um wide, so the even column's amplifier sits above the odd column's, and the
odd column's BL and BLB cross the upper amplifier on Metal4, over a Metal3 VSS shield that is
mirrored under both halves of the amplifier. In the bitcell BL runs closer to a supply line than
BLB does, so the drawn BL carries about 3 fF more than BLB, and the amplifier's kickback turned
that into 12 to 18 mV of offset. The write driver therefore carries a comb of wire on BLB that
balances the two lines within 0.1 fF in both columns of a pair. Each matched pair of the amplifier
is drawn as mirror images about the cell's centre line, sharing a source, with poly dummies at
both edges, and its two MIM drain capacitors are stacked over it. Mirroring cancels gradients and
the random terms of the kit's mismatch model; it does not cover effects that depend on the
direction of the current through a device, such as source and drain asymmetry, nor the one
substrate tie in the cell's top corner.

The row slice is 19.66 um wide. One wordline driver a row sits against the array's left edge, its
output on Metal1 meeting the row's joined wordline bands, and the decoder's row gate sits beside
it. The slice follows the array's row positions, so the tie row between rows 7 and 8 lies between
drivers 7 and 8, and the slice's supply tracks on Metal3 tie into the straps of all three tie
rows. The two predecoders sit in the rows of the slice, and each of their eight lines runs on
Metal3 only from its predecoder to its last row, so that neighbouring lines couple little.
layout/core.py reads the blocks' GDS files, places them by abutment and ties the two rows of
amplifiers to SAE, VDD and VSS on Metal2 straps beside column 0. layout/plot.py draws the pictures
in doc/ from the built GDS (`make pictures`).

The control, the sense timer and the input latches are not drawn yet. They are simulated as
schematics, with 0.1 fF/um of estimated wire on their routes to the array and the slices. The
drawn wiring is extracted for capacitance only, and its capacitance is typical at every corner:
the corners' res and cap keys select the kit's resistor and capacitor models but do not move
Magic's wire capacitance. `make wiring` runs a write and its read at ss and sf with every
extracted wire capacitance times 1.2 (doc/crossings.rst).

![core](doc/core_layout.png)

![row slice](doc/row_slice_layout.png)

## Layout of the project

| folder | content |
|---|---|
| spice/ | one block a file; array.sp, core.sp and badlane.sp are typed out by their scripts |
| model/ | the timed SystemVerilog model and its four-cycle testbench |
| rtl/ | the March C- self-test controller |
| flow/ | the controller's OpenROAD flow, constraints and timing script |
| benches/ | ngspice testbenches, the deck writer and the waveform measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | one drawing script a block, the core's placement, the pictures and the rule script |
| sweeps/ | the configuration of the runs outside CI |
| doc/ | datasheet and its plot script, model, self-test controller and flow, yield budget, design review, design failures, crossings, ripple sweep, extended run |
