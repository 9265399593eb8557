Extended run
============

The specification asks for the full 16-word pattern on the extracted array as a recorded run
outside CI. It writes the checkerboard (0x5555 in even rows, 0xAAAA in odd rows) into all 16 rows
and reads every row back, then does the same with the inverse. Both are written and read in
blocks of eight rows, the checkerboard's blocks upward and the inverse's downward, so that every
read changes every Q. The 64 cycles run as four decks of 16 cycles side by side, one block each
(benches/extended_1.sp to extended_4.sp, typed out by benches/make_benches.py). Each deck starts
from the words and the output word that the blocks before it leave, set by .ic and .nodeset, and
its measurement checks all 256 cells and the 16 output latches against that state before its
first clock edge, and against the state it must leave 0.2 ns before the clock edge that follows
its last cycle. Every read is checked on all 16 bits, and a Q that moves in a write cycle counts
as a bit error, as in the checkerboard.

The runs are at ss (1.08 V, 0 C), the corner of the slowest access, on a quiet supply, with the
array extracted from the drawn layout and every other block on the schematic. You run them with
``make extended`` (about 80 minutes on 4 cores), which prints each deck's report every four
cycles and calls::

    signoff sim sweeps/crossings.toml extended_1 extended_2 extended_3 extended_4 --corner ss -j 4 --out build/extended

The figures below come from that command on commit 2fd8f9f. Run time is the wall time from the
start of the command to the end of the deck's measurement, with four cores given to the four
decks and nothing else running on them.

====  ====================  ======  ======  =====  =====  =====  =====  ==========  ========
Part  Rows                  Access  Bit     Split  WL     WL     SAE    Nodes       Run time
                            (ns)    errors  (mV)   delay  off    after  checked at  (min)
                                                   (ps)   (ps)   WL     the end
                                                                 (ps)
====  ====================  ======  ======  =====  =====  =====  =====  ==========  ========
1     0 to 7, checkerboard  2.076   0       247.0  786.5  433.0  336.0  544         74
2     8 to 15, checkerboard 2.076   0       247.3  786.0  433.0  336.4  544         63
3     15 to 8, inverse      2.076   0       247.4  786.0  433.0  336.3  544         20
4     7 to 0, inverse       2.076   0       247.0  786.5  433.0  335.9  544         76
====  ====================  ======  ======  =====  =====  =====  =====  ==========  ========

Access is the slowest clock edge to Q of the deck's reads, split the smallest split at SAE over
its reads and all 16 columns, WL delay the slowest clock edge to the wordline's 50% point, WL off
the shortest time from a wordline below 10% to precharge on, and SAE after WL the shortest window
from the wordline's 50% point to SAE. Rows gives the order of the reads.

All 64 cycles passed with no bit error, and every cell and output latch held its expected level
at the start and the end of each deck, so no read upset a cell and no write disturbed another row.
The figures agree across the four blocks within 0.5 mV and 0.6 ps, so neither the row nor the
written value moves them. On the quiet supply the slowest access at ss is 2.076 ns, against 2.25
ns in the checkerboard, whose rippled supply steps down as a read starts, and the smallest split
is 247 mV, against 232 mV there (CI run of commit 0027283). The wordline delay of 786 ps at ss is
above the 700 ps of the wordline_delay stretch row, as in the checkerboard.

The four decks took 20 to 76 minutes for the same number of cycles. The deck of part 3 started
from a state that the others also pass through, so the spread lies in the solver's steps and was
not looked into further.
