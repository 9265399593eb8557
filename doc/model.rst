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
write_mv                 write flip voltage, nominal                         mV    cell margins
write_sigma_mv           one sigma of the write flip voltage                 mV    cell margins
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

A cell fails in four ways, as in the yield budget (Yield split). The write of either value is
taken as the mirror of the measured one, so the write tail counts twice. A column fails when the
offset exceeds the split.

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
cell_write                  one cell, the write_margin bench's 200 ns     write_mv, write_sigma_mv
                            bitline ramp, nominal and for each moved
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

The model's read and write sigmas stand for the 30-sample mismatch runs of read_snm and
write_margin only while they agree. For each corner the configuration holds the sampled sigma of
each read lobe and of the write flip voltage, and the model's, as stretch rows, and a goal keeps
each ratio of model to sampled sigma between 0.6 and 1.4.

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

======  ========  ==========  ==========  ==========  ==========  ==========  ==================
Corner  Read SNM  Lobe sigma  Lobe sigma  Write       Write       Write       Model over
        lobe      (model)     (sampled,   flip (mV)   sigma       sigma       sampled (low,
        (mV)      (mV)        low/high)               (model)     (sampled)   high, write)
======  ========  ==========  ==========  ==========  ==========  ==========  ==================
tt      231.1     14.53       16.7/13.2   440.2       21.13       20.7        0.87, 1.10, 1.02
ss      252.7     14.55       16.5/12.6   316.2       21.89       21.8        0.88, 1.16, 1.01
ff      177.2     14.79       17.1/14.0   577.7       20.51       18.3        0.86, 1.05, 1.12
sf      222.6     14.59       16.8/12.9   351.3       21.34       21.0        0.87, 1.13, 1.02
fs      173.6     14.31       16.5/12.8   440.1       20.92       20.3        0.87, 1.11, 1.03
======  ========  ==========  ==========  ==========  ==========  ==========  ==================

The last column gives the sigma agreement goals of ``signoff run signoff/badlane.toml`` on commit
be8ce1e, which must lie between 0.6 and 1.4. The two lobes of the nominal cell are equal, so the
model gives one lobe sigma for both, and the sampled sigmas of the two lobes lie on either side of
it at every corner, by up to 16%. A sigma taken from 30 samples spreads by about 13%.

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
