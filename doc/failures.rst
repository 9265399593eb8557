Design failures
===============

Each note gives what failed while the macro was built, its cause and the fix. Figures are
schematic and come from ``signoff sim`` runs of the named bench at the named corner.

Bitcell pull-up leaked too much
-------------------------------

At 0.15/0.18 um the pull-up left the cell at 1.70 nA at ff, 1.32 V and 85 C, too close to the
2.0 nA share once mismatch raises the mean. The pull-up was lengthened to 0.25 um, which gives
1.52 nA and costs about 9 mV of read margin at fs.

Narrow devices leak more than their width suggests
--------------------------------------------------

A 0.15/0.18 um PMOS leaks 0.50 nA at ff, not the 0.2 nA that 1.3 nA/um would give, and a
0.15 um pass gate leaked more than a 0.20 um one (1.61 nA against 1.51 nA for the whole cell).
The pass gate is kept at 0.20 um, and the leakage of the row circuits was taken from
transient runs rather than from per-micron figures.

Second sweep of the butterfly voided
------------------------------------

The second ``dc`` sweep of read_snm failed with a syntax error, because ``$&supply`` named a
vector of the operating-point plot and another plot was current after the first sweep. The
value is now copied into a control variable with ``set`` before the sweeps.

Row decoder leaked 40 nA
------------------------

The row circuits drew 119 nA at ff, 40 nA of it in the decoder, whose PMOS were at the
minimum length although three of four predecoded lines hold them off in standby. Those PMOS
went to L = 0.18 um and the line drivers' PMOS from 0.60 to 0.45 um. The decoder fell to
21.7 nA and the rows with their drivers to 100.6 nA, with the ss wordline delay unchanged.

Wordline driver sized for the real load only
--------------------------------------------

With a 40 fF wordline the driver reaches the far end in 426 ps at ss, over the 0.40 ns budget.
It meets the budget up to about 32 fF. The estimated load was 13 fF, so the driver was first
left as it was. The drawn wordline proved heavier, and the driver was widened (see Drawn array
loads far above the wire estimate).

Precharge released too late
---------------------------

The first PCH_B driver (4 um over 1.6 um, behind 1.5 um stages) turned precharge off 0.34 ns
after the clock at tt, after WLEN had risen and only 0.12 ns ahead of the wordline, because it
drives 48 precharge gates. The NOR and the three stages behind it were widened (final stage
8 um over 3 um). Precharge is now above 90% of the supply 130 ps before the wordline reaches
10% at tt, and 170 ps ahead at ss.

Operating point lost at ss
--------------------------

At ss and 0 C the operating point of the bitline_split bench failed in gmin and source stepping,
and ngspice fell back to a transient operating point that ignored the .ic lines, so the read
cell started in the opposite state. The bench printed a split of -1044 mV. The delay chain of
the sense timer was the cause; a single ``.nodeset`` on the timer's clock input (CLK starts low in
every bench) lets the operating point converge at once. The storage check of every bench now
also fails when a node sits on the other rail from its .ic, not only between the rails.

A net named le
--------------

``wrdata`` stopped with a syntax error on ``v(le)``, because ``le`` is a comparison operator in
ngspice expressions. The latch-enable net is named ``latch_enable``.

Sense enable far too late
-------------------------

With eight delay stages SAE fired 0.41 ns after the wordline at tt and the bitline had swung
1.15 V by then. The cell reads with more than 30 uA at ss and sf, and the light bitline
develops 150 mV within 100 ps of the wordline's 50% point at sf and 42 ps at ff. A timer set for
120 to 150 mV at sf would sit closer to the wordline than the spread between the two paths over
the corners. The chain was cut to four stages, which fires SAE 160 ps after the wordline at sf
and 83 ps at ff, for a nominal split of 280 mV at sf and 300 to 360 mV elsewhere
(bitline_split bench, nominal, all five corners).

Split bench wider than the macro's window
-----------------------------------------

The checkerboard's split at SAE was 12% to 20% below the bitline_split bench's nominal at tt
(211 to 229 mV against 261 mV), while the design review asks for the two to agree within 10%.
Both benches put the wordline's 50% point at the same time after the clock when their supply
is the same, and the bitlines fall at the same rate, so the gap lay in the sense timer: the
bench fired SAE 12 ps later. The bench read on the first clock edge after the operating point,
where the three-high NMOS stacks of the timer start from their DC state; in a running macro
each read follows a falling clock edge 4 ns earlier, and the chain is 12 ps faster. The
supply ripple was tried first and is not the cause: the bench on the rippled supply, at 16
phases of the ripple, gave 255 to 267 mV at tt. The bench now clocks one idle cycle, 1 ns high
and 4 ns low, before its read. Its nominal fell to 223.5 mV at tt and 195.5 mV at sf (``signoff
sim signoff/badlane.toml bitline_split --samples 0``), within 5.2% to 6.2% of the checkerboard's
smallest split at all five corners. A read after a long idle time is the slower, safe case.

Checkerboard stalled at ss and fs
---------------------------------

At ss, 1.08 V and 0 C the checkerboard had run for over 50 CPU-minutes without ending, and at fs
it met its 60-minute limit in a sign-off run. The transient was not the slow part. Its operating
point, with both storage nodes of every cell and output latch held by .ic (340 lines), failed the
direct Newton solve at ss and then crawled through dynamic gmin stepping, and at fs it took
several minutes even when the direct solve worked. A 20 ps transient at ss took 16 s with no
.ic, 88 s with the array's alone and more than 4 minutes with all of them. Two changes fixed it.
The array script now holds q alone with .ic and gives qb as a .nodeset, so that the cell drives
qb itself, and the decks skip the direct solve (``noopiter``). The operating point then takes
about 45 s at ss, fs and tt, and the whole checkerboard about 8 minutes at each corner. The
figures did not move (ss 2.061 ns, 185.4 mV, 380 ps; fs 1.650 ns, 224.9 mV, 306 ps; schematic,
``signoff sim signoff/badlane.toml checkerboard`` at each corner).

The bitline_split bench lost 6 of its 30 samples at ss in the same way. Dynamic gmin stepping,
true gmin stepping and source stepping all failed, and the run ended with no figure. With
``noopiter`` all six converge, and samples that converged before give the same split to the
printed digit (ss samples 1 and 2, tt sample 1).

Sense offset above its sizing aim
---------------------------------

The sense amplifier was sized for an offset sigma of 7.6 mV at tt from the sensitivity of each
device (see the yield budget), under the 9 mV aim and the 12 mV limit. The 30-sample runs gave
9.5 to 11.6 mV over the five corners, which meets the limit and misses the aim everywhere. The
cross-coupled NMOS is the largest term. Without the drain capacitors its sensitivity was 2.5
against 1.4 with them, and a trial with an 8/0.3 um input pair and 6/0.4 um cross-coupled NMOS
gave 9.6 mV at tt for 35% more load on SAE and the bitlines. Neither was kept. The cause lay in
the bench, which fed both inputs through 2 kohm, while a bitline floats at sense time. On
precharged, floating inputs the same sizes give 6.0 to 7.9 mV over the five corners (30 samples,
``signoff sim signoff/badlane.toml sense_offset --samples 30``, schematic), and the sum of every
device's terms explains 98% to 99% of it (yield budget, Sense amplifier). The aim is met without
a change of size.

Bitline capacitance bench printed no figure
-------------------------------------------

The first run of benches/bitline_cap.sp on the stand-in array of tests/cases/bitline_cap_array.sp
printed no capacitance, because ``alter @ibl0[acmag] = 1`` changed the DC value of the current
source and left its AC magnitude at zero, so the line's admittance could not be taken. The bench
now uses ``alter ibl0 acmag = 1``. With the lines under test biased through 1 Mohm, the stand-in
then gave 12.88 fF for a line of 13 fF, because the line beside it was not held at AC ground at
100 MHz. The bias resistors are now 1 kohm, which gives 13.00 fF.

Drawn array loads far above the wire estimate
---------------------------------------------

With the drawn loads, the split fell to 52 to 82 mV at the five corners, where the estimated
loads had given 195 to 271 mV. The estimate had put the array's bitline wire at 3.6 fF and its
wordline wire at 4.5 fF, from a cell pitch of 2.5 by 2.0 um at 0.1 fF/um. The drawn cell is 2.06
by 2.82 um, and its bitlines on Metal2 run beside the VDD and VSS lines of the same layer. The
extraction gives 17.4 fF of wire on BL and 15.0 fF on BLB, for a line of 20.7 fF in all
(``signoff run signoff/array.toml``, extracted), and 23.8 fF on each wordline. The wordline then
rose so slowly that four timer stages fired SAE only 47 to 107 ps after its 50% point.

Two changes fixed it. The wordline driver was widened to 2.2 um NMOS and 5.0/0.18 um PMOS, with
its second stage at 1.0 and 2.0 um. The sense timer went from four to six stages, because a chain
of five inverts the delayed clock and fired SAE before the wordline. On the schematic with the
extracted loads, at the five corners, the wordline's 50% point then lies 368 to 783 ps after the
clock, and SAE 154 to 334 ps after it, for a nominal split of 258 to 368 mV (260 mV at sf). These
figures come from a copy of the bitline_split bench that also measures both edges, nominal, with
the array's extracted wire as capacitors, and the macro's own runs follow in the yield budget. The
wider output PMOS raises the standby leakage at ff from 3.59 to 3.81 nA a bit (``signoff sim
signoff/badlane.toml leakage --corner ff``, extracted array), under the 4 nA limit.

Both paths scale by about 2.1 from ff to ss, so the window from wordline to SAE spreads by 180 ps
over the corners in absolute terms, more than the 154 ps window at ff. That spread is the common
slowing of two MOS delays and moves both edges together. Scaled to the row delay of ff, the window
is 150 to 161 ps at the five corners, so the two paths track within 12 ps, far inside the window.

The wordline delay at ss is 783 ps against the architecture's 0.70 ns for the clock buffer, WLEN,
row gate and driver, and the wordline_delay stretch row prints it at every corner. Read access
stays inside its 4.5 ns limit and the 3.5 ns stretch.

Sense offset input moved in 10 uV steps
---------------------------------------

The sense_offset bench set each precharge level with ``alter vbl dc = $&bl_level``. The
substitution writes six significant digits, so a level near 1.2 V moved in steps of 10 uV. The
row's own bisection ends at 0.3 mV and did not notice, but benches/offset_terms.py, which bisects
to 1.2 uV, returned the nominal offset exactly for 116 of its 238 runs at tt and gave every term
in steps of 4.9 uV (``python3 benches/offset_terms.py --corner tt``, schematic). The bench now
holds both sources at VDD and sets the lower line through a drop source in series (VBLDROP,
VBLBDROP). Six digits of a value no larger than 80 mV resolve the input to 0.1 uV. The 30-sample
sigmas did not move at any corner (``signoff sim signoff/badlane.toml sense_offset --samples 30``,
schematic).

Offset term runs left the latch unresolved at ss
------------------------------------------------

At ss one run of benches/offset_terms.py printed no offset. Its bisection had come within 1 uV
of the balance point, and at 4 ns, the end of the bench's transient, the StrongARM had only just
decided, so the set-reset latch was still between its rails and the bench refused the run. The
script now runs each bisection step to 5.2 ns, still before precharge returns at 5.3 ns. The
row's own bisection stops 0.3 mV from the balance and is not affected.

Offset term wrapper without the kit's instance parameters
---------------------------------------------------------

The copy of the kit's MOS subcircuit that benches/offset_terms.py uses to move one term stopped
every run with ``Undefined parameter [pre_layout]`` while it declared only w, l and the junction
parameters. The kit's parameter library, which the copy includes inside the subcircuit as the kit
does, refers to ng, rfmode and pre_layout. The copy now declares every parameter of the kit's
own subcircuit with its default, and each corner checks that all devices through the copy give
the kit's offset within 0.02 mV.

Operating point lost at ff and low supply
-----------------------------------------

At the crossing ff_low (ff, 1.08 V, 85 C) the write_read deck, the whole macro with the
extracted array, spent its full 30 minutes in dynamic gmin stepping and gave no figure (``make
crossings``). With gmin stepping turned off (``.option gminsteps=0``) the same deck found its
operating point by source stepping within a minute, and the write and read passed with an access
of 1.27 ns. That option does not serve at ss, 1.08 V and 0 C: source stepping fails there, and
so does spice3 gmin stepping (``gminsteps=10``), and the operating point falls back to a slow
transient start. Spice3 gmin stepping also crawled at ff_low. The decks keep dynamic gmin
stepping, which finds the operating point at all five corners of the specification in under a
minute, and the ff_low figures in doc/crossings.rst come from the deck with ``gminsteps=0``.

Extended run far longer than planned
------------------------------------

The full 16-word pattern, 64 cycles and 516 ns at ss on the extracted array, was planned at
about an hour on one core and given a limit of 150 minutes. Its first 8 cycles took 37 minutes
(``make extended``, commit ed20f21, which prints a line every eight cycles), so the whole run
needs about five hours. The transient solves the flat extracted array with its wire capacitors
at a time step of at most 10 ps. The pattern now writes and reads back the checkerboard, and then
its inverse, in blocks of eight rows, and runs as four decks of 16 cycles side by side, one block
each. Each deck starts from the words and the output word that the blocks before it leave, and
checks all 256 cells and the 16 output latches at its start and at its end, so the four runs
together check every step of the whole pattern. The four took 20 to 76 minutes on 4 cores and
passed (``make extended``, commit 2fd8f9f, doc/extended_run.rst).

Split bench blind to the wire between BL and BLB
------------------------------------------------

The first sign-off run with the extracted array in the checkerboard (the CI run of commit
d9d05e4) failed all five split agreement goals. The checkerboard's smallest split was 10% to 19%
below the bitline_split bench's nominal: 255.5 against 306.4 mV at tt, 232.3 against 258.4 at
ss, 297.8 against 367.6 at ff, 213.5 against 260.5 at sf and 261.7 against 312.1 at fs. Each
column's split at each read of that run's tt waveforms, taken with a one-off script that is not
kept, showed no change along the wordline, only between columns that read a 0 and a 1, and reads
with 229 ps from the wordline's 50% point to SAE still split no more than 285 mV. The
extracted array puts 4.185 fF of wire between BL and BLB of every column, where the two run side
by side on Metal2. When one line falls during a read, it pulls its floating partner down through
that capacitor. The bench had given each line its whole wire, as measured by the bitline_cap
bench with the other line held, to ground. It now places 4.19 fF between the two lines and the
rest of each wire to ground. Its nominal split fell to 268.8 mV at tt, 225.5 at ss, 324.5 at ff,
228.5 at sf and 273.9 at fs (``signoff sim signoff/badlane.toml bitline_split --corner
tt,ss,ff,sf,fs --samples 0``, schematic with the drawn array's wire as capacitors). The CI run of
commit 0027283 then put the checkerboard at 0.918 to 1.030 times the bench, and all five goals
passed.

CI over its time aim with the model bench
-----------------------------------------

With the model bench added, CI on a clean clone took 57 minutes (commit ea1dcc6), against an aim
of 30. The model bench's four-cycle read of the whole macro took 1288 s of analysis at ss and
1705 s at fs in ``signoff run signoff/badlane.toml`` on commit be8ce1e, against 370 s at tt,
while the ten-cycle checkerboard took 1079 s at ss in the same run. signoff started the model
bench only after the checkerboard and mismatch runs, about 25 minutes into the run, so its slow
corners ended the run. Two attempts were made. Listing the model bench first in the
configuration did not change when it started (CI run of ea1dcc6). The progress stops of the deck
were taken out in a copy of the ss deck, which then took 1305 s against 1389 s with them, run side
by side, so they are kept. The cause of the slow read at ss and fs is not found, and CI stays
within its 120-minute stop.

CI run time with Sparse
-----------------------

The cause of the slow whole-macro runs was found in ngspice's own counts (``rusage
everything`` in copies of the decks, ``signoff sim`` at ss, schematic periphery with the
extracted array). The model bench's four-cycle read at ss, reltol 1e-4, took 1389 s, against
346 s at reltol 1e-3. The two runs took nearly the same steps: 3780 and 3713 time points, 43
and 0 rejected, 10902 and 10075 Newton iterations. The time went into the factorization, 989 s
against 80 s. Sparse 1.3 had reordered the matrix where a pivot grew small, and its new order
carried 155,228 fill-ins against 29,118, so every later factorization cost twelve times as much.
The "Too many iterations without convergence" line at the first progress stop is ngspice's
message for the pause itself and appears at both tolerances.

The whole-macro decks now solve with KLU (``.option klu``) at the unchanged reltol of 1e-4. The
same read at ss took 244 s with 24,490 fill-ins. Side by side, with the control of the next
note in place, every figure agreed to the last printed digit:

=====================================  ============  ============
Figure                                 Sparse        KLU
=====================================  ============  ============
model read at ss, access (ns)          2.0756        2.0756
model read at ss, split (mV)           248.35        248.35
model read at ss, wordline delay (ps)  782.16        782.16
model read at ss, analysis time (s)    398           283
checkerboard at fs, access (ns)        1.8422        1.8422
checkerboard at fs, split (mV)         261.14        261.14
checkerboard at fs, window to SAE (ps) 240.2         240.2
checkerboard at fs, bit errors         0             0
checkerboard at fs, analysis time (s)  862           605
=====================================  ============  ============

With that control Sparse happened to keep a good order (30,332 fill-ins at ss), which shows that
the slow runs hung on where a reorder fell, not on the tolerance. No tolerance was changed. The
bitline_split bench stays with Sparse, because KLU gave the same split (225.29 mV at ss) in about
the same time (24 s against 22 s).

Write drivers ahead of precharge off
------------------------------------

Measured for the first time, the window from PCH_B at 90% of the supply to WDE at 10% was -69 ps
at tt and -58 ps at ff (checkerboard at reltol 1e-3 in a copy, schematic periphery with the
extracted array). WDE came from ck and WE through four stages, as deep as PCH_B, so the write
drivers pulled a bitline while precharge still conducted. PCH_B now enters the gate that makes
WDE, so WDE can only follow precharge off. The window became 126 ps at tt, 88 ps at ff and
203 ps at ss. Access moved from 1.436 to 1.430 ns and the split from 255.8 to 255.2 mV at tt,
and no bit error appeared.

Write margin measured on one value only
---------------------------------------

The write_margin bench ramped BL on a stored 1 and never wrote the other value through BLB, so
its 30-sample minimum covered one tail of the cell's two write tails. Both ramps now run in one
transient on the same draw, and the bench prints the smaller flip voltage. At ff the BLB side now
sets the least of 30 samples, 531.7 mV against 537.5 mV with BL alone. The nominal fell by 0.3 to
1.0 mV, because the held line now has its own 1 kohm source like the ramped one (``signoff sim
signoff/badlane.toml write_margin --samples 30``, schematic).

No one-size slip of the cell reaches a margin's tail
----------------------------------------------------

A circuit fault was wanted that the model's margins in sigma catch, but the cell stands 12 to 28
sigma from every tail, and a slip that leaves it working does not bring a margin near 5.33 sigma.
Pass gates at 0.40 um (cell ratio 1) left the read lobe at 108.6 mV at ff, 6.5 times its sampled
sigma, and pull-ups at 0.40/0.13 um left the write at 162.9 mV at sf, 7.4 times the BLB side's
sigma (``signoff sim signoff/badlane.toml model_margins`` in patched copies, schematic). The
planted fault aims at the model's leakage instead: pull-ups at the minimum length raise it from
3.75 to 4.14 nA a bit at ff, beyond the specification's 4 nA, while read_snm and write_margin
stay met.

Column blocks at their first DRC
--------------------------------

The precharge's BL and BLB via pads were 0.062 um2, under M1.d's 0.09, and were made 0.44 um
tall. Standing alone, the precharge's VSS via sat 0.025 um from the end of its Metal2 line (M2.c1,
0.05) and moved up. In the write driver the width step between the 1.6 um data device and the
0.8 um enable device was 0.14 um from the data gate (Act.c, 0.23), so the gap between the two gates
of each stack grew to 0.30 um, which also gives each gate contact its poly clearance. Across the
join of precharge and write driver, two VSS vias were 0.14 um apart (V1.b) and the merged VSS
rail needed 0.22 um to the PCH_B bus (M1.e), so one via was dropped and the bus moved up 0.04 um.
The precharge has no VSS port, and its VSS line came out of its own extraction as a floating net,
with BL's 0.41 fF to it counted only in series, so a substrate tie was added under the rail
(``signoff run signoff/precharge.toml`` and ``signoff/write_driver.toml``).

Precharge bench judged its own threshold vectors missing
--------------------------------------------------------

The first precharge_equalise deck left v(VDD) out of its .save, so the vectors that set its swing
check did not exist, and ngspice's ``if`` on them only warned and passed. v(VDD) is saved now. Its
genuine 0.006 mV at ff was then refused as a figure without its unit prefix, and the configuration
lists the figure as printed (``as_printed``).

Sense amplifier offset from one edge strap
------------------------------------------

The first extracted amplifier had a systematic offset of -11, -8 and -16 mV at tt, ss and ff
against 1.5 mV. The substrate tie's VSS strap ran down the right edge beside out_blb and gave it
0.55 fF more than out_bl, and the outputs move the offset by about 24 mV/fF at tt. A strap of the
same shape was drawn beside out_bl. That left +1.0, +0.8 and +1.2 mV, which swapping the depths
of the two cross-coupling lines turned into -1.07, -0.84 and -1.37 mV: the line nearer the inputs
picked up more of their coupling. VSS shield lines above the upper and below the lower crossing
brought it to -0.06, -0.04 and -0.10 mV (a finer bisection than the row's). The capacitor lines
on Metal4, which landed from opposite ends, and a via stack on one side only, gave the drains up
to 0.14 fF of different coupling, so both Metal4 lines run the full height and the stack is
mirrored. BL crossed a second substrate tie that BLB did not, 2.3% more wire, so that tie was
dropped and only its strap kept (1.6%). The planted fault sense_strap_one_side draws that edge
strap on one side only, and the systematic offset row catches it at every corner
(``signoff run signoff/sense_amp.toml``).

Sense amplifiers did not abut
-----------------------------

Placed beside a copy and above its mirrored copy, the amplifier broke NW.f (its lower n-well ended
0.20 um from the next amplifier's substrate tie, against 0.24), its edge straps were 0.08 um apart
across the pair edge, and its edge via stacks clashed with the neighbour's. The n-well now stops
0.24 um short of the edge, the straps run to the edge and merge, and the upper rail reaches the
plate through one via on one edge only. The first core (``signoff run signoff/core.toml --only
drc,lvs``) showed the same breaks before these changes, and passes DRC and LVS after them.

Column slice over its height budget
-----------------------------------

The first drawn amplifier was 17.84 um tall, which put the slice at 2.25 + 3.54 + 2 x 17.84 =
41.47 um against 40 um. Its stacked MIMs set the height, with VSS on the Metal5 plate edge to edge
and TopMetal1 pads for the drains at both ends. Each drain now has its own Metal5 plate and VSS is
one TopMetal1 sheet over both capacitors, which removes the end pads. A Metal4 VSS sheet under the
plates hides the circuits below, which differ between the two halves, so both drains see the same
load. The amplifier is 17.10 um tall and the slice 39.99 um (slice_height_um goal of
signoff/core.toml), with the systematic offset at -0.17 mV and the 30-sample sigma at 6.42 mV at
tt. The odd column's Metal3 now runs under that sheet rather than under the Metal5 plate, and its
slice load rose by 0.6 fF.

Slice load over its budget
--------------------------

The column circuits and slice wire are budgeted at 20 fF a bitline. The core's slice_load bench
takes the core's line less the bare array's, with every other line held at AC ground as the
array's bitline_cap bench holds them, so that coupling to the partner line counts.

1. As drawn, with the odd column's lines crossing the even column's amplifier on Metal3 under the
   Metal5 plate: 21.50 fF on the even column's BL and 24.16 fF on the odd column's at tt, 26.90 fF
   at ff (``signoff run signoff/core.toml``, amplifier 17.84 um tall).
2. With the shorter amplifier, whose Metal3 tracks run under a Metal4 VSS sheet: 21.60 and
   24.77 fF at tt, 27.42 fF at ff (same run after the change).
3. The same blocks on the schematic, with no wire at all: 21.05 fF at tt (``signoff sim
   signoff/core.toml slice_load --schematic``). Most of it is the amplifier's input pair, whose
   1.8 um2 gates couple BL to BLB through the tail, and whose area is set by the offset. No layout
   can go below this figure, and a Metal4 route for the crossing lines is blocked by the
   amplifier's capacitor lines (0.17 um from the tracks against 0.21).

The budget took the blocks at 9.1 fF, where this bench gives 21.05 fF for the same schematics. The row stays unmet in
signoff/pending with its best figure. The load it stands for is simulated: every whole-macro bench
takes the drawn blocks extracted and the crossing's 3.17 fF (BL) and 3.56 fF (BLB) on each odd
column, and the split rows judge the result.

CI over its CPU budget with the drawn column
--------------------------------------------

The first sign-off run with the column blocks extracted (``make signoff`` on commit a22a46f) took
39.5 minutes on 8 cores, and the benches' CPU time added up to about 247 minutes against the 200
that keep CI within its stop on a machine of 2 cores. The extracted amplifiers made every run that
holds 16 of them slower: the bitline_split bench took 86 CPU-minutes over its 155 runs, 33 s a
run. KLU gave it nothing (31.7 against 30.5 s at ss), and a larger time step neither (36.1 s with
at most 20 ps, 30.6 s with 40 ps, and a split 0.6% off), because its time goes into the devices'
evaluation at each Newton iteration. Three changes were made. The bench's idle cycle has a low
phase of 2.5 ns instead of 4 ns and the run stops 1.8 ns after the read's edge instead of 2.5, so a
run simulates 5.8 ns instead of 8.0 (24 to 28 s a run with five side by side); its nominal split
fell by 0.5 to 0.7% (255.98, 215.58, 306.80, 215.73 and 261.51 mV against 257.48, 216.68, 308.51,
217.29 and 263.40 at tt, ss, ff, sf and fs). The model's margins in sigma are judged on the model
bench's own figures, so the margin bench runs at ff alone for its leakage row, which saves four of
its five runs of about 3 minutes. The sense amplifier's configuration no longer samples its
offset sigma, which the macro's sense_offset row samples on the same extracted amplifier at every
corner. The power bench runs three writes and their reads instead of five, 401 s against 642 s at
tt, with 0.37287 against 0.37384 mW (``signoff sim`` of a copy of each deck). CI's table now
counts the planted faults' reruns as well.

Slice load read from a floating supply
--------------------------------------

The slice_load row's 21.05 fF on the schematic and 24.8 fF extracted, and the attempts recorded
under Slice load over its budget, came from a false operating point. In the deck the supply net
was named VDD, and with the parameter line that signoff appends to every run, ngspice put the
core's supply pins on a floating net of its own. That net sat at 0.491 V, and so did every
amplifier's drains and tail and every cell's q and qb. The deck's supply is now named VSUPPLY,
as it is in every deck that starts from an operating point. With the rename, the direct solve of
the core and the bare array failed, and the gmin stepping that followed dropped every .nodeset and
left the cells at their midpoint (0.529 V). The bench therefore measures each line by a transient:
every cell, latch and amplifier node starts from an .ic, each line's bias steps up by 10 mV in its
turn, and the capacitance is the charge through the source over the step. It prints no figure
unless every amplifier's drains and outputs are within 1% of the supply, every tail above the
supply less 0.1 V, and every latch and cell at its rails, before the first step and at the end.
On the schematic it gives 9.13 fF at tt, the architecture's 9.1 fF. The transient first took 10 to
14 CPU-minutes a corner, and took 3.4 CPU-minutes for its three corners in CI once its steps were
packed and solved with KLU (CI's CPU time with the drawn row slice, below). The drawn slice then
gave 17.2 to 17.3 fF, and 19.26 to 19.37 fF once the write driver carried the balance comb below. The array's bitline_cap bench, the leakage bench, the equaliser's bench, the offset bench
and the crossing's offset bench now check the state they assume in the same way. bitline_cap moved
from 20.43 to 20.55 fF at tt once its cells sat at their rails.

Offset bench lost samples near the trip point
---------------------------------------------

A bisection step that landed within microvolts of the trip point left the StrongARM unresolved at
the end of its window, and the sample printed no offset. An unresolved step is now taken as the
trip point, and the interval is closed on it. With the bisection carried to 0.02 mV (15
transients a sample) and the window still ending at 4 ns, 60 of the first 75 samples at ss closed
on an unresolved step 20 to 40 uV from the trip point. The window now runs to 5.2 ns, just before
precharge returns, and a step counts as unresolved when the outputs are still within half a
supply of each other 1 ns before its end. A draw of 300 samples at ss with a seed that CI does not
use (``signoff sim signoff/badlane.toml sense_offset --corner ss --samples 300 --seed 7``) gave a
figure for every sample, with no step closed as unresolved (sigma 4.93 mV, -24.7 to +6.5 mV). The
check that the tail floats near the lines before sense enable first refused every step of the
planted fault sense_pair_from_the_tail, whose larger pair lets the tail float 150 mV under the
lines, so the fault was caught by a missing figure instead of its sigma. The bench now refuses
only a tail below half supply, which an early sense enable would leave.

Sense offset from unequal bitlines
----------------------------------

Once the offset bench carried the drawn line (the extracted array's 20.43 and 18.05 fF and the
extracted precharge and write driver) instead of 37 fF on each side, the amplifier's systematic
offset read -14.7, -12.5 and -17.5 mV at tt, ss and ff against 1.5 mV, and the even amplifier on
the core read -16 to -21 mV. The amplifier's input pair kicks both floating lines down by about
0.4 V while it integrates, and the lighter line falls further, at about 4.6 mV a femtofarad of
difference. In the bitcell, BL's Metal2 track runs 0.26 um from the VSS line and BLB's 0.57 um
from the VDD line, so the array gives BL 2.4 fF more than BLB, and the core's extraction put
20.55 against 17.53 fF of wire on an even column and 26.36 against 24.91 fF on an odd one. An
ideal 3.02 fF added to one even BLB moved its amplifier from -18.35 to -1.14 mV at tt, so balance
alone closes it. The write driver now carries a comb of wire on BLB (three BLB islands on Metal3
and Metal4 between the fingers of a VSS ladder), which both columns take as mirror images and
which the extraction gives the same at every corner. The odd column's two crossing tracks moved
to 3.14 and 3.88 um, so that each runs beside one Metal4 sheet, and column 15's BL, which has no
next pair beside it, got the VSS shapes that pair would bring. The lines are now within 0.07 fF
(even 20.68 and 20.68 fF, odd 27.12 and 27.05 fF), and the systematic offset reads -0.09, -0.95
and +1.34 mV, and the crossing's offset row -0.84, -0.74 and +1.49 mV at tt, ss and ff. What is
left swings with the corner on wire that does not, so it comes from the devices' junctions or the
neighbour's data, which were not looked into further.

Crossing over one side of the even amplifier
--------------------------------------------

The odd column's Metal3 lines ran over the right half of the even amplifier only, where
drain_blb saw 0.25 fF of them against 0.06 fF on drain_bl. The lines now cross on Metal4 over a
Metal3 VSS shield, with a mirror image of the shield under the left half, and the outputs see
nothing of them. The drains see 0.28 fF from each line, except 0.38 fF between odd BLB and
drain_blb, which comes from the drain landing's via stack 0.42 um from the track, where no guard
fits at minimum spacing. A shield carried over the drain's Metal2 strip moved it by 0.0004 fF and
was not kept. The crossing's offset row on the core judges the rest. With the shield and the
balanced tracks, the odd lines carry 27.1 fF of wire each in the core's extraction, against
23.7 fF (BL) and 21.1 fF (BLB) with the Metal3 crossing.

Previous row pulsed by a late address
-------------------------------------

Every input may change until 0.5 ns before the clock edge, and the address latches are open until
the edge. On the drawn row slice, each predecoded line ran the slice's full height on Metal3 at a
0.42 um pitch, with about 29 fF on it and 12 fF to each neighbour. When the address went from row
0 to row 15, HI0 fell beside LO3 as LO3 rose and dragged it back under half supply, and in the
checkerboard's write cycle after a read of the other row, row 0's wordline rose to 103% of the
supply at ss while row 15 was written (``signoff sim`` of the checkerboard at ss). The pattern
rewrites row 0 in its next cycle, so no bit error showed. The checkerboard now saves every wordline
and prints the highest level of any unselected one (row unselected_wordline, at most 10%) and the
time from precharge off to the first wordline (row precharge_off_before_wordline). The decoder
bench moved to every address bit switching at once, and the decoder was resized in four steps,
timed at ss on that bench:

1. NMOS at 0.45 um throughout, the address inverters' PMOS at 0.70 um: 0.916 ns, LO3 still
   dragged back.
2. Each line's track cut to run from its predecoder to its last row only (10 to 22 fF, 7.6 fF
   between neighbours): 0.716 ns.
3. The line drivers' PMOS at 0.13 um instead of 0.18 um: 0.659 ns.
4. The address inverters' PMOS at 1.0 um: 0.589 ns.

The highest unselected wordline is now 1.0% at ss and 1.2% at ff. The decoder's own row asks for
0.46 ns, the shortest time between the latched address moving and WLEN rising (0.467 ns at ss,
from a transient of the control, latches, decoder and drivers run while sizing and not kept), so
at ss the release of the old row (0.483 ns) only just fits and the select of the new one arrives
late. The row stays in signoff/pending with these three attempts. The shorter line PMOS and wider
inverters raised the standby current at ff from 3.80 to 3.94 nA a bit against 4.

Row slice at its first DRC
--------------------------

Finger widths off the 5 nm grid put contacts off the grid, where they read as bars, and the Metal1
around them off the grid too, so contact centres are snapped. Strips ended too close past a Via1
and now run 0.15 um past it. Metal2 at the power stacks and the tie's active and P+ implant were
under their minimum areas. The driver's last stage ends on a drain, which clashed with the
wordline's via, so the wordline's Metal1 runs straight from that drain to the edge. The P+ implant
stopped short of the array's at the left edge, and the output stage's left a gap at the VDD
boundary. An address inverter PMOS of 0.80 um put its implant 0.26 um from the row edge, where the
next row's line driver implant ran to the edge (pSD.b, 0.31 um); it is drawn at 1.0 um.

CI's CPU time with the drawn row slice
--------------------------------------

The extracted row slice made every run that holds it slower. On one run each at tt, with other
runs sharing the machine, the split bench took 40.5 s on the committed design and 44.3 s with the
row slice extracted, and with the decoder and the read row's driver on the schematic instead it
took 25.6 s. The new rows added the slice load (10 to 14 CPU-minutes a corner as first written)
and the crossing's offset (about 4.5 CPU-minutes a corner). These changes were made, each with the
same figures to the last printed digit unless said:

1. The split bench places only the read row's wordline driver and holds the other rows' wordlines
   at VSS: 35.3 s against 44.3 s at tt, 298.21 against 298.24 mV. The model bench's column deck
   follows it.
2. The split bench stops 1.4 ns after the read's edge instead of 1.8 ns, 0.23 ns after the slowest
   sample's SAE, because nothing after SAE is measured.
3. The slice load deck steps each line of the core together with the same line of the bare array,
   which is a separate circuit, and solves with KLU without the direct solve: 47 s at tt against
   minutes, 19.305 fF both ways.
4. The equaliser's, the write driver's and the wordline driver's benches solve with KLU: 22.8
   against 35.6 s, 11.5 against 18.5 s and 26.1 against 33.2 s at ss.

A maximum time step of 50 ps in the whole-macro decks, in place of the 10 ps that the print step
sets, took the checkerboard from 831 to 605 s at tt and from 880 to 610 s at ss, but it moved the
split by 0.58% at tt and 0.84% at ss, the wordline-to-precharge window by 0.57% and the window from
SAE to the wordline by 0.77% at ss. A step of 25 ps at tt gave the same figures as 50 ps. Figures
must stay within 0.5% for such a change to be adopted, so the decks keep their step. KLU gave the
split bench nothing (19.6 against 20.2 s at ss).

The CI run of commit 86faa4f on a clean clone still took 60 minutes on 8 cores, and its table
added up to 308.7 CPU-minutes, against 45 minutes and 200 CPU-minutes. The split bench took 82.6
CPU-minutes over its 155 runs, the checkerboard 76.4 over its five corners (about 15 minutes
each), the model bench 58.7, the offset bench and the planted pair fault 19.4 and 20.5, and the
crossing's offset row 14.7. Both budgets are missed, and the cause named above is the part of the
increase that was measured. The extracted decoder's share of the split bench's time was not
explained: it has 152 devices against 112 on the schematic and no floating net, and its run
still took about a third longer.

Wordline delay at ss
--------------------

The clock edge to the wordline's 50% point is budgeted at 0.70 ns at ss and read 883 ps on the
committed design with the row circuits on the schematic. The row path was resized against the
drawn wordline on a short deck of the kit's clock buffer, the control, the latches, the decoder,
one driver and the extracted array at ss, which gave 775 ps before any change:

1. The two inverter stages between the WLEN gate and the WLEN driver taken out, in the control and
   in its replica of the row path: 665 ps. Precharge still turns off at least 176 ps at ss and
   77 ps at ff before the first wordline reaches 10% (row precharge_off_before_wordline).
2. As 1, with the WLEN driver at 4.0 and 1.6 um and the driver's middle stage at 1.2 and 2.4 um:
   680 ps.
3. As 1, with the middle stage at 1.2 and 2.4 um and the address inverters' NMOS at 0.30 um:
   674 ps.

The first was kept. On the whole macro (the CI run of commit 86faa4f) the stretch row reads 491,
880, 350, 651 and 657 ps at tt, ss, ff, sf and fs, so it is met but at ss. There the decoder's time
from the address adds to the clock's: the ten cycles give 635 to 880 ps, the slowest in the one
write whose address moves 0.5 ns before the edge. The decoder's own row, which asks it to settle
before WLEN rises, is missed at ss (Previous row pulsed by a late address).
