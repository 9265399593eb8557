Timed model
===========

The timed model is the digital view of Badlane. It is a behavioural SystemVerilog module
(model/badlane.sv) with the macro's pins, its 16 words of storage and its read access, for
simulations of the chip's logic and for the self-test controller's bench. It takes no figure of
its own. The access time and the yield come from a parameter file that holds the block delays,
currents and margins measured on transistors at one corner, and the model turns them into a delay
of Q and a failure rate with the equations below. The model bench writes such a file at every
corner from the block benches.

You compile it with Icarus 13 and run it with the parameter file as a plusarg::

    iverilog -g2012 -o build/work/model_sv/model_tb.vvp model/badlane.sv model/model_tb.sv
    vvp -n build/work/model_sv/model_tb.vvp +params=tests/cases/model_round.params

At time 0 the model reads the file and prints one line for the corner and one line
``model: name = value`` for each derived figure, in the order of the equations. Any fault in the
file stops the simulation with ``$fatal``, and vvp then exits with status 1.

Pins
----

The ports keep the macro's names, with the address and the data as buses.

========  =========  ==========================================================================
Pin       Direction  Behaviour in the model
========  =========  ==========================================================================
CLK       in         each rising edge starts a cycle
RE        in         read enable, taken at the rising edge
WE        in         write enable, taken at the rising edge, and a write also when RE is high
A[3:0]    in         word address, A[0] is the least significant bit
D[15:0]   in         write data
Q[15:0]   out        read data, changes only at the access time after a read's edge
VDD, VSS  supply     must be 1 and 0 at every rising edge
========  =========  ==========================================================================

Cycles
------

Each rising edge of CLK takes RE, WE, A and D and runs one cycle.

====  ====  =====  ===========================================  ====================================
RE    WE    Cycle  Storage                                      Q
====  ====  =====  ===========================================  ====================================
1     0     read   unchanged                                    word A, access_ns after the edge
any   1     write  D is stored in word A at the edge            held
0     0     idle   unchanged                                    held
====  ====  =====  ===========================================  ====================================

Q holds its old value until the read's access time has passed, and then changes once. Each read
returns the word as it was at its own edge, even when the access time is longer than a clock
period and reads overlap. The delay is rounded to 1 ps by the model's timescale.

The storage and Q power up unknown. A read of a word that has not been written returns X, and Q
stays X until the first read of a written word.

Every write to the storage goes through the task ``store``, whose body is the single statement
``words[address] = data;``, and the storage is read only through the array ``words``. The
self-test bench makes faulty copies of the model by replacing that statement, so keep it exactly
as it is when you change the model.

Timing checks
-------------

Every input must be stable from 0.5 ns before to 0.5 ns after each rising edge of CLK. The
model records the time of the last change of RE, WE, A and D and checks it at every edge (setup)
and at every change of the input (hold). A change exactly 0.5 ns from the edge is accepted.

A violation prints a line such as ``model: hold violation on A at 28.200 ns`` and has these
effects:

* Q goes X at once, at the edge for a setup violation and at the late change for a hold
  violation. A read launched by that edge is dropped, so Q stays X until the next good read.
* The input that was violated is taken as X for the cycle.
* If the cycle may write (WE is not known to be 0), the addressed word becomes X, and every word
  becomes X when A is not known.

An X or Z on RE, WE, A or D at an edge has the same effect as a setup violation on that input.
Note that this holds in read and idle cycles too, so an unknown D in a read gives an unknown Q
although the storage is kept. If VDD is not 1 or VSS is not 0 at an edge, Q and all 16 words go
X.

Parameters
----------

The parameter file holds one ``name value`` pair on each line. A ``#`` starts a comment, and
blank lines are allowed. Every key in the table is required. The model stops with ``$fatal`` on a
missing file, a missing, repeated or unknown key, a line that is not exactly a name and a value,
and a value that is not a plain decimal number (a unit such as ``0.5ns`` is refused). The corner
must be a name of letters, digits and underscores.

=======================  ==================================================  ====  ===============
Key                      Meaning                                             Unit  Measured by
=======================  ==================================================  ====  ===============
corner                   name of the corner, for the report                        corner
vdd_v                    supply of the corner                                V     corner
row_ns                   clock edge to the wordline's 50% point              ns    row path
sae_ns                   clock edge to SAE's 50% point                       ns    sense timer
read_current_ua          cell read current, averaged from the wordline's     uA    column
                         50% point to SAE's
read_current_sigma_pct   one sigma of the read current from the cell's       %     cell margins
                         devices, wordline and bitline at VDD
bitline_ff               bitline capacitance that the cell discharges        fF    column
resolve_ns               SAE's 50% point to the amplifier's decision, with   ns    amplifier
                         resolve_split_mv at its input
resolve_split_mv         input split at which resolve_ns was taken           mV    amplifier
resolve_tau_ns           growth of the resolve time per e-fold smaller       ns    amplifier
                         split
output_ns                amplifier decision to Q's 50% point into its load   ns    amplifier
snm_low_mv               read SNM lobe with q low, nominal                   mV    cell margins
snm_low_sigma_mv         one sigma of that lobe                              mV    cell margins
snm_high_mv              read SNM lobe with q high, nominal                  mV    cell margins
snm_high_sigma_mv        one sigma of that lobe                              mV    cell margins
write_mv                 write flip voltage of the side with the smaller     mV    cell margins
                         margin in sigma, nominal
write_sigma_mv           one sigma of that side's flip voltage               mV    cell margins
offset_sigma_mv          one sigma of the sense amplifier's input offset     mV    amplifier
cell_leak_na             standby current of one cell                         nA    standby blocks
column_leak_na           standby current of one column (precharge, write     nA    standby blocks
                         driver, sense amplifier)
periphery_leak_na        standby current of the rest (input latches,         nA    standby blocks
                         control, timer, decoder, 16 wordline drivers)
=======================  ==================================================  ====  ===============

The read current, the bitline capacitance, resolve_split_mv and the three margin sigmas must be
positive, and read_current_sigma_pct and offset_sigma_mv must not both be 0, so that no equation
divides by zero. The model also stops when the access time comes out at 0 or less.

Equations
---------

The model derives its figures in this order, with tail(x) the one-sided tail of the normal
distribution beyond x sigma::

    window_ns          = sae_ns - row_ns
    split_mv           = read_current_ua * window_ns / bitline_ff * 1000
    resolve_at         = resolve_ns + resolve_tau_ns * ln(resolve_split_mv / split_mv)
    access_ns          = row_ns + window_ns + resolve_at + output_ns
    read_low_sigma     = snm_low_mv / snm_low_sigma_mv
    read_high_sigma    = snm_high_mv / snm_high_sigma_mv
    read_margin_sigma  = min(read_low_sigma, read_high_sigma)
    write_margin_sigma = write_mv / write_sigma_mv
    split_sigma_mv     = split_mv * read_current_sigma_pct / 100
    sense_margin_sigma = split_mv / sqrt(split_sigma_mv^2 + offset_sigma_mv^2)
    tail(x)            = erfc(x / sqrt(2)) / 2
    cell_failure       = tail(read_low_sigma) + tail(read_high_sigma) + 2 * tail(write_margin_sigma)
    column_failure     = tail(sense_margin_sigma)
    yield_pct          = 100 * (1 - cell_failure)^256 * (1 - column_failure)^16
    leakage_na_per_bit = (256 * cell_leak_na + 16 * column_leak_na + periphery_leak_na) / 256

The window must be positive, or the model stops, because SAE would fire before the wordline
rises. The split follows from a constant current into the bitline over the window (1 uA for 1 ns
into 1 fF is 1 V). The resolve time resolve_at is the one at this split, and it grows as the
split shrinks. It is printed as resolve_ns. The access time is the sum of the stages, and Q changes this long after the edge.

A cell fails in four ways, as in the yield budget (Yield split). The model bench measures the
write of both values, and the parameter file carries the side with the smaller margin in sigma.
Its tail counts twice, once for each value, so the write's share of cell_failure is at least the
sum of the two tails and equals it when the two sides are alike, as they are on the schematic. A
column fails when the offset exceeds the split.

Icarus has no erfc, so the model uses the fit of Numerical Recipes in C, section 6.2, whose error
relative to erfc stays below 1.2e-7 everywhere. A fit with only an absolute bound would not do,
because the tail at 5 sigma is itself 2.9e-7. The failure rates are printed with an exponent and
the yield with eight digits.

Tests
-----

The unit tests compile the model with small testbenches in Icarus and check the access time
against a hand-worked stage sum, the sign of the resolve term, Q through write and idle cycles, a
read with WE also high, the unknown states at power-up and after a supply fault, setup and hold
violations and unknown inputs, the read margin with either lobe the smaller, the tail, the yield
and the leakage, each fault of the parameter file, and the failure of model_tb on a stuck bit, on
a store that does nothing and on a Q that comes too late. Their parameter files contain made-up
round numbers. You run them with::

    python3 -m unittest tests/test_model_sv.py

The last run of that command passed all 23 tests in under a second. With
tests/cases/model_round.params the model prints an access of 1.33069 ns (the stage sum
0.5 + 0.2 + 0.230685 + 0.4 ns), and model_tb measures 1.3310 ns on both reads.

The model bench's own measurements are tested by tests/test_model_bench.py (``python3 -m unittest
tests/test_model_bench.py``, 42 tests in under a second). Among them, the amplifier's devices are
found by their nets in tests/cases/sense_amp_extracted.spice, a hand-made extraction with devices
in two fingers, drain and source in either order, shorted dummies, MIM capacitors, wire
capacitors and a continuation line. The same devices must come out with the lines in reverse
order, the schematic must give each device under its own name, and a missing device or fingers of
unequal length must fail. The write's two sides are tested with either one the smaller, and the
smaller of two normal figures against known answers.

Model bench
-----------

The model bench (``model`` in signoff/badlane.toml) measures the parameters on transistors at
each corner, runs the model with them in Icarus, and compares the model's access time with a read
of the whole macro at the same corner. It is one command, ``python3 benches/model.py``, which
signoff runs once a corner with the corner's models and cells. Every block is a transistor
netlist, and the array in the whole-macro read is the extracted one. A corner takes about 10
minutes at tt and ff and about 30 minutes at ss and fs, most of it in the whole-macro read. The
bench prints a line as each step starts, and it stops with a non-zero exit when a simulation
fails, a measurement cannot be read or a storage node is off its rail.

==========================  ============================================  =========================
Deck                        Circuit                                       Parameters
==========================  ============================================  =========================
column                      the bitline_split bench's reduced macro:      row_ns, sae_ns,
                            latches, control, timer, decoder, wordline    read_current_ua,
                            drivers with a full row, column 0 with its    bitline_ff
                            18 cells, precharge, write driver and all
                            16 sense amplifiers on SAE, one idle cycle
                            and a read of row 0
cell_read                   one cell, wordline and bitlines at VDD, the   snm_low_mv, snm_high_mv
                            read_snm bench's butterfly and the read       and their sigmas,
                            current, once nominal and once for each       read_current_sigma_pct
                            moved term
cell_write                  one cell, the write_margin bench's two        write_mv, write_sigma_mv
                            200 ns ramps (BL on a stored 1, then BLB on
                            the stored 0), nominal and for each moved
                            term
amplifier                   the sense_offset bench's circuit, timed at    resolve_ns,
                            200 and 50 mV, and its offset found by        resolve_split_mv,
                            bisection, nominal and for each moved term    resolve_tau_ns,
                                                                          output_ns, offset_sigma_mv
standby                     one cell, one column's circuits and the       cell_leak_na,
                            whole periphery on their own supplies, clock  column_leak_na,
                            and inputs low, current averaged from 10 to   periphery_leak_na
                            30 ns
model_read                  the whole macro on a quiet supply, four       transistor access
                            cycles (benches/model_read.sp)
==========================  ============================================  =========================

The column deck takes the read current from a 0 V source in series with the read cell's bitline
pin, averaged from the wordline's 50% point to SAE's. The bitline capacitance is the charge that
the cell drew over that window divided by the split at SAE, so it also holds the part of the wire
that couples BL to BLB. The model's split therefore equals the deck's at the corner, and the
model carries it to other windows and read currents.

Each sigma is the sensitivity sum of the yield budget (Margin sigma), taken at the corner. Every
device of the cell is moved in turn by plus and minus one sigma of each of the kit's four mismatch
terms, read from the kit's mismatch library, and half the difference of the two margins is the
device's share. The threshold is moved through the device's delvto, the mobility through its
factuo, and W and L by their spreads, all with ``alter`` on the kit's own device, so that the
netlist is the one signoff supplies. The margin's sigma is the root sum of squares of the 24
shares. The amplifier's offset is moved by one sigma of each term of one device of each mirrored
pair up to the output inverters (XMIN1, XMN1, XMP1, XMR1, XMR3, XMB1N and XMB1P), and its variance
counts twice for the pair. The yield budget (Sense amplifier) shows that the mirror moves the
offset by the same amount with the opposite sign, and that the devices after the output inverters,
the tail and the capacitors add less than 0.3% of the variance.

The write deck ramps BL on a stored 1 and then BLB on the stored 0 in one transient, as the
write_margin bench does, so each move gives a flip voltage on each side. Each side has its own
24 shares and its own sigma, and the bench prints both (write_bl_mv, write_blb_mv and their
sigmas). The model takes the side whose nominal over sigma is smaller. The bench also prints
write_min_sigma_mv, the sigma of the smaller of the two flip voltages, which is what the
write_margin bench's samples measure. It follows from the two sides' nominals and sigmas and
from the sigma of their difference, which is the root sum of squares of the differences of the
two sides' shares, by the standard result for the smaller of two correlated normal variables. On
the nominal cell the two sides are equal, and the pass gate of the written side sets most of each
side's sigma, so the smaller flip voltage spreads about 10% less than either side.

The amplifier's devices are found by their nets, so that the deck runs on the schematic and on
Magic's extraction alike. An extraction renames the devices X0, X1 and so on, gives ad, pd, as
and ps before w and l, may draw a device as parallel fingers and adds shorted dummies. For each
device the bench takes every instance of the same kind with the same gate net and the same two
channel nets, in either order, and groups them into one device whose W is the sum of the fingers.
An instance whose drain and source are one net is a dummy and is left out. Every finger of a
device moves together by one sigma of the whole device, W times L, so that threshold and mobility
move by the same amount on each finger, L by 2 nm on each, and W by 4 nm in all, shared by the
fingers' widths. The bench stops when a device has no instance or its fingers differ in length.
The net names follow the schematic (drain_bl, out_bl, sense_bl and so on) in both netlists.

The margins bench was run once at tt on the amplifier's extraction as it stood
(build/extracted/sense_amp.spice, tail in two fingers), in a copy of the working tree whose
configuration gave the amplifier its layout key (run folder build/model/trial/out_X). It found the
seven devices as X15, X19, X31, X25, X21, X11 and X1, and gave an offset sigma of 6.10 mV and a
nominal offset of -0.06 mV, against 6.55 mV and 0 mV on the schematic.

The model's read and write sigmas stand for the 30-sample mismatch runs of read_snm and
write_margin only while they agree. For each corner the configuration holds the sampled sigma of
each read lobe and of the smaller flip voltage, and the model's (write_min_sigma_mv for the
write), as stretch rows, and a goal keeps each ratio of model to sampled sigma between 0.6 and
1.4.

Note that the five agreement goals of one figure share one draw set. The sign-off command draws
the same seeds at every corner, so the 30 samples of one row at five corners are one draw moved
through five corners, not five independent draws. A draw that happens to spread wide or narrow
moves all five ratios the same way, and the five goals together are little stronger than one. A
run outside CI with ``--samples 300 --seed N`` draws another set.

The figures below come from ``signoff sim signoff/badlane.toml model --corner tt,ss,ff,sf,fs -j 5
--out build/work/model5`` on commit be8ce1e, and the sampled sigmas from the yield budget
(Results). ``signoff run signoff/badlane.toml`` on the same commit gave the same figures. Every figure is from transistors: the whole-macro read with the extracted array, the
block decks on the schematic.

======  ======  ======  =======  =======  =======  ========  ========  =======
Corner  Row     SAE     Read     Bitline  Split    Resolve   Output    Offset
        (ns)    (ns)    (uA)     (fF)     (mV)     (ns)      (ns)      sigma
                                                                       (mV)
======  ======  ======  =======  =======  =======  ========  ========  =======
tt      0.502   0.706   47.66    36.17    268.8    0.274     0.369     6.55
ss      0.783   1.117   25.53    37.86    225.5    0.446     0.583     5.86
ff      0.369   0.522   69.98    33.18    324.5    0.200     0.277     7.86
sf      0.637   0.916   29.42    35.90    228.5    0.379     0.464     6.36
fs      0.639   0.908   36.84    36.22    273.9    0.323     0.479     6.76
======  ======  ======  =======  =======  =======  ========  ========  =======

======  ========  ==========  ==========  ==================
Corner  Read SNM  Lobe sigma  Lobe sigma  Model over
        lobe      (model)     (sampled,   sampled (low,
        (mV)      (mV)        low/high)   high)
======  ========  ==========  ==========  ==================
tt      231.1     14.53       16.7/13.2   0.87, 1.10
ss      252.7     14.55       16.5/12.6   0.88, 1.16
ff      177.2     14.79       17.1/14.0   0.86, 1.05
sf      222.6     14.59       16.8/12.9   0.87, 1.13
fs      173.6     14.31       16.5/12.8   0.87, 1.11
======  ========  ==========  ==========  ==================

The last column gives the read sigma agreement goals of ``signoff run signoff/badlane.toml`` on
commit be8ce1e, which must lie between 0.6 and 1.4. The two lobes of the nominal cell are equal,
so the model gives one lobe sigma for both, and the sampled sigmas of the two lobes lie on either
side of it at every corner, by up to 16%. A sigma taken from 30 samples spreads by about 13%.

The write figures below were taken with both sides measured. The model's come from ``signoff sim
signoff/badlane.toml model_margins --corner tt,ss,ff,sf,fs -j 1``, which runs the same block decks
as the model bench (run folders build/model/mm_tt, mm_ff and mm_rest), and the sampled ones from
``signoff sim signoff/badlane.toml write_margin --corner tt --samples 30 -j 2``, one run for each
corner (build/model/wm_tt0, wm_ss and wm_rest). All are schematic. The two sides of the nominal
cell are equal, so one flip voltage and one sigma a side stand for both.

======  ==========  ==========  ==========  ==================  ==========  ==========
Corner  Flip, each  Sigma a     Smaller     Sampled sigma       Least of    Model over
        side (mV)   side        flip's      (BL, BLB, smaller)  30 (mV)     sampled
                    (model)     sigma       (mV)
                    (mV)        (model)
                                (mV)
======  ==========  ==========  ==========  ==================  ==========  ==========
tt      439.6       21.12       19.09       20.7, 18.1, 19.30   392.1       0.99
ss      316.0       21.89       19.85       21.8, 18.7, 20.32   266.8       0.98
ff      576.7       20.60       18.93       18.5, 17.3, 17.71   531.7       1.07
sf      351.0       21.31       19.30       21.0, 18.1, 19.42   302.7       0.99
fs      439.6       20.93       19.03       20.3, 17.7, 18.95   392.1       1.00
======  ==========  ==========  ==========  ==================  ==========  ==========

The last column is the write sigma agreement goal, the model's sigma of the smaller flip voltage
over the sampled sigma of margin_mv. Taken one side at a time, the model's sigma lies within 12%
of the BL side's sampled sigma and 17% to 19% above the BLB side's. The BLB side spreads less at
every corner, by 6% at ff and 12% to 14% elsewhere, although the two sides are the same circuit
mirrored. That is the shared draw set at work: the same 30 draws of the BLB pass gate happen to
lie close together, and they do so at all five corners. The least of 30 now covers 60 writes,
30 of each value, and it comes from the BL side at every corner but ff. Against the BL ramp alone
(yield budget, Results) it fell by 0.3 to 0.6 mV at tt, ss, sf and fs and by 5.8 mV at ff, where
the BLB side gives it.

Each nominal flip voltage lies 0.3 to 1.0 mV below the one that a BL ramp alone gave (440.2 mV at
tt, 316.2 at ss), because the held bitline is now fed through its own 1 kohm source, as the ramped
one is, and the pass gate on the held side draws its current through it near the flip. With that
source at 1 mohm the BL side gives 440.2 mV at tt and 577.7 mV at ff again.

The whole model bench at tt with both sides (``signoff sim signoff/badlane.toml model --corner
tt``, run folder build/model/model_tt) gave the same write figures as the margins bench, and the
same access as the table below (1.349 ns against 1.312 ns on transistors, 2.8%), in 407 CPU
seconds.

Agreement with the transistors
------------------------------

The model's access time is measured in Icarus by model/model_tb.sv from the clock edge to the
change of Q on the slower of its two reads. The whole-macro read on transistors runs the same
four cycles, a write of 0x5555 to word 0, its read, a write of 0xAAAA to word 15 and its read, on
a quiet supply, and each read changes every Q. Its access is the clock edge to the last Q that
crosses half the supply. The row model_agreement asks for an error of at most 15% at every corner.

======  =============  ============  =========  ===========  ==========  ==========  ========
Corner  Model access   Transistor    Error (%)  Read margin  Write       Sense       Leakage
        (ns)           access (ns)              (sigma)      margin      margin      (nA a bit)
                                                             (sigma)     (sigma)
======  =============  ============  =========  ===========  ==========  ==========  ========
tt      1.349          1.312         2.8        15.9         20.8        18.5        0.075
ss      2.147          2.076         3.4        17.4         14.4        13.9        0.005
ff      0.999          0.978         2.1        12.0         28.2        22.6        3.750
sf      1.759          1.717         2.5        15.3         16.5        15.7        0.685
fs      1.709          1.672         2.2        12.1         21.0        17.5        0.831
======  =============  ============  =========  ===========  ==========  ==========  ========

The model is 2% to 3.5% slow at every corner. The wordline's and SAE's 50% points in the
whole-macro read lie within 4 ps of the column deck's at every corner (taken from that run's
waveforms by a one-off script that is not kept), so the error lies in the amplifier's stages. From
SAE to the last Q the macro takes 0.606 ns at tt and 0.959 ns at ss, where the amplifier deck
gives 0.643 and 1.029 ns. The amplifier deck holds its input split fixed from SAE on, while in the
macro the read cell goes on discharging its bitline as the latch decides. Whether that accounts
for the difference was not checked. All three margins lie beyond the 5 sigma aim at every corner. The
smallest are the read margin at ff (12.0 sigma), the write margin at ss (14.4 sigma) and the sense
margin at ss (13.9 sigma), so the model's yield is 100% to the printed digits and fewer than 1e-24
macros in a million fail at any corner (figure failing_ppm). The standby leakage at ff,
3.75 nA a bit, lies within 2% of the leakage bench's 3.81 nA on the whole macro (CI run of
commit 0027283, extracted array).

Margins bench
-------------

The margins bench (``model_margins`` in signoff/badlane.toml) is the model bench without its
whole-macro read, run as ``python3 benches/model.py --margins``. It runs the column, cell,
amplifier and standby decks and the model in Icarus through the same functions as the model
bench, and prints the same figures but the access and the transistor read. A corner takes 2.5 to
3 CPU-minutes, most of it in the amplifier's 29 bisections, so a planted fault can rerun it. Its
cells leave out the array, which only the whole-macro read needs, so a slip in the bitcell does
not reach the array's extraction. Four rows of the project's own hold the model's figures to the
yield budget and to the specification. The three margins are judged on the model bench's own
figures, so that the margins bench runs at ff alone, for its leakage row:

================  =====================================  ============  =======  ===========================================
Row               Figure                                 Limit         Corners  Reason
================  =====================================  ============  =======  ===========================================
model_read_tail   model.read_margin_sigma                at least      all      each of a cell's four tails gets 4.9e-8
                                                         5.33                   (yield budget, Yield split)
model_write_tail  model.write_margin_sigma               at least      all      the same, for the write of either value
                                                         5.33
model_sense_tail  model.sense_margin_sigma               at least 4.5  all      each column gets 3.1e-6
model_leakage     model_margins.leakage_na_per_bit       at most 4 nA  ff       the specification's standby limit, which
                                                                                applies at ff
================  =====================================  ============  =======  ===========================================

In the sign-off run of commit a22a46f, with the column blocks extracted, the model's leakage at
ff was 3.73 nA a bit, and 4.12 with the planted fault pullup_at_minimum_length.

The figures below come from ``signoff sim signoff/badlane.toml model_margins --corner
tt,ss,ff,sf,fs -j 1`` (run folders build/model/mm_tt, mm_ff and mm_rest), schematic.

======  ===========  ===========  ===========  ============  ========
Corner  Read margin  Write        Sense        Leakage       CPU time
        (sigma)      margin       margin       (nA a bit)    (s)
                     (sigma)      (sigma)
======  ===========  ===========  ===========  ============  ========
tt      15.9         20.8         18.5         0.075         161
ss      17.4         14.4         13.9         0.005         156
ff      12.0         28.0         22.6         3.750         157
sf      15.3         16.5         15.7         0.685         153
fs      12.1         21.0         17.5         0.831         157
======  ===========  ===========  ===========  ============  ========

The model leakage at ff stands 6% below the limit, and it is the margins bench's tightest row.

A circuit fault caught by the model
-----------------------------------

tests/faults/pullup_at_minimum_length.patch draws the two pull-ups of the bitcell at 0.15/0.13 um
instead of 0.15/0.25 um, as if their lines had been copied from the cell's NMOS devices. The
model_leakage row catches it, and signoff plants it at every sign-off run, where it reruns the
margins bench at ff alone. The figures below come from the margins bench at all five corners in a
copy of the working tree with the patch applied (run folder build/model/fault_mm), and the
figures without it from the table above.

======  ====================  ====================  ====================
Corner  Leakage, nA a bit     Write margin, sigma   Read margin, sigma
        (without, with)       (without, with)       (without, with)
======  ====================  ====================  ====================
tt      0.075, 0.074          20.8, 14.4            15.9, 17.4
ss      0.005, 0.005          14.4, 11.1            17.4, 17.5
ff      3.750, 4.141          28.0, 18.5            12.0, 15.6
sf      0.685, 0.734          16.5, 10.6            15.3, 16.9
fs      0.831, 0.829          21.0, 16.1            12.1, 13.6
======  ====================  ====================  ====================

The shorter pull-ups raise the leakage at ff by 0.39 nA a bit, past the 4 nA limit, and move it
by 0.05 nA a bit or less at the other corners. The stronger pull-ups cost write margin and add
read margin, but every margin stays far beyond its tail, and the read_snm and write_margin rows
stay met at every corner with the patch (least of 30: 156.3 mV of read SNM at fs, 204.2 mV of
write margin at sf).

The fault is a leakage fault because no slip of one size in the cell that leaves the cell working
took a margin near its tail in trials. The cell stands 12 to 28 sigma from every tail. With the
pass gates at the pull-down's width, 0.40 um (a cell ratio of 1), the read lobe fell to 108.6 mV
at ff, 6.5 times its sampled sigma of 16.6 mV. With the pull-ups at 0.40/0.13 um, the write fell
to 162.9 mV at sf, 7.4 times the BLB side's sampled sigma of 22.0 mV. Longer pass gates, also
when narrower, raised the write margin instead of lowering it, because the kit's NMOS at the
minimum length has the higher threshold (531 mV at 0.13 um against 424 mV at 0.25 um, ss and
0 C, from a one-off operating point). These trials ran read_snm and write_margin with 30 samples
on patched copies, and the copies are not kept.

A circuit fault seen by the model
---------------------------------

tests/faults/sense_pair_from_the_tail.patch draws the sense amplifier's input pair at the size of
its tail device, 1.2/0.13 um, as if the line had been copied from the tail. The sense_offset_sigma
row catches it, and signoff plants it at every sign-off run. The model sees it through the
offset sigma, which the amplifier deck takes from the patched netlist, and through the sense
margin.

The figures with the fault come from ``signoff sim signoff/badlane.toml model --corner tt`` in a
copy of commit be8ce1e with the patch applied (run folder build/work/fault_sa/build/model_tt),
and those without it from the run of the table above. The 30-sample offset sigma comes from
``signoff sim signoff/badlane.toml sense_offset --corner tt --samples 30`` in such a copy. All are
at tt, on transistors.

==================================  ===============  ===========
Figure at tt                        Without fault    With fault
==================================  ===============  ===========
model offset sigma (mV)             6.55             14.84
sense_offset, sigma of 30 (mV)      6.60             16.14
model sense margin (sigma)          18.5             15.1
model resolve at the split (ns)     0.274            0.261
model access (ns)                   1.349            1.331
transistor access (ns)              1.312            1.350
==================================  ===============  ===========

The offset sigma more than doubles and the model's sense margin falls by 3.4 sigma. The margin
stays above 5 sigma, so its stretch row still passes, and it is the sense_offset_sigma row (at
most 12 mV) that catches the fault. The whole-macro read became slower with the fault while the
amplifier deck resolved 13 ps sooner, so the model's access error fell to 1.4% at tt. That
difference was not looked into.
