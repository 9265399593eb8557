Badlane datasheet
=================

Badlane is a single-port static RAM of 16 words of 16 bits (256 bits) for the flow-state and
lookup tables of a packet-switch chip. It is built from sg13_lv devices of IHP SG13G2, runs from
1.2 V and is clocked at 125 MHz. A read or a write takes one clock cycle. The bitcell is a 6T cell
sized for a yield of 99.99% of macros at the worst corner, and the read is sensed by a StrongARM
amplifier in every column, fired by a timer that tracks the cell's read current.

Every figure below is marked with the netlist that produced it:

=========  ==========================================================================================
Mark       Meaning
=========  ==========================================================================================
extracted  the drawn array with its dummy ring, the drawn precharge, write driver and sense
           amplifier of every column, and the drawn row decoder and wordline drivers, each
           extracted from its layout (capacitance only), with the wire between the column blocks
           that lies in no block taken from the drawn core; the control, sense timer and input
           latches on the schematic with estimated wire
schematic  transistor netlists of the blocks, with estimated wire loads
model      the timed SystemVerilog model (doc/model.rst), whose parameters the model bench measures
           on transistors at the same corner, with the drawn blocks extracted
=========  ==========================================================================================

Unless a table names another run, its figures come from the CI run of commit 86faa4f, which runs
``signoff run`` on every configuration in signoff/ on a clean clone and is called the sign-off run
below (reports in build/signoff/). Mismatch figures are taken over 30 fixed-seed samples at each
corner. The drawn wiring is typical at every corner: the corners' res and cap keys select the
kit's resistor and capacitor models and do not move the extracted wire capacitance, and
doc/crossings.rst gives a run with all of it 20% higher.

Summary
-------

=====================================  =======================================  =========
Parameter                              Value                                    Mark
=====================================  =======================================  =========
Organisation                           16 words of 16 bits, one port
Supply                                 1.2 V nominal, 1.08 to 1.32 V
Temperature                            0 to 85 C
Clock                                  125 MHz (8 ns period)
Read access, worst corner              2.41 ns at ss (limit 4.5 ns)             extracted
Supply power, tt, 125 MHz              0.387 mW (limit 0.8 mW)                  extracted
Standby leakage, ff, 1.32 V, 85 C      3.94 nA a bit (limit 4 nA)               extracted
Smallest margin in sigma               12.0 sigma (read, ff)                    model
Drawn core (array, row and column      57.94 by 95.31 um (5522 um2)
slices)
=====================================  =======================================  =========

The array, the column slice below it and the row slice to its left are drawn. The control, the
sense timer and the input latches are simulated on the schematic with an estimated wire load of
0.1 fF/um.

Pins
----

========  =========  ==================================================================
Pin       Direction  Function
========  =========  ==================================================================
CLK       in         clock; each rising edge starts a cycle
RE        in         read enable
WE        in         write enable
A[3:0]    in         word address, A0 the least significant bit
D[15:0]   in         write data
Q[15:0]   out        read data, held until the next read
VDD, VSS  supply     core supply and ground
========  =========  ==================================================================

Each Q was loaded in every bench with an sg13g2_buf_1 and 10 fF of wire, and each input was
driven by an sg13g2_buf_2 (the clock by an sg13g2_buf_8) with 100 ps edges at its input.

Operation
---------

RE and WE are taken at the rising edge of CLK.

====  ====  =====  ==================================================================
RE    WE    Cycle  Effect
====  ====  =====  ==================================================================
1     0     read   Q changes to word A one access time after the edge
0     1     write  D is written into word A; Q holds
1     1     write  as above; the macro does not sense in a write cycle
0     0     idle   no wordline rises; Q holds
====  ====  =====  ==================================================================

The cells and Q power up in an unknown state. Write every word before you read it. Q keeps its
value through write and idle cycles and changes only in a read.

Timing
------

Every input must be stable from 0.5 ns before to 0.5 ns after each rising edge of CLK. The
input latches are transparent while the clock is low and close shortly after its rising edge.
The checkerboard bench drives each input to its cycle's value only inside that window and to the
opposite value outside it, so the two figures hold at every corner. The model checks both at
every edge and makes Q unknown when one is violated.

============================================  ======  ======  ======  ======  ======  =========
Figure                                        tt      ss      ff      sf      fs      Mark
============================================  ======  ======  ======  ======  ======  =========
Setup time (ns)                               0.5     0.5     0.5     0.5     0.5     extracted
Hold time (ns)                                0.5     0.5     0.5     0.5     0.5     extracted
Read access, checkerboard, rippled (ns)       1.527   2.405   1.106   2.016   1.968   extracted
Read access, quiet supply (ns)                1.404   2.221   1.038   1.840   1.794   extracted
Read access, timed model (ns)                 1.444   2.299   1.066   1.894   1.840   model
Clock edge to wordline, slowest (ns)          0.491   0.880   0.350   0.651   0.657   extracted
Wordline to SAE, shortest window (ps)         239     367     185     309     308     extracted
Wordline off to precharge on (ps)             185     299     126     221     236     extracted
Precharge off to write enable (ps)            128     204     89      163     161     extracted
Precharge off to the first wordline (ps)      108     176     77      144     140     extracted
Highest unselected wordline (% of supply)     0.94    0.98    1.07    1.07    0.79    extracted
============================================  ======  ======  ======  ======  ======  =========

The window and the checkerboard split are those of reads whose address was set in the cycle
before. A read whose address moves at the setup limit raises its wordline later at ss, because of
the decoder's delay, and its window and split are smaller. They are not given here.

The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C), ff (1.32 V, 85 C), sf and fs (1.08 V, 85 C).
Access is taken from the clock's edge at half supply to the last Q that crosses half supply. The
checkerboard row reads rows 0 and 15 six times on a supply with 100 mV of ripple at 250 MHz
through 2 ohms, and its slowest read is given. The quiet read is the model bench's four-cycle read
on transistors, and the model is within 3.5% of it at every corner (row model_agreement,
at most 15%). Precharge counts as on once PCH_B is below 90% of the supply and as off above it,
the write drivers as on once WDE is above 10%, and a wordline as on above 10%. Every wordline of
the array is watched in every cycle from 0.2 ns before its edge, and an unselected one never rises
above 1.1% of the supply.

The clock edge to the wordline's 50% point meets the architecture's 0.70 ns budget at tt, ff, sf
and fs, and misses it at ss (stretch row wordline_delay). In the checkerboard a read's address is
set at the previous cycle's hold, and only the write with RE and WE both high moves its address
0.5 ns before the edge. At ss the decoder's time from the address adds to the clock's: over the
pattern's ten cycles the wordline reaches half supply 0.635 to 0.880 ns after the edge, the slowest
being row 15 in that write (read from the sign-off run's saved waveforms).
The decoder's own row (signoff/row_decoder.toml) asks it to settle before WLEN rises and is missed
at ss, where it takes 0.589 ns against 0.46 ns.

With the row slice on the schematic, the split bench's nominal split at tt was 313.0 mV against
298.2 mV with it extracted (4.7% more), and the decoder on the schematic gave 333.4 mV with the
drivers extracted (``signoff sim`` of the split bench at tt with the row cells' layout keys taken
out). No other figure was rerun with the row slice on the schematic.

Power and leakage
-----------------

=====================================================  ======  ======  ======  ======  ======  =========
Figure                                                 tt      ss      ff      sf      fs      Mark
=====================================================  ======  ======  ======  ======  ======  =========
Supply power, reads and writes alternating (mW)        0.387                                   extracted
Standby leakage, whole macro (nA a bit)                                3.94                    extracted
Standby leakage, sum of the blocks (nA a bit)          0.073   0.005   3.87    0.735   0.821   model
=====================================================  ======  ======  ======  ======  ======  =========

Supply power and leakage are specified at tt and at ff only. The leakage bench holds a pattern
with the clock low and averages the supply current over 20 ns of transient. At ff it splits into
279 nA for the cells, 292 nA for the columns and 436 nA for the rows and control. The model adds
the standby currents of one cell, one column and the periphery, each measured on its own supply.
The drawn decoder's faster line drivers and address inverters raised the rows' part from 401 nA,
and leave the macro 0.06 nA a bit under its limit (doc/failures.rst, Previous row pulsed by a late
address).

Margins
-------

The read and write margins are those of one cell, the sense margin that of one column.

==================================================================  ======  ======  ======  ======  ======  =========
Figure                                                              tt      ss      ff      sf      fs      Mark
==================================================================  ======  ======  ======  ======  ======  =========
Read SNM, nominal (mV)                                              231.1   252.7   177.2   222.6   173.6   schematic
Read SNM, least of 30 (mV)                                          193.6   218.2   137.7   186.5   138.4   schematic
Write margin, nominal (mV)                                          439.6   316.0   576.7   351.0   439.6   schematic
Write margin, least of 30 (mV)                                      392.1   266.8   531.7   302.7   392.1   schematic
Bitline split at SAE, least of 30 (mV)                              267.2   204.6   332.3   211.2   266.8   extracted
Bitline split, checkerboard, least, address set a cycle ahead (mV)  292.3   247.5   330.2   224.1   279.1   extracted
Sense offset, sigma of 30 (mV)                                      4.54    3.96    5.58    4.48    4.82    extracted
Sense offset, mean of 30 (mV)                                       -0.53   -1.80   1.59    -0.52   -0.36   extracted
Systematic offset, no mismatch (mV)                                 -0.09   -0.95   1.34                    extracted
Regeneration time constant (ps)                                     87.8    138.9   74.3                    extracted
Read margin (sigma)                                                 15.9    17.4    12.0    15.3    12.1    model
Write margin (sigma)                                                20.8    14.4    28.0    16.5    21.0    model
Sense margin (sigma)                                                19.3    14.2    24.1    16.1    18.1    model
==================================================================  ======  ======  ======  ======  ======  =========

The limits are 90 mV for the least read SNM, 150 mV for the write margin, 80 mV for the least
split (120 mV for the checkerboard at sf), 12 mV for the offset sigma, and 5 sigma for each margin
of the model. The write margin is the smaller of a write of 0 (BL ramped) and a write of 1 (BLB
ramped) on the same mismatch draw, so its least of 30 covers both values. The split's bench reads
column 0 with the heavier line of an odd column. The offset is bisected to 0.02 mV on the drawn
line: the extracted array's line capacitance and the extracted precharge and write driver, whose
comb balances BLB against BL. The systematic offset and the regeneration time constant come from
signoff/sense_amp.toml, which runs at tt, ss and ff only; the time constant is fitted to each
bisection step's resolve time against the log of its distance from the trip point. A margin in sigma is the nominal margin over its
sigma, which the model bench takes from the sensitivity of the margin to every mismatch term of
every device at the corner. The model's read and write sigmas lie within 40% of the sampled ones
at every corner, which the sign-off run's goals check, and the five goals of one figure share one
draw set (doc/model.rst). With four failure tails a cell and one a column, the model gives a yield
of 100% to eight digits at every corner.

Drawn blocks
------------

Each drawn block has its own configuration of kind analog, with DRC, LVS, extraction and a row on
the block alone at tt, ss and ff. Every one ended SIGNOFF PASS in the sign-off run but the row
decoder, which ended SIGNOFF OPEN on its delay at ss.

==================  ===============  ================================================  ======================
Block               Size (um)        Row of its own                                    Worst of tt, ss, ff
==================  ===============  ================================================  ======================
array               38.28 by 55.32   bitline capacitance, at most 25 fF                20.69 fF at ss
precharge           2.06 by 2.25     BL and BLB apart 3.24 ns after PCH_B falls, at    0.007 mV at ff
                                     most 10 mV
write driver        2.06 by 3.54     BL below 10% after WDE, at most 1 ns              0.313 ns at ss
sense amplifier     4.12 by 17.10    systematic offset on the drawn line, at most      +1.34 mV at ff
                                     1.5 mV
wordline driver     6.91 by 2.82     ROW_B to WL at 50%, into the extracted            0.262 ns at ss
                                     wordline, at most 0.30 ns
row decoder         19.66 by 54.80   every address bit to its row line, at most        0.589 ns at ss (missed)
                                     0.46 ns
core                57.94 by 95.31   column circuits and slice wire on a bitline, at   19.37 fF at ff
                                     most 20 fF
core                                 even amplifier's offset with the odd column       +1.49 mV at ff
                                     reading, at most 1.5 mV
==================  ===============  ================================================  ======================

The column slice is 39.99 um high against a budget of 40 um, and the row slice 19.66 um wide
against 20 um. The decoder's cell spans the whole slice, its gates in the 12.75 um beside the
drivers and its supply tracks over them. The precharge's row samples at the macro's low phase at ss (3.24 ns from PCH_B
falling to its next rise, from a transient of the control on 16 precharge cells and 22 latches run
while the bench was set up) on the drawn line: the extracted array with the extracted write driver
and sense amplifier on each line. The core's LVS shows every wordline driver on its own wordline,
and the planted slip row_slice_uniform_pitch (drivers 8 to 15 at the uniform pitch) is caught
there. The drawn lines of a column are balanced within 0.1 fF in the core's extraction (even
column 20.68 and 20.68 fF of wire, odd column 27.12 and 27.05 fF), because the amplifier's
kickback turns a difference between them into offset at about 4.6 mV a femtofarad. The even
amplifier's offset on the core is taken with the odd column beside it reading BL low (columns 6
and 7) and BLB low (columns 10 and 11), and the worse is given.

Each matched pair of the amplifier is drawn as mirror images about the cell's centre line,
sharing a source, with a poly dummy at each edge. That cancels gradients and the random terms of
the kit's mismatch model. It does not cover effects that depend on the direction of the current
through a device, such as source and drain asymmetry, nor the single substrate tie in the cell's
top corner, and no run here models them.

Self-test
---------

rtl/bist.sv is a March C- controller for the macro, with a solid and a checkerboard background
(doc/bist.rst). It drives the macro's inputs from the falling clock edge, so that each input
meets the 0.5 ns setup and hold with half a period to spare, and it compares Q at the next rising
edge. Its bench runs it around the model with an access time of 4.5 ns and of 1.0 ns, and catches
stuck-at, transition and coupling faults planted in copies of the model. Through the kit's
OpenROAD flow with sg13g2_stdcell (doc/flow.rst) it has 295 cells and closes at 125 MHz with
1.690 ns of setup slack and 0.106 ns of hold slack at the slow and fast corners with a 5% derate,
routed with no violation (sign-off run, bench bist_flow).

Plots
-----

.. image:: plot_corners.png

.. image:: plot_butterfly.png

.. image:: plot_distributions.png

.. image:: core_layout.png

.. image:: column_slice_layout.png

.. image:: row_slice_layout.png

The corner, butterfly and distribution plots are drawn from the sign-off run's folder by
doc/plots.py (``make plots RUN=build/signoff/badlane``) from the CI run of commit 86faa4f, and
layout/plot.py draws the core, the column slice, the row slice, a wordline driver, the array and
the bitcell from the built GDS (``make pictures``).
