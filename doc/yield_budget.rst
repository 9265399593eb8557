Yield budget
============

The Badlane bitcell is a 6T cell whose device sizes follow from a yield target of 99.99% for the
whole macro at the worst corner. Pelgrom's law (Inside the Analog / Custom IC Flow, section 1)
turns each device's area into a mismatch sigma, and the sensitivity of each margin to each device
turns those into a margin sigma for one cell. The margins are then held clear of both the failure
point and the specification's limit. Every figure on this page is schematic, but for the whole
macro's figures in the last two sections, which simulate the extracted array with every other
block on the schematic.

Yield split
-----------

Half of the allowed failures are given to the 256 cells and half to the 16 sense columns. A cell
fails in four ways (either lobe of the read butterfly, and a write of either value), so each tail
of a cell gets a quarter of its share. How a per-cell rate follows from the array size and the
target is in Inside the Analog / Custom IC Flow, section 6.

=============  ==============  =====  ===========  ============  ===============  ===================
Part           Failure share   Units  Per unit     Tails a unit  Per tail         One-sided sigma
=============  ==============  =====  ===========  ============  ===============  ===================
Cells          5e-5            256    1.95e-7      4             4.9e-8           5.33
Sense columns  5e-5            16     3.1e-6       1             3.1e-6           4.5
=============  ==============  =====  ===========  ============  ===============  ===================

Margin allowances
-----------------

Both margins fail at 0 mV. The binding rows take the minimum of 30 fixed-seed samples, so the
nominal must also stand well above the limit. With a guard of 3.6 sigma, one of the 60 lobes of a
read_snm run at one corner falls below the limit about once in a hundred runs.

==================================  ===========================================  =================
Margin                              Allowance at the worst corner                Binding row
==================================  ===========================================  =================
Read SNM, each lobe                 nominal at least 5.33 sigma of the lobe,     read_snm
                                    and nominal minus 3.6 sigma at least 90 mV
Write flip voltage, each value      nominal at least 5.33 sigma, and at least    write_margin
                                    150 mV
==================================  ===========================================  =================

A read lobe of about 175 mV therefore needs a lobe sigma of 23.6 mV or less. The 5.33 sigma
condition binds only where a lobe sigma exceeds 52 mV, so for this cell the 90 mV condition sets
the sizes.

Device mismatch
---------------

The kit draws four independent terms for every device. Threshold and mobility shrink with the
root of the gate area, while the width and length spreads (4 nm and 2 nm) are absolute and
therefore count most on the narrow and short devices. The table gives one sigma of each term at
the chosen sizes.

==========  ==========  ==========  ==========  ============  ==========  ==========
Device      W/L (um)    root WL     threshold   mobility      width       length
==========  ==========  ==========  ==========  ============  ==========  ==========
pull-down   0.40/0.13   0.228 um    17.1 mV     2.19%         1.00%       1.54%
pull-up     0.15/0.25   0.194 um    11.4 mV     1.70%         2.67%       0.80%
pass gate   0.20/0.13   0.161 um    24.2 mV     3.10%         2.00%       1.54%
==========  ==========  ==========  ==========  ============  ==========  ==========

Margin sigma
------------

Each device was moved by one sigma of each term in turn, and the change of the margin was taken
as that device's share. The threshold was moved by a source in series with the gate, mobility by
the device multiplier, and W and L by their spreads. These runs used the read_snm and
write_margin decks at nominal models. The perturbation script was a one-off and is not kept in
the project, so the 30-sample rows below are the check on it. The margin sigma is the root sum of
squares of all shares. Devices whose share is below 0.1 mV are left out of the tables.

Read lobe with q low, fs corner (mV):

===================  =========  ========  =====  ======  ========
Device               threshold  mobility  width  length  all four
===================  =========  ========  =====  ======  ========
XM1 pull-down, q     6.07       1.98      0.92   0.48    6.47
XM2 pull-down, qb    8.82       0.68      0.35   1.46    8.97
XM4 pull-up, qb      1.48       0.52      0.24   0.22    1.60
XM5 pass gate, q     8.57       2.80      0.44   0.17    9.03
Lobe sigma                                               14.37
===================  =========  ========  =====  ======  ========

The lobe with q high is the mirror image, with each device replaced by its partner on the other
side. The mobility, width and length terms add about 4% to the threshold-only sigma.

Write of a 0 into a stored 1 through BL, ss corner (mV):

===================  =========  ========  =====  ======  ========
Device               threshold  mobility  width  length  all four
===================  =========  ========  =====  ======  ========
XM2 pull-down, qb    3.83       0.74      0.38   0.40    3.94
XM3 pull-up, q       3.64       1.40      0.03   0.51    3.94
XM5 pass gate, q     20.19      2.60      0.51   1.40    20.41
XM6 pass gate, qb    5.10       1.30      0.23   0.10    5.27
Margin sigma                                             21.81
===================  =========  ========  =====  ======  ========

The write margin sigma is set almost entirely by the threshold of the pass gate on the written
side. It is left as it is because the write margin stands far above its allowance, and a wider
pass gate would cost read margin and leakage.

Chosen sizes
------------

All six devices are sg13_lv. The NMOS devices stay at the minimum length, because a longer NMOS
leaks more in this kit.

=========  =========  =========  ====================================================================
Device     Instances  W/L (um)   Set by
=========  =========  =========  ====================================================================
pull-down  XM1, XM2   0.40/0.13  cell ratio of 2 for the read lobe at fs and ff, within the leakage
                                 share of the off pull-down
pull-up    XM3, XM4   0.15/0.25  minimum width so that the pass gate wins a write. The length of 0.25 um
                                 cuts the off-current at ff from 0.50 nA (at 0.18 um) to 0.31 nA
                                 and costs about 9 mV of read margin
pass gate  XM5, XM6   0.20/0.13  read current, and write strength against the pull-up. A pass gate
                                 at the minimum width of 0.15 um leaked more, not less (1.61 against
                                 1.51 nA for a cell with 0.30 um pull-downs)
=========  =========  =========  ====================================================================

Results
-------

The figures come from the read_snm and write_margin rows of the sign-off run of commit a22a46f,
the nominal ones from the nominal cell and the mismatch ones from 30 samples at each corner. The
lobe sigma of the 30-sample run is given for the lobe with q low and the lobe with q high. The
write margin is the smaller of a write of 0 through BL and a write of 1 through BLB on the same
draw, and its sigma is that of the smaller of the two. The estimate is the model bench's
sensitivity sum, taken at that corner.

======  ========  =========  ===============  ========  =========  =========  =========  ========
Corner  Read SNM  Read SNM   Lobe sigma, 30   Estimate  Write      Write      Write      Estimate
        nominal   min of 30  samples (mV)     (mV)      nominal    min of 30  sigma, 30  (mV)
        (mV)      (mV)                                  (mV)       (mV)       (mV)
======  ========  =========  ===============  ========  =========  =========  =========  ========
tt      231.1     193.6      16.7 / 13.2      14.5      439.6      392.1      19.3       19.1
ss      252.7     218.2      16.5 / 12.6      14.5      316.0      266.8      20.3       19.9
ff      177.2     137.7      17.1 / 14.0      14.8      576.7      531.7      17.7       18.9
sf      222.6     186.5      16.8 / 12.9      14.6      351.0      302.7      19.4       19.3
fs      173.6     138.4      16.5 / 12.8      14.3      439.6      392.1      19.0       19.0
======  ========  =========  ===============  ========  =========  =========  =========  ========

The worst read corner is fs. Taking the larger 30-sample lobe sigma there (16.5 mV), the nominal
minus 3.6 sigma is 114 mV, and the nominal is 10.5 sigma. At ff the same figures are 116 mV and
10.4 sigma. The worst write corner is ss, where the nominal is 15.5 times the sampled sigma of
the smaller side. The 30-sample sigmas
at sf and fs agree with the estimate within 15%, close to the spread of a sigma taken from 30
samples (13%), and the two lobes lie on either side of it.

You can rerun any of these rows with, for example,
``signoff sim signoff/badlane.toml read_snm --corner fs --samples 30`` from the project root.

Leakage per cell
----------------

The cell's share of the standby budget is 2.0 nA at ff, 1.32 V and 85 C, with WL at 0 and both
bitlines at VDD. In that state three devices are off with the full supply across them. Their
currents below come from single-device DC runs at ff. The cell figure comes from a transient of
one cell holding q low, averaged from 30 to 40 ns, which is not a project bench.

=====================================  ==================  ==========
Device                                 Condition           ff (nA)
=====================================  ==================  ==========
pull-down on the high side (XM2)       gate at 0, 1.32 V   0.69
pull-up on the low side (XM3)          gate at 1.32 V      0.31
pass gate on the low side (XM5)        WL at 0, BL at VDD  0.43
Sum of the three off devices                               1.42
Cell, nominal                                              1.52
Cell, mean of 30 samples                                   1.55
Cell, highest of 30 samples                                2.57
=====================================  ==================  ==========

The budget applies to the mean over the 256 cells, because the macro's figure is their sum. Note
that a single cell can exceed 2.0 nA under mismatch.

Read current
------------

The read current is taken with BL at VDD, WL at VDD and q low, from the same single-cell
transient. The access budget needs about 12 uA at sf to develop the split in time.

======  ============  ==============
Corner  Nominal (uA)  Min of 30 (uA)
======  ============  ==============
ss      32.9          27.8
sf      36.5          31.5
======  ============  ==============

Sense amplifier
---------------

A column fails when the bitline split at sense enable is smaller than the sense amplifier's
input offset. Its share of the yield target gives 4.5 sigma of the combined spread of split and
offset, and the design aims at 5. The bitline_split row also asks that the split less 3.4 of its
own sigma stays above 80 mV. The architecture sets an offset sigma of 9 mV or less as the sizing
aim, against the row's limit of 12 mV.

The amplifier is a StrongARM latch with a 26 fF MIM capacitor on each input drain. Two output
inverters buffer its outputs into the set and reset drivers of a NAND set-reset latch, which
drives Q through a buffer. The decision is taken while the input pair discharges the drain
capacitors and the cross-coupled pairs take over, so only the devices up to the output inverters
move the offset. The drain capacitors lengthen that integration. With them the threshold of a
cross-coupled NMOS reaches the input at 1.07 times its own value at tt, and at 2.6 times without
them (``python3 benches/offset_terms.py --amp COPY --device XMN1 --term threshold``, where COPY
is spice/sense_amp.sp without XCD1 and XCD2, schematic). The input pair is at L = 0.3 um, so that
its 2 nm length spread stays at 0.7%. A MIM capacitor was chosen over a MOS capacitor because a
MOS capacitor of the same value draws gate current in standby.

The sense_offset bench precharges both bitlines to levels that differ by the input, lets them float
from 0.3 ns and fires SAE through a kit buffer loaded so that it rises as the sense timer drives
it in the macro. Each line carries the drawn line outside the amplifier: the extracted array's
line capacitance (20.43 fF on BL and 18.05 fF on BLB, its lightest corner) and the extracted
precharge and write driver, whose comb of wire on BLB balances the two lines. It bisects the
input over plus and minus 80 mV to within 0.02 mV, and a step that is still unresolved 1 ns
before the end of its 5.2 ns window is taken as the trip point. The sigma, mean and range of 30
fixed-seed samples below come from the sense_offset row of the CI run of commit 86faa4f, on the
extracted amplifier.

======  ============  ==========  ===============
Corner  Sigma of 30   Mean of 30  Range of 30
        samples (mV)  (mV)        (mV)
======  ============  ==========  ===============
tt      4.54          -0.53       -9.17 to 11.28
ss      3.96          -1.80       -9.83 to 8.96
ff      5.58          1.59        -9.19 to 14.62
sf      4.48          -0.52       -9.11 to 11.14
fs      4.82          -0.36       -9.54 to 11.94
======  ============  ==========  ===============

The 9 mV aim is met at every corner, and the worst corner is ff with 5.58 mV. The sigma is lower
than on the earlier bench, which loaded each line with 37 fF: the drawn line is lighter (31 fF on
an even column), and its kickback, which the balance makes common to both lines, no longer adds a
differential part. The mean lies within 1.8 mV of zero, within about 2.5 times its own standard
error, and the systematic offset without mismatch is given in the datasheet. The single-term
estimate below was made on the earlier bench, with 37 fF a line, and was not rerun on the drawn
line:

======  ============  ========  =========  =======  ========
Corner  Sigma of 30,  Estimate  Explained  Resolve  SAE to Q
        37 fF (mV)    (mV)                 (ps)     (ps)
======  ============  ========  =========  =======  ========
tt      6.60          6.55      99%        302      676
ss      5.98          5.84      98%        504      1079
ff      7.95          7.87      99%        217      505
sf      6.45          6.35      99%        418      887
fs      6.84          6.76      99%        355      843
======  ============  ========  =========  =======  ========

On that bench the terms explained 98% to 99% of the sampled sigma at the five corners, well inside
the spread of about 13% of a sigma taken from 30 samples, and the same seeds are drawn at every
corner. The resolve time (SAE to the falling StrongARM output) and the time from SAE to Q are
nominal, with an 80 mV input, on the schematic.

benches/offset_terms.py finds the terms. It runs the same bench on nominal models, with the
bisection extended to 19 runs, which resolves the offset to 1.2 uV, and with each run taken on
to 5.2 ns so that an input very close to the offset still resolves. One device at a time is
replaced by a copy of the kit's schematic subcircuit whose threshold (delvto), mobility factor
(factuo), width or length is moved by plus and minus one sigma of the kit's mismatch model. Half
the difference of the two offsets is the term. The MIM capacitors are scaled by their own sigma,
1% over the root of the area in um2, which is 0.24% at 4.2 by 4.2 um. Each corner also runs all
devices through the copies unmoved, and that offset must equal the kit's own within 0.02 mV. At
every corner the two agreed to the printed digit. The table below comes from ``python3
benches/offset_terms.py --corner tt --corner ff --corner ss --corner sf --corner fs -j 2 --out
build/work/sense/terms5`` (schematic). It makes 238 bisections a corner and writes terms.csv in
each corner's folder. You can limit a run to some devices or terms with ``--device`` and
``--term``.

============  =========  ===========  ========  ========  ========  ========  ========
Devices       W/L (um)   Term         One       Shift at  Share at  Shift at  Share at
                                      sigma     tt (mV)   tt        ff (mV)   ff
============  =========  ===========  ========  ========  ========  ========  ========
XMIN1, XMIN2  6/0.3      threshold    2.91 mV   2.912     19.79%    2.915     13.71%
XMIN1, XMIN2  6/0.3      mobility     0.37%     -0.692    1.12%     -0.941    1.43%
XMIN1, XMIN2  6/0.3      width        4 nm      -0.063    0.01%     -0.091    0.01%
XMIN1, XMIN2  6/0.3      length       2 nm      0.710     1.18%     1.504     3.65%
XMN1, XMN2    4/0.4      threshold    3.08 mV   3.306     25.51%    3.910     24.67%
XMN1, XMN2    4/0.4      mobility     0.40%     -0.438    0.45%     -0.751    0.91%
XMN1, XMN2    4/0.4      width        4 nm      -0.067    0.01%     -0.107    0.02%
XMN1, XMN2    4/0.4      length       2 nm      0.123     0.03%     0.693     0.77%
XMP1, XMP2    1.2/0.3    threshold    3.67 mV   -0.543    0.69%     -1.017    1.67%
XMP1, XMP2    1.2/0.3    mobility     0.55%     0.164     0.06%     0.420     0.29%
XMP1, XMP2    1.2/0.3    width        4 nm      -0.061    0.01%     -0.032    0.00%
XMP1, XMP2    1.2/0.3    length       2 nm      -0.432    0.44%     -0.992    1.59%
XMR1, XMR2    0.2/0.13   threshold    13.64 mV  0.025     0.00%     0.036     0.00%
XMR1, XMR2    0.2/0.13   mobility     2.05%     -0.018    0.00%     -0.034    0.00%
XMR1, XMR2    0.2/0.13   width        4 nm      0.205     0.10%     0.282     0.13%
XMR1, XMR2    0.2/0.13   length       2 nm      0.108     0.03%     0.191     0.06%
XMR3, XMR4    0.15/0.13  threshold    15.75 mV  0.000     0.00%     -0.002    0.00%
XMR3, XMR4    0.15/0.13  mobility     2.36%     -0.002    0.00%     -0.002    0.00%
XMR3, XMR4    0.15/0.13  width        4 nm      0.026     0.00%     0.040     0.00%
XMR3, XMR4    0.15/0.13  length       2 nm      0.008     0.00%     0.016     0.00%
XMB1N, XMB2N  0.15/0.13  threshold    27.93 mV  0.075     0.01%     0.309     0.15%
XMB1N, XMB2N  0.15/0.13  mobility     3.58%     -0.009    0.00%     -0.057    0.01%
XMB1N, XMB2N  0.15/0.13  width        4 nm      0.220     0.11%     0.397     0.25%
XMB1N, XMB2N  0.15/0.13  length       2 nm      0.092     0.02%     0.138     0.03%
XMB1P, XMB2P  0.6/0.25   threshold    5.68 mV   -0.205    0.10%     -0.308    0.15%
XMB1P, XMB2P  0.6/0.25   mobility     0.85%     0.019     0.00%     0.038     0.00%
XMB1P, XMB2P  0.6/0.25   width        4 nm      0.186     0.08%     0.300     0.14%
XMB1P, XMB2P  0.6/0.25   length       2 nm      0.110     0.03%     0.191     0.06%
XMB3N, XMB4N  0.3/0.13   threshold    19.75 mV  0.007     0.00%     0.013     0.00%
XMB3N, XMB4N  0.3/0.13   mobility     2.53%     -0.001    0.00%     -0.002    0.00%
XMB3N, XMB4N  0.3/0.13   width        4 nm      -0.006    0.00%     -0.009    0.00%
XMB3N, XMB4N  0.3/0.13   length       2 nm      -0.003    0.00%     -0.005    0.00%
XMB3P, XMB4P  0.3/0.25   threshold    8.03 mV   0.002     0.00%     0.001     0.00%
XMB3P, XMB4P  0.3/0.25   mobility     1.20%     -0.001    0.00%     0.000     0.00%
XMB3P, XMB4P  0.3/0.25   width        4 nm      -0.011    0.00%     -0.015    0.00%
XMB3P, XMB4P  0.3/0.25   length       2 nm      -0.006    0.00%     -0.008    0.00%
XCD1, XCD2    4.2/4.2    capacitance  0.24%     0.317     0.23%     0.414     0.28%
all others               all four               0.000     0.00%     0.000     0.00%
============  =========  ===========  ========  ========  ========  ========  ========

Each row gives the term of the first device named. Its mirror moves the offset by the same amount
with the opposite sign, to within 0.001 mV, and has the same share. The share is one device's
part of the summed variance at that corner, so a pair gives twice its share. The other devices
are the tail (XMTAIL), the NAND latch (XML1 to XML8) and the Q buffer (XMQN, XMQP). None of their
terms moves the offset by 0.001 mV, because the tail is common to both sides and the others
switch only after the decision.

At tt the thresholds of the cross-coupled NMOS and of the input pair give 91% of the
variance. At ff they give 77%, and the length terms of the input pair and of both
cross-coupled pairs grow to 12%. The threshold of a cross-coupled NMOS reaches the input at
0.91 times its own value at ss and at 1.27 times at ff, so it is the largest term at every corner
but ss, although it is not the input.

The committed sizes meet the aim at every corner, so no sizing change was tried. Note that the
amplifier is over the architecture's stage budget for its resolve time at the slow corners. At ss
it resolves in 504 ps and Q follows 1079 ps after SAE, against 0.25 ns for the StrongARM and
0.60 ns with the set-reset latch and Q driver, and at sf the figures are 418 and 887 ps. The read
access of the whole macro at ss is 1.84 ns for a write and its read on a quiet phase of the ripple
(``signoff sim sweeps/crossings.toml write_read --corner ss --out build/work/sense/wr_ss``), and
2.25 ns for the slowest read of the checkerboard (CI run of commit 0027283), both with the
extracted array and the other blocks on the schematic. That is 0.04 and 0.45 ns over the 1.80 ns
total of the access budget, and inside the specification's 4.5 ns and its 3.5 ns stretch row. Larger devices in the input pair
or the latch would lower the offset further but slow the resolve.

Sense timer
-----------

The timer delays the clock by six stages, each of which pulls down through three minimum NMOS in
series, so that its delay follows the NMOS across the corners, as the cell's read current does.
SAE is the AND of the clock, the delayed clock and RD. The count must be even, so that the delayed
clock keeps the clock's phase. The architecture asks for a nominal split of at least 120 mV at sf
on the whole macro, and for SAE to stay behind the wordline's 50% point at ff by more than the
spread between the timer and the row path over the corners. Four stages met both on the wire
estimate, and six were needed once the array was drawn (Drawn array loads far above the wire
estimate, in the design failures).

The window spread below comes from the CI run of commit 0027283, whose checkerboard simulated
the extracted array with every other block on the schematic. The window from the wordline's 50%
point to SAE and the delay from the clock edge to that point were taken for each of the
checkerboard's six reads from that run's waveforms, by a one-off script that is not kept. Scaled by
the ratio of the row delay at ff to the row delay at the corner, the window of one read spread
over the five corners by 9 to 26 ps, depending on the read, while the window at ff was 142 to
164 ps on the same reads, so SAE stayed behind the wordline there by more than five times the
spread.

The table comes from the CI run of commit 86faa4f, with the array, the column blocks and the row
blocks extracted. The bitline_split bench is a reduced macro with the drawn blocks extracted and
the drawn array's wire as capacitors, and it places the part of the wire that lies between BL and
BLB between the two lines. The checkerboard's own rows give, over all reads, the shortest window
at each corner and the slowest row delay:

======  ==============  ============  ============  =============  ===========
Corner  Shortest        Slowest row   Checkerboard  Bench          Checkerboard
        window (ps)     delay (ps)    split (mV)    nominal (mV)   over bench
======  ==============  ============  ============  =============  ===========
tt      238.9           491.5         292.3         298.2          0.980
ss      367.1           880.2         247.5         240.7          1.028
ff      184.5           350.0         330.2         359.3          0.919
sf      309.2           651.3         224.1         242.2          0.926
fs      308.3           657.1         279.1         299.0          0.933
======  ==============  ============  ============  =============  ===========

The checkerboard column is the smallest split of its six reads, whose addresses were set in the
cycle before, on the rippled supply, over all 16 columns, and it comes at sf to 224.1 mV against
the 120 mV that the timer is set for there. The last column is the split_agreement goal of each
corner, which must lie between 0.9 and 1.1. The smallest split of each corner comes from the read
that meets the ripple 3.5 ns after it steps down (see the ripple phase sweep). A read whose address
moves at the setup limit has a smaller split at ss, so sf is the corner of the smallest split only
for reads whose address was set in the cycle before. The row delay at ss is above the 700 ps that
the architecture gives the clock buffer, WLEN, row gate and driver, because the decoder's time from
an address that moves 0.5 ns before the edge adds to the clock's, and the wordline_delay stretch
row prints it. Read access stays inside its limit and its stretch row.

The margin of a column compares the 30-sample split of the bitline_split bench with the sense
offset of the same run:

======  =====  =====  =====  ============  ======  ===========
Corner  Mean   Sigma  Min    Offset sigma  Margin  Mean less
                                                   3.4 sigma
======  =====  =====  =====  ============  ======  ===========
tt      300.4   15.7  267.2  4.54          18.3    246.9
ss      244.2   18.3  204.6  3.96          13.1    182.1
ff      360.1   14.0  332.3  5.58          23.9    312.6
sf      244.5   15.3  211.2  4.48          15.3    192.4
fs      301.4   16.7  266.8  4.82          17.3    244.6
======  =====  =====  =====  ============  ======  ===========

All figures are in mV but the margin, which is in sigma: the mean split over the root sum of
squares of the split sigma and the offset sigma. The smallest margin is 13.1 sigma at ss, against
the 5 sigma aim, and there the split less 3.4 of its sigma is 182.1 mV, against 80 mV. The split's
sigma is 3.9% to 7.5% of its mean at the five corners, where the four-stage timer on the wire
estimate gave 10% to 17% (the first sign-off run of the whole macro, commit a879801).
