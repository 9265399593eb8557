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
extracted  the drawn array with its dummy ring, and the drawn precharge, write driver and sense
           amplifier of every column, each extracted from its layout (capacitance only), with the
           wire between the column blocks that lies in no block taken from the drawn core; the row
           circuits, control, sense timer and input latches on the schematic with estimated wire
schematic  transistor netlists of the blocks, with estimated wire loads
model      the timed SystemVerilog model (doc/model.rst), whose parameters the model bench measures
           on transistors at the same corner, with the column blocks extracted
=========  ==========================================================================================

Unless a table names another run, its figures come from ``make signoff`` on commit a22a46f, which
runs ``signoff run`` on every configuration in signoff/ and is called the sign-off run below
(reports in build/signoff/). Mismatch figures are taken over 30 fixed-seed samples at each corner.
Two later changes moved figures of this datasheet, both to keep CI within its CPU budget
(doc/failures.rst, CI over its CPU budget with the drawn column). The bitline_split bench's idle
cycle was shortened, which lowered its nominal split by 0.5 to 0.7% at the five corners, and the
power bench runs six cycles instead of ten, which gives 0.373 mW at tt. In the CI run of commit
f1ad73a, which has both changes, the split bench's least of 30 samples was 179.6 mV at ss (180.7
below), the power 0.373 mW and the model's access error at most 4.00% (4.05% below). The drawn
wiring is typical at every corner: the corners' res and cap keys select the kit's resistor and
capacitor models and do not move the extracted wire capacitance, and doc/crossings.rst gives a run
with all of it 20% higher.

Summary
-------

===================================  =======================================  =========
Parameter                            Value                                    Mark
===================================  =======================================  =========
Organisation                         16 words of 16 bits, one port
Supply                               1.2 V nominal, 1.08 to 1.32 V
Temperature                          0 to 85 C
Clock                                125 MHz (8 ns period)
Read access, worst corner            2.40 ns at ss (limit 4.5 ns)             extracted
Supply power, tt, 125 MHz            0.374 mW (limit 0.8 mW)                  extracted
Standby leakage, ff, 1.32 V, 85 C    3.80 nA a bit (limit 4 nA)               extracted
Smallest margin in sigma             12.0 sigma (read, ff)                    model
Drawn core (array and column slice)  38.28 by 95.31 um (3649 um2)
===================================  =======================================  =========

The array and the column slice below it are drawn. The row circuits, the control, the sense timer
and the input latches are simulated on the schematic with an estimated wire load of 0.1 fF/um.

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

=========================================  ======  ======  ======  ======  ======  =========
Figure                                     tt      ss      ff      sf      fs      Mark
=========================================  ======  ======  ======  ======  ======  =========
Setup time (ns)                            0.5     0.5     0.5     0.5     0.5     extracted
Hold time (ns)                             0.5     0.5     0.5     0.5     0.5     extracted
Read access, checkerboard, rippled (ns)    1.519   2.396   1.101   2.006   1.958   extracted
Read access, quiet supply (ns)             1.397   2.217   1.033   1.832   1.786   extracted
Read access, timed model (ns)              1.446   2.307   1.066   1.896   1.839   model
Clock edge to wordline, slowest (ns)       0.547   0.883   0.394   0.704   0.707   extracted
Wordline to SAE, shortest window (ps)      190     304     146     252     249     extracted
Wordline off to precharge on (ps)          220     351     150     266     278     extracted
Precharge off to write enable (ps)         128     204     90      162     161     extracted
=========================================  ======  ======  ======  ======  ======  =========

The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C), ff (1.32 V, 85 C), sf and fs (1.08 V, 85 C).
Access is taken from the clock's edge at half supply to the last Q that crosses half supply. The
checkerboard row reads rows 0 and 15 six times on a supply with 100 mV of ripple at 250 MHz
through 2 ohms, and its slowest read is given. The quiet read is the model bench's four-cycle read
on transistors, and the model is within 4.1% of it at every corner (row model_agreement, at most
15%). The clock edge to the wordline's 50% point exceeds the architecture's 0.70 ns budget at ss,
sf and fs, which its stretch row prints, while the access stays within its 4.5 ns limit and its
3.5 ns stretch row. Precharge counts as on once PCH_B is below 90% of the supply and as off above
it, and the write drivers as on once WDE is above 10%.

With the column blocks on the schematic and 2 fF of estimated wire on each bitline (``signoff run
signoff/badlane.toml`` on commit be8ce1e), the access was 5.6 to 6.5% shorter: 1.435, 2.250,
1.043, 1.896 and 1.842 ns on the checkerboard, and 1.312, 2.076, 0.978, 1.717 and 1.672 ns on
the quiet read, at tt, ss, ff, sf and fs. The drawn amplifier resolves more slowly than its
schematic, 328 against 302 ps at tt in its own bench, and each odd column's BL and BLB carry
3.17 and 3.56 fF of Metal3 where they cross the even column's amplifier.

Power and leakage
-----------------

=====================================================  ======  ======  ======  ======  ======  =========
Figure                                                 tt      ss      ff      sf      fs      Mark
=====================================================  ======  ======  ======  ======  ======  =========
Supply power, reads and writes alternating (mW)        0.374                                   extracted
Standby leakage, whole macro (nA a bit)                                3.80                    extracted
Standby leakage, sum of the blocks (nA a bit)          0.074   0.005   3.73    0.681   0.822   model
=====================================================  ======  ======  ======  ======  ======  =========

Supply power and leakage are specified at tt and at ff only. The leakage bench holds a pattern
with the clock low and averages the supply current over 20 ns of transient. At ff it splits into
279 nA for the cells, 292 nA for the columns and 401 nA for the rows and control. The model adds
the standby currents of one cell, one column and the periphery, each measured on its own supply.
On the schematic column blocks (be8ce1e) the power was 0.359 mW, 4% lower.

Margins
-------

The read and write margins are those of one cell, the sense margin that of one column.

==========================================  ======  ======  ======  ======  ======  =========
Figure                                      tt      ss      ff      sf      fs      Mark
==========================================  ======  ======  ======  ======  ======  =========
Read SNM, nominal (mV)                      231.1   252.7   177.2   222.6   173.6   schematic
Read SNM, least of 30 (mV)                  193.6   218.2   137.7   186.5   138.4   schematic
Write margin, nominal (mV)                  439.6   316.0   576.7   351.0   439.6   schematic
Write margin, least of 30 (mV)              392.1   266.8   531.7   302.7   392.1   schematic
Bitline split at SAE, least of 30 (mV)      228.3   180.7   284.2   187.2   232.5   extracted
Bitline split, checkerboard, least (mV)     244.9   221.8   285.1   202.9   252.1   extracted
Sense offset, sigma of 30 (mV)              6.42    5.83    7.57    6.30    6.63    extracted
Read margin (sigma)                         15.9    17.4    12.0    15.3    12.1    model
Write margin (sigma)                        20.8    14.4    28.0    16.5    21.0    model
Sense margin (sigma)                        18.6    14.0    22.9    15.7    17.6    model
==========================================  ======  ======  ======  ======  ======  =========

The limits are 90 mV for the least read SNM, 150 mV for the write margin, 80 mV for the least
split (120 mV for the checkerboard at sf), 12 mV for the offset sigma, and 5 sigma for each margin
of the model. The write margin is the smaller of a write of 0 (BL ramped) and a write of 1 (BLB
ramped) on the same mismatch draw, so its least of 30 covers both values. The split's bench reads
column 0 with the heavier line of an odd column. A margin in sigma is the nominal margin over its
sigma, which the model bench takes from the sensitivity of the margin to every mismatch term of
every device at the corner. The model's read and write sigmas lie within 40% of the sampled ones
at every corner, which the sign-off run's goals check, and the five goals of one figure share one
draw set (doc/model.rst). With four failure tails a cell and one a column, the model gives a yield
of 100% to eight digits at every corner.

Drawn blocks
------------

Each drawn block has its own configuration of kind analog, with DRC, LVS, extraction and a row on
the block alone at tt, ss and ff. Every one ended SIGNOFF PASS in the sign-off run but the core,
which ended SIGNOFF OPEN on its slice load.

==================  ===============  ================================================  ======================
Block               Size (um)        Row of its own                                    Worst of tt, ss, ff
==================  ===============  ================================================  ======================
array               38.28 by 55.32   bitline capacitance, at most 25 fF                20.69 fF at ss
precharge           2.06 by 2.25     BL and BLB apart after the low phase, at most     0.006 mV
                                     10 mV
write driver        2.06 by 3.54     BL below 10% after WDE, at most 1 ns              0.310 ns
sense amplifier     4.12 by 17.10    systematic offset, at most 1.5 mV                 -0.17 mV
core                38.28 by 95.31   column circuits and slice wire on a bitline, at   27.4 fF (missed)
                                     most 20 fF
==================  ===============  ================================================  ======================

The column slice is 39.99 um high against a budget of 40 um. The core's slice load misses its
budget: the blocks on the schematic already put 21.05 fF on a line in the same measurement, most
of it the amplifier's input pair (doc/failures.rst, Slice load over its budget), and the split
rows above judge the load it stands for. The extracted amplifier's offset sigma is 5.83 to 7.57 mV
over the five corners, within the 9 mV aim of the architecture.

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

The corner, butterfly and distribution plots are drawn from the sign-off run's folder by
doc/plots.py (``make plots RUN=build/signoff/badlane``), and layout/plot.py draws the core, the
column slice, the array and the bitcell from the built GDS (``make pictures``).
