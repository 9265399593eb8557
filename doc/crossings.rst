Crossings of the ranges
=======================

The five corners of the specification pair the slow process with low supply and cold, and the
fast process with high supply and heat. The specification allows the supply from 1.08 to 1.32 V
and the junction from 0 to 85 C at every process, so the crossings below were run once, outside
CI, with each block's shortest bench at its nominal (no mismatch). Passives are paired against
the transistors in the last two.

======== ======= ====== ===== ============
Crossing Process Supply Temp  Resistors and
                 (V)    (C)   capacitors
======== ======= ====== ===== ============
ss_hot   ss      1.08   85    wcs
ff_low   ff      1.08   85    bcs
ff_cold  ff      1.32   0     bcs
sf_cold  sf      1.08   0     typical
fs_cold  fs      1.08   0     typical
sf_high  sf      1.32   85    typical
fs_high  fs      1.32   85    typical
ss_bcs   ss      1.08   0     bcs
ff_wcs   ff      1.32   85    wcs
======== ======= ====== ===== ============

You run them with ``make crossings`` (about 30 minutes on 4 cores), which calls::

    signoff sim sweeps/crossings.toml read_snm write_margin sense_offset bitline_split write_read \
        --corner ss_hot,ff_low,ff_cold,sf_cold,fs_cold,sf_high,fs_high,ss_bcs,ff_wcs --samples 0 -j 4 --out build/crossings

and leaves its table in build/crossings/spec/table.md.

Results
-------

The figures below come from that command on commit cdba027. read_snm, write_margin,
sense_offset and bitline_split are block benches on the schematic (bitline_split carries the
extracted wire of the array as capacitors). write_read writes a word and reads it back through
the whole macro with the extracted array, on the rippled supply at phase zero.

========  ====  =======  =======  ======  =======  ======  ======  =======
Crossing  SNM   Write    Resolve  Split   Access   Errors  Split   WL
          (mV)  margin   (ps)     bench   (ns)             macro   delay
                (mV)              (mV)                     (mV)    (ps)
========  ====  =======  =======  ======  =======  ======  ======  =======
ss_hot    228   354      509      256     1.90     0       245     726
ff_low    167   435      294      315     1.27     0       266     485
ff_cold   218   535      197      374     0.85     0       314     332
sf_cold   249   314      410      264     1.52     0       240     581
fs_cold   206   401      347      314     1.47     0       284     578
sf_high   244   492      292      294     1.09     0       266     416
fs_high   189   579      253      362     1.08     0       326     419
ss_bcs    253   316      450      301     1.80     0       251     708
ff_wcs    177   578      240      315     0.95     0       307     355
========  ====  =======  =======  ======  =======  ======  ======  =======

SNM is the smaller lobe of the read butterfly, the write margin is the bitline level at which
the cell flips, and resolve is the sense amplifier's time from SAE to a resolved output at its
bisected input. Access is the clock edge to the latched Q, and the macro's split is taken at SAE
on all 16 columns. Every crossing meets every row, with the least margin in the read SNM at
ff_low (167 mV against 90 mV) and the slowest access at ss_hot (1.90 ns against 4.5 ns). The
nominal offset of the amplifier, which has no mismatch at these runs, stays at the bisection's
own step of 0.14 mV everywhere, so it is not listed.

The whole-macro run at ff_low did not finish with the project's simulator options. Its operating
point crawled through dynamic gmin stepping for the bench's 30 minutes and gave no figure. The
same deck with gmin stepping turned off (``.option gminsteps=0``) found its operating point by
source stepping within a minute and gave the figures in the table. Those options do not serve
at ss, where source stepping fails and the operating point then takes minutes, so the
whole-macro decks keep dynamic gmin stepping, which serves the five corners of the
specification. See the design failures, Operating point lost at ff and low supply.

Wiring spread
-------------

The drawn wiring is extracted for capacitance once, and the same netlists serve every corner: the
corners' res and cap keys select the kit's resistor and capacitor models and do not move Magic's
wire capacitance. ``make wiring`` shows the margin against interconnect spread. It extracts every
drawn block (the array, the precharge, the write driver and the sense amplifier), multiplies every
wire capacitor of a copy by 1.2 (scripts/scale_wiring.py), and runs the write_read deck on those
copies at ss and sf (sweeps/wiring.toml). The crossing's Metal3 on the odd columns, which the top
level carries as 3.17 and 3.56 fF, stays at its drawn value in that run.

The figures below come from ``make wiring`` on commit ff75e15, beside the same deck on the
typical extraction (``signoff sim sweeps/crossings.toml write_read --corner ss,sf``), both with
the column blocks extracted.

======  ===========  ==========  ============  ======  =============  ===============
Corner  Wire         Access      Split at SAE  Errors  Wordline to    Wordline off to
        capacitance  (ns)        (mV)                  SAE (ps)       precharge (ps)
======  ===========  ==========  ============  ======  =============  ===============
ss      typical      1.978       237.3         0       297            355
ss      times 1.2    2.035       206.3         0       296            346
sf      typical      1.666       224.2         0       253            267
sf      times 1.2    1.707       194.9         0       251            258
======  ===========  ==========  ============  ======  =============  ===============

With 20% more wire the access grows by 2.5 to 3% and the split at SAE falls by 13%, because the
bitlines are mostly wire while the timer, whose loads are schematic, does not slow down with
them. The split at sf stays at 195 mV, above the 120 mV that the timer is set for, and no bit
fails.
