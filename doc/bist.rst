Self-test controller
====================

The self-test controller (rtl/bist.sv, module ``bist``) tests the 16 words of Badlane through
the macro's own pins with March C-. It runs the algorithm once on a solid background and once on
a checkerboard, makes one macro operation in every clock cycle, and records the first read that
returns a wrong word. When the last read has been checked it raises ``done``, and from then on the
macro is idle and the results hold until the next reset.

Algorithm
---------

March C- is made of six elements. Each element visits every word in its address order and applies
its operations to that word before it moves to the next one. An operation takes one cycle, so an
element of two operations takes 32 cycles and a background takes 160, 80 of them reads and 80
writes.

=======  ====================  ==========
Element  Address order         Operations
=======  ====================  ==========
0        upward (any order)    w0
1        upward, word 0 to 15  r0, w1
2        upward                r1, w0
3        downward, 15 to 0     r0, w1
4        downward              r1, w0
5        upward (any order)    r0
=======  ====================  ==========

The data written as 0 and 1, and expected in the reads, depend on the background.

============  ================  ===============  =========
Background    0 in even words   0 in odd words   1
============  ================  ===============  =========
solid         0x0000            0x0000           0xFFFF
checkerboard  0x5555            0xAAAA           the inverse of 0
============  ================  ===============  =========

The solid background runs first. The whole test is 320 operations.

Ports
-----

============  =========  =====  ==================================================
Port          Direction  Width  Function
============  =========  =====  ==================================================
clk           in         1      the macro's CLK, 125 MHz
rst_n         in         1      reset, active low
mem_re        out        1      to the macro's RE
mem_we        out        1      to WE
mem_a         out        4      to A
mem_d         out        16     to D
mem_q         in         16     from Q
done          out        1      the test has ended
fail          out        1      some read returned a wrong word
fail_address  out        4      the word of the first failing read
fail_bit      out        4      the lowest failing bit of that read
============  =========  =====  ==================================================

During a read, ``mem_d`` carries the word that the read must return. The macro ignores D in a
read cycle, and the controller compares Q with this copy one period later.

Reset
-----

Asserting ``rst_n`` clears every register at once, without waiting for the clock. The release is
synchronised by two registers on the rising edge, so the test starts at the falling edge after
the second rising edge that follows the release, and ``done`` rises on the 323rd rising edge after
it. Every output has a defined value at all times once ``rst_n`` has been low.

============  ==============  ======================================================
Output        In reset        After done
============  ==============  ======================================================
mem_re        0               0
mem_we        0               0
mem_a         0               the last read's word (15)
mem_d         0               the last read's expected word (0xAAAA)
done          0               1
fail          0               1 when any read failed, else 0
fail_address  0               the word of the first failing read, else 0
fail_bit      0               the lowest failing bit of that read, else 0
============  ==============  ======================================================

The controller issues no read or write while ``rst_n`` is low. A reset during the test starts it
again from element 0 of the solid background. Because the outputs change as soon as ``rst_n``
falls, you should assert it at least 0.5 ns away from a rising clock edge. Otherwise the macro's
setup or hold is violated, and the word addressed in that cycle can be lost. The restarted test
writes every word before it reads it, so such a loss never shows as a failure.

Timing at the macro's pins
--------------------------

The macro samples RE, WE, A and D at the rising edge of CLK and needs them stable from 0.5 ns
before to 0.5 ns after it. The controller drives ``mem_re``, ``mem_we``, ``mem_a`` and ``mem_d``
from registers on the falling edge, so each input changes half a period (4 ns) from either rising
edge, less the register's clock-to-output delay.

A read is sampled at a rising edge, and the controller compares ``mem_q`` at the next rising edge,
8 ns later. This leaves room for the specification's longest access of 4.5 ns plus the
register's setup. An operation sampled at that same edge can move Q only after the macro's
access time, which is the hold that ``mem_q`` gets. In simulation an X or Z on ``mem_q`` counts as
a mismatch, so a read of an unknown word always fails.

Bench
-----

The command bench ``benches/bist.py`` compiles the controller with the timed model
(model/badlane.sv) and a testbench in Icarus Verilog (``iverilog -g2012``), and runs it with two
parameter files of the model. tests/cases/bist_model.params gives a read access of 4.5 ns, the
specification's limit, and tests/cases/bist_model_short.params gives 1.0 ns. At each access the
bench runs the fault-free model, the model with each of eight faults, and the reset test, which
makes 20 runs in all.

benches/bist_tb.sv releases ``rst_n`` after four cycles, waits up to 400 rising edges for
``done`` and then checks for 16 more cycles that the results hold and that the macro stays idle.
At every rising edge it compares the operation that the macro takes with its own list of the
320 operations of March C-, and it measures the longest time from a read's edge to a change of Q.
A run ends right when all of these hold:

* ``done`` is 1.
* ``fail`` is 0 with ``fail_address`` and ``fail_bit`` at 0, or for a fault, ``fail`` is 1 with
  the word and bit of the table below.
* The macro took 160 reads and 160 writes, in the March C- order.
* The results held, and the model reported no timing violation.

Each fault is planted in its own copy of the model, where it replaces the statement
``words[address] = data;`` of the ``store`` task. Every write to the storage goes through that
statement, so a fault acts on writes alone, and reads see what the faulty writes left. The expected word and bit are those of
the first failing read that March C- predicts, which for all eight faults comes in the solid
background.

==========================  ========================================  ===============================
Fault                       Planted as                                Expected first failure
==========================  ========================================  ===============================
stuck_at_0                  word 5 bit 3 cleared in every write       word 5 bit 3, r1 of element 2
stuck_at_1                  word 10 bit 12 set in every write         word 10 bit 12, r0 of element 1
transition_up               word 7 bit 0 kept at 0 once it is 0       word 7 bit 0, r1 of element 2
transition_down             word 12 bit 15 kept at 1 once it is 1     word 12 bit 15, r0 of element 3
inversion_aggressor_below   a rise of word 3 bit 2 inverts word 9     word 9 bit 6, r0 of element 1
                            bit 6
inversion_aggressor_above   a rise of word 12 bit 8 inverts word 4    word 4 bit 11, r1 of element 2
                            bit 11
idempotent_aggressor_below  a rise of word 2 bit 5 sets word 13       word 13 bit 0, r0 of element 1
                            bit 0 to 1
idempotent_aggressor_above  a rise of word 14 bit 4 sets word 1       word 1 bit 9, r0 of element 3
                            bit 9 to 1
==========================  ========================================  ===============================

A rise is a write that takes the aggressor bit from 0 to 1.

The reset test (benches/bist_reset_tb.sv) runs the fault-free model with the clock running from
time 0. It holds ``rst_n`` low from time 0 for five cycles, releases it 1 ns after a rising edge,
asserts it again 1 ns after a falling edge in the last element of the solid background, releases
it three cycles later and runs the test to ``done``. Every output is checked for X or Z at every
clock edge and 1 ps after each change of ``rst_n``, and while ``rst_n`` is low each output must
also be at its reset value. The test must then end with ``done`` at 1 and ``fail`` at 0, and the
results must hold.

The bench prints two figures:

===============  =========================================================================
Figure           Meaning
===============  =========================================================================
failures         runs that ended wrong, counting a fault that was not caught
unknown_outputs  outputs found X or Z in the reset tests, each counting once at each check
===============  =========================================================================

A run that reaches its cycle limit without ``done`` counts as a failure, and the bench then
exits non-zero after it has printed the figures. It exits non-zero without figures when iverilog
or vvp is missing, a compile fails, vvp ends with an error or prints an ERROR or FATAL line, a
run's result line is missing, repeated or garbled, the store statement is not found exactly once
in the model, or the longest read-to-Q time of a run differs from its parameter file's access by
more than 0.01 ns.

Running it
----------

You run the bench from the project's root with::

    python3 benches/bist.py

It works in ``$SIGNOFF_DIR`` when that is set, else in build/work/bist/run, where each run leaves
its log and each fault its copy of the model. It needs Icarus Verilog 13 and took 1.1 s on the
last run. The unit tests of its parsing and counting, which also run the testbenches on three broken
copies of the controller and the whole bench once, run with
``python3 -m unittest tests/test_bist.py``.

``python3 benches/bist.py`` on commit a2f8586 passed all 20 runs and printed ``failures = 0`` and
``unknown_outputs = 0``, and the bist bench of ``signoff run signoff/badlane.toml`` on commit
be8ce1e printed the same.

================  ========  ========================================  =========
Run               Access    Result                                    Passed
                  (ns)
================  ========  ========================================  =========
fault-free        4.5, 1.0  done after 323 cycles, fail 0             both
each fault        4.5, 1.0  fail 1 at the expected word and bit       all 16
reset test        4.5, 1.0  997 checks, 0 unknown, then done, fail 0  both
================  ========  ========================================  =========

The planted logic fault tests/faults/descending_and_for_or.patch writes ``&&`` for ``||`` in the
decode of the descending elements, so elements 3 and 4 run upward. Applied with ``patch -p1`` to a
copy of the project in build/work/bist/faulty, it made the same command print ``failures = 18``.
Every run but the reset tests left the March C- order, and the idempotent coupling fault with its
aggressor above the victim was not caught at either access.
