Self-test controller flow
=========================

The self-test controller (rtl/bist.sv) is taken from SystemVerilog to a routed block by the stock
OpenROAD-flow-scripts flow in ``$FLOW_HOME``, on the ihp-sg13g2 platform with the sg13g2_stdcell
library. Yosys reads the source through its slang frontend and maps it at the typical corner. The
flow then builds the floorplan, places the cells, builds the clock tree, routes, fills and writes
the GDS. Timing repair works at the slow and the fast corner together.

The routed block is then timed again in one OpenROAD session for each corner, with only that
corner's Liberty loaded, the parasitics that the flow extracted from the routed layout, and the
constraints in flow/constraint.sdc, which include a 5% derate. The worst setup slack and the worst
hold slack over both corners are the figures of the sign-off bench ``bist_flow``, together with the
violations that routing left.

Running the flow
----------------

You run it from the project root with::

    python3 flow/bist_flow.py

The script empties build/flow, runs the flow's stages (synth, floorplan, place, cts, route,
finish) with ``NUM_CORES=2`` and prints each stage's name as it starts. Then it times the two
corners and prints three figures:

====================  ============================================================
Figure                Meaning
====================  ============================================================
``setup_slack_ns``    worst setup or recovery slack over the slow and fast corners
``hold_slack_ns``     worst hold or removal slack over the slow and fast corners
``route_violations``  DRC violations left by the detailed router, plus nets that
                      break the antenna rule in the flow's last antenna check
====================  ============================================================

A whole run takes about 1.1 minutes on 2 cores. Everything it writes is under build/flow, and
the tools get build/flow/home as their home folder, because Yosys and KLayout keep history and
settings there. The log of each stage is in build/flow/make/, the flow's own logs, reports and
results are in build/flow/logs, reports and results, and the timing report of each corner is in
build/flow/timing/slow.rpt and fast.rpt.

The script exits non-zero when a stage fails, when a report is missing or cannot be read, and
when ``check_setup`` finds a port without a delay or an unconstrained endpoint. It needs ``make``,
``yosys``, ``openroad`` and ``klayout`` on the PATH, ``FLOW_HOME`` pointing at the flow, and
/opt/signoff/sdc.tcl, which the SDC sources. Python needs only its standard library.

Flow settings
-------------

The settings are in flow/config.mk. Everything not listed is the platform's default.

========================================  =====================  =========================================
Setting                                   Value                  Reason
========================================  =====================  =========================================
SYNTH_HDL_FRONTEND                        slang                  the source is SystemVerilog
CORE_UTILIZATION, PLACE_DENSITY           35%, 0.60              a small block with 50 pins
CORNERS                                   slow fast              repair sees both corners, as the timing
                                                                 at the end does
SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN     0.1 ns                 room for the change from estimated to
                                                                 extracted parasitics
CTS_CLUSTER_SIZE                          8                      the Liberty fanout limit of 8 binds the
                                                                 clock tree too
CTS_BUF_DISTANCE                          100 um                 keeps the tree's root within that limit
SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL      1, flow/post_cts.tcl   the SDC is read again once the tree is
                                                                 built, then timing is repaired
MAKE_TRACKS                               flow/make_tracks.tcl   Metal1 to Metal5 on the cells' grid,
                                                                 0.48 um in x and 0.42 um in y
FASTROUTE_TCL                             flow/fastroute.tcl     a layer adjustment of 0.3 on Metal2 to
                                                                 Metal5
FILL_CELLS                                sg13g2_fill_1 to _8    fillers only, no decap cells
NUM_CORES                                 2                      set by the script
========================================  =====================  =========================================

The port delays are counted from the mean clock arrival at the controller's registers, so they
change once the clock tree exists. flow/post_cts.tcl therefore reads the SDC again after clock tree
synthesis and repairs timing there, in place of the flow's own repair at that stage.

Constraints
-----------

The clock ``clk`` has an 8 ns period. Every port delay below refers to its rising edge at the
mean clock arrival of the registers (``at_mean_arrival`` of /opt/signoff/sdc.tcl), where the
macro's CLK is assumed to arrive. The controller drives the macro's inputs from registers on the
falling edge, and it samples ``mem_q`` on a rising edge one period after the read's edge.

==================================  =========  ========  ========  =========================================
Ports                               Direction  Max (ns)  Min (ns)  Source
==================================  =========  ========  ========  =========================================
mem_re, mem_we, mem_a, mem_d        out        0.5       -0.5      the macro's 0.5 ns setup and 0.5 ns hold
mem_q                               in         4.5       0.5       the specification's 4.5 ns access limit,
                                                                   and an assumed shortest access
rst_n                               in         4.0       0.0       half a period from a source on ``clk``
done, fail, fail_address, fail_bit  out        4.0       0.0       half a period for the receiving logic
==================================  =========  ========  ========  =========================================

The 0.5 ns minimum on ``mem_q`` is an assumption. It lies below the macro's shortest access at any
corner, and Q cannot change before it. Every input is driven by an sg13g2_buf_4 and every output
carries 10 fF. The derate is ``set_timing_derate -early 0.95 -late 1.05`` on cells and nets, and
the flow repairs with it as well.

``rst_n`` clears a two-register synchroniser asynchronously. Its recovery and removal checks at the
synchroniser are kept, although its release is synchronised.

Timing at the corners
---------------------

flow/sta.tcl loads one corner's Liberty (sg13g2_stdcell_slow_1p08V_125C or
sg13g2_stdcell_fast_1p32V_m40C), the routed database 6_final.odb and its parasitics 6_final.spef,
reads the SDC with the tree built, propagates the clock and times with on-chip variation and with
recovery and removal checks. Both corners use the same parasitics, extracted by OpenRCX with the
platform's nominal rules. The report holds ``check_setup``, the worst path of each path group for
setup and for hold, and any slew, capacitance or fanout violations.

Results
-------

These come from ``python3 flow/bist_flow.py`` on commit b25e662, which took 1.1 minutes on 2
cores. The bist_flow bench of ``signoff run signoff/badlane.toml`` on commit be8ce1e printed the
same three figures.

======  ================  ================
Corner  Setup slack (ns)  Hold slack (ns)
======  ================  ================
slow    1.690             0.269
fast    2.753             0.106
======  ================  ================

At both corners the worst setup path runs from ``mem_q[7]`` to the register of
``fail_address[2]``, and the worst hold check is the removal of ``rst_n`` at the first register of
the reset synchroniser.

The bench figures are therefore ``setup_slack_ns = 1.6902``, ``hold_slack_ns = 0.1064`` and
``route_violations = 0``. The detailed router left no DRC violation and the last antenna check
found no violating net.

=====================================  ==========
Block                                  Value
=====================================  ==========
Standard cells (without fillers)       295
Cell area                              4289 um²
Core area                              10533 um²
Die area                               19242 um²
Utilisation                            41%
Registers                              38
Clock buffers and inverters            13 and 20
=====================================  ==========

Neither KLayout DRC of the GDS nor LVS was run on the controller. The flow's ``make lvs`` fails as
installed.
