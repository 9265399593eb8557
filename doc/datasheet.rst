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
extracted  the drawn array and its dummy ring as extracted from the layout (capacitance only), with
           every other block on the schematic
schematic  transistor netlists of the blocks, with estimated wire loads
model      the timed SystemVerilog model (doc/model.rst), whose parameters the model bench measures
           on transistors at the same corner
=========  ==========================================================================================

Unless a table names another run, its figures come from ``signoff run signoff/badlane.toml`` on
commit be8ce1e, called the sign-off run below (reports in build/signoff/badlane). Mismatch figures
are taken over 30 fixed-seed samples at each corner.

Summary
-------

===================================  =======================================  =========
Parameter                            Value                                    Mark
===================================  =======================================  =========
Organisation                         16 words of 16 bits, one port
Supply                               1.2 V nominal, 1.08 to 1.32 V
Temperature                          0 to 85 C
Clock                                125 MHz (8 ns period)
Read access, worst corner            2.25 ns at ss (limit 4.5 ns)             extracted
Supply power, tt, 125 MHz            0.359 mW (limit 0.8 mW)                  extracted
Standby leakage, ff, 1.32 V, 85 C    3.81 nA a bit (limit 4 nA)               extracted
Smallest margin in sigma             12.0 sigma (read, ff)                    model
Drawn array with its dummy ring      38.3 by 55.3 um
===================================  =======================================  =========

Only the array is drawn. The row, column and control circuits are simulated on the schematic
with an estimated wire load of 0.1 fF/um.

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
opposite value outside it, so the two figures hold on the extracted array at every corner. The
model checks both at every edge and makes Q unknown when one is violated.

=========================================  ======  ======  ======  ======  ======  =========
Figure                                     tt      ss      ff      sf      fs      Mark
=========================================  ======  ======  ======  ======  ======  =========
Setup time (ns)                            0.5     0.5     0.5     0.5     0.5     extracted
Hold time (ns)                             0.5     0.5     0.5     0.5     0.5     extracted
Read access, checkerboard, rippled (ns)    1.435   2.250   1.043   1.896   1.842   extracted
Read access, quiet supply (ns)             1.312   2.076   0.978   1.717   1.672   extracted
Read access, timed model (ns)              1.349   2.147   0.999   1.759   1.709   model
Clock edge to wordline, slowest (ns)       0.550   0.886   0.396   0.708   0.711   extracted
Wordline to SAE, shortest window (ps)      184     295     142     245     241     extracted
=========================================  ======  ======  ======  ======  ======  =========

The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C, worst-case wiring), ff (1.32 V, 85 C,
best-case wiring), sf and fs (1.08 V, 85 C). Access is taken from the clock's edge at half supply
to the last Q that crosses half supply. The checkerboard row reads rows 0 and 15 six times on a
supply with 100 mV of ripple at 250 MHz through 2 ohms, and its slowest read is given. The quiet
read is the model bench's four-cycle read on transistors, and the model is within 3.5% of it at
every corner (row model_agreement, at most 15%). The clock edge to the wordline's 50% point
exceeds the architecture's 0.70 ns budget at ss, sf and fs, which its stretch row prints, while
the access stays within its 4.5 ns limit and its 3.5 ns stretch row.

Power and leakage
-----------------

=====================================================  ======  ======  ======  ======  ======  =========
Figure                                                 tt      ss      ff      sf      fs      Mark
=====================================================  ======  ======  ======  ======  ======  =========
Supply power, reads and writes alternating (mW)        0.359                                   extracted
Standby leakage, whole macro (nA a bit)                                3.81                    extracted
Standby leakage, sum of the blocks (nA a bit)          0.075   0.005   3.75    0.685   0.831   model
=====================================================  ======  ======  ======  ======  ======  =========

Supply power and leakage are specified at tt and at ff only. The leakage bench holds a pattern
with the clock low and averages the supply current over 20 ns of transient. At ff it splits into
279 nA for the cells, 296 nA for the columns and 401 nA for the rows and control. The model adds
the standby currents of one cell, one column and the periphery, each measured on its own supply.

Margins
-------

The read and write margins are those of one cell, the sense margin that of one column.

==========================================  ======  ======  ======  ======  ======  =========
Figure                                      tt      ss      ff      sf      fs      Mark
==========================================  ======  ======  ======  ======  ======  =========
Read SNM, nominal (mV)                      231.1   252.7   177.2   222.6   173.6   schematic
Read SNM, least of 30 (mV)                  193.6   218.2   137.7   186.5   138.4   schematic
Write margin, nominal (mV)                  440.2   316.2   577.7   351.3   440.1   schematic
Write margin, least of 30 (mV)              392.7   267.1   537.5   303.1   392.5   schematic
Bitline split at SAE, least of 30 (mV)      233.8   184.2   294.8   193.6   237.2   schematic
Bitline split, checkerboard, least (mV)     255.5   232.3   297.8   213.5   261.7   extracted
Sense offset, sigma of 30 (mV)              6.60    5.98    7.95    6.45    6.84    schematic
Read margin (sigma)                         15.9    17.4    12.0    15.3    12.1    model
Write margin (sigma)                        20.8    14.4    28.2    16.5    21.0    model
Sense margin (sigma)                        18.5    13.9    22.6    15.7    17.5    model
==========================================  ======  ======  ======  ======  ======  =========

The limits are 90 mV for the least read SNM, 150 mV for the write margin, 80 mV for the least
split (120 mV for the checkerboard at sf), 12 mV for the offset sigma, and 5 sigma for each margin
of the model. A margin in sigma is the nominal margin over its sigma, which the model bench takes
from the sensitivity of the margin to every mismatch term of every device at the corner. The
model's read and write sigmas lie within 40% of the sampled ones at every corner, which the
sign-off run's goals check. With four failure tails a cell and one a column, the model gives a
yield of 100% to eight digits at every corner, and fewer than 1e-24 failing macros in a million.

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

.. image:: array_layout.png

Each plot names the run it was drawn from: the corner and distribution plots the sign-off run, and
the butterfly the CI run of commit ea1dcc6, the first to run the nominal read SNM. doc/plots.py draws the first three from a sign-off
run's folder (``make plots RUN=build/signoff/badlane``), and layout/plot.py draws the array from
build/gds/array.gds.
