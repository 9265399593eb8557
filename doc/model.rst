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
read_current_ua          cell read current, wordline on, bitline at VDD      uA    column
read_current_sigma_pct   one sigma of the read current from the cell's       %     column
                         devices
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

This section follows.

Agreement with the transistors
------------------------------

This section follows.

A circuit fault seen by the model
---------------------------------

This section follows.
