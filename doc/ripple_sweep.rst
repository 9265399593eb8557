Ripple phase sweep
==================

The supply of the checkerboard carries a square ripple of 100 mV peak to peak with a 4 ns period,
through 2 ohm. The clock period is 8 ns, so a ripple locked to the clock would meet every read at
the same phase. The sweep below moves the ripple against a read in 0.5 ns steps over its whole
period, at each of the five corners, to find the phases of the slowest access and of the smallest
bitline split. It runs outside CI.

The deck, benches/write_read.sp, writes 0x5555 into row 0 and reads it back on the rippled supply,
with the array extracted from the drawn layout and every other block on the schematic. Its
parameter ripple_delay delays the ripple. The read's clock edge is at 12 ns and the ripple steps
down, from 50 mV above the supply to 50 mV below it, at 2 ns plus the delay and every 4 ns after.
The phase in the tables is therefore the time from the ripple's last step down to the read's clock
edge, (2 ns less the delay) modulo 4 ns. At phases 0 to 2 ns the supply is low at the clock edge,
and at phase 3.5 ns it is high at the edge and steps down 0.5 ns later, while the bitlines split.

You run it with ``make ripple-sweep`` (about an hour on 4 cores), which calls::

    signoff sim sweeps/crossings.toml write_read --corner tt,ss,ff,sf,fs \
        --at ripple_delay=0,0.5n,1n,1.5n,2n,2.5n,3n,3.5n -j 4 --out build/ripple

The runs at tt, ss, ff and sf, and those at fs with delays 0 and 0.5 ns, come from that command on
commit 6db7efa. The eight fs runs come from the same command with ``--corner fs`` on commit af8a28c.
Between the two commits no netlist and no part of the deck changed, only comments of the sense
amplifier and the checkerboard's ripple. The fs runs at delays 0 and 0.5 ns gave the same figures
on both, to the printed digit. All figures are the nominal (no mismatch), with the array extracted.

Read access, clock edge to the last Q (ns):

===========  ======  ======  ======  ======  ======
Phase (ns)   tt      ss      ff      sf      fs
===========  ======  ======  ======  ======  ======
0.0          1.444   2.284   1.043   1.915   1.859
0.5          1.438   2.191   1.043   1.823   1.775
1.0          1.365   2.063   1.030   1.739   1.696
1.5          1.283   1.935   0.977   1.644   1.604
2.0          1.212   1.839   0.928   1.563   1.528
2.5          1.213   1.972   0.930   1.600   1.555
3.0          1.271   2.116   0.932   1.699   1.651
3.5          1.362   2.276   0.989   1.826   1.773
===========  ======  ======  ======  ======  ======

Bitline split at SAE, smallest of the 16 columns (mV):

===========  ======  ======  ======  ======  ======
Phase (ns)   tt      ss      ff      sf      fs
===========  ======  ======  ======  ======  ======
0.0          273.5   247.8   302.3   230.4   275.0
0.5          273.9   245.5   302.5   230.5   273.8
1.0          274.0   250.4   302.5   224.0   269.3
1.5          276.7   245.9   300.0   230.6   277.5
2.0          277.6   248.8   309.0   236.0   281.7
2.5          277.4   249.9   309.1   235.9   282.5
3.0          277.6   239.3   309.1   235.2   282.2
3.5          258.1   233.5   301.6   214.9   263.6
===========  ======  ======  ======  ======  ======

No run had a bit error. The slowest access is at
phase 0 at every corner: the read starts just as the supply steps down, and the wordline, the
timer and the sense amplifier all run on the low supply. At ss phase 3.5 ns comes within 8 ps of
it, and at ff phase 0.5 ns ties with it. The smallest split is at phase 3.5 ns at every corner but
ff: the supply is high while the timer runs, so SAE fires early, and it steps down while the
bitlines split. At ff the smallest split is at phase 1.5 ns, 1.6 mV below phase 3.5 ns. Across
the phases the access moves by 19% at tt and 24% at ss, and the split by 7% at tt and 9% at sf.
The largest access, 2.284 ns at ss, lies well inside the specification's 4.5 ns, and the smallest
split, 214.9 mV at sf for a read whose address does not move, stays above the 120 mV that the
sense timer aims at there.

The checkerboard of the sign-off run delays its ripple by a further 0.5 ns before each of its six
reads (RIPPLE_STEP_NS in benches/make_benches.py). Between them its reads meet phases 0.0, 0.5,
1.0, 1.5, 3.0 and 3.5 ns, which include phase 0 of the slowest access, phase 3.5 ns of the
smallest split, and phase 1.5 ns of the smallest split at ff. tests/test_generated.py checks those phases in the
generated deck.
