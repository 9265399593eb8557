Design review
=============

The plan of the macro was read by reviewers who had no part in it, with only the
specification and the plan in hand. They worked concrete cases through it and
reported the faults they could show. The plan was then fixed, and no limit of the
specification was eased. A second reading of the plan added cases 8 to 10, and a reading of the first
sign-off run of the whole macro on the schematic added cases 11 to 14. A reading of the sign-off
run with the model and the controller (commit 10fed8d) added cases 15 to 22, and a review of the
plan to draw the periphery, add a replica sense enable and a second bank added cases 23 to 27.
Cases 24 to 26 belong to the replica step and stand as planned, with no covering run yet. A
review of the drawn column slice added cases 28 to 33, and the row slice's own runs case 34.
The table keeps each case, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Standby leakage could not close. The plan took the off-current at ff and 85 C as
       ten times typical, where the kit gives about 70, a longer NMOS leaks more, and the
       68 ring cells were left out. The macro came to 4.6 to 8 nA a bit.
     - critical
     - The ring is unpowered (its VDD at VSS, its n-well on VNW at VDD). The budget is
       rebuilt from the kit's off-currents: cells 2.0 nA each, ring 40 nA, columns 200 nA,
       rows and control 230 nA. NMOS off devices are short and narrow, PMOS off devices
       are lengthened, and the write driver has an off device in every standby path.
     - standby_leakage row; the leakage bench prints the current of cells, columns and
       rows apart.
   * - 2
     - Symmetric latches start metastable. ngspice puts an undriven cell or set-reset
       latch at its unstable midpoint, where a cell draws 10 to 28 uA at ff, and a first
       read has no defined access time.
     - critical
     - The ring is tied off. The array script sets every storage node, q of each cell by
       .ic and qb by .nodeset (holding both made the operating point take minutes), and
       the whole-macro decks set the output latches in the same way. The bitline_split
       bench holds both nodes of its 16 cells and latches by .ic. Every bench fails when a storage node it
       relies on lies between 10% and 90% of the supply as its window opens.
     - The storage check in benches/waveforms.py, butterfly.py and the margin and
       offset decks; tests/test_waveforms.py plants a cell at mid-supply. The model bench's
       whole-macro read runs four cycles, writes each row before it reads it, and times
       reads that change every Q; the model itself reports X until a word is written.
   * - 3
     - Sense enable fired on writes and outlived the clock. With the timer started by RE
       alone, a cycle with RE and WE high sensed the word being written, and SAE fell
       about 1 ns after precharge had turned on.
     - major
     - control decodes RD = RE and not WE. SAE = CLK and delayed CLK and RD, so it falls
       with the clock. Write and idle cycles never move Q.
     - checkerboard bench: cycle 4 is a write with RE and WE high, and a Q that moves in
       a write cycle counts as a bit error.
   * - 4
     - The falling edge could not run as planned. The wordline falls as slowly as it
       rises, so precharge met a half-on wordline, and the latches opened 0.1 to 0.2 ns
       after WLEN.
     - major
     - Precharge and the latch enable come from a replica of the WLEN path, a row gate
       and a wordline driver into a wordline-sized load, plus two gates.
     - wordline_off_before_precharge row (checkerboard.wl_off_to_precharge_ps at least 0
       at every corner).
   * - 5
     - The bitline split bench was optimistic. Without the control, decoder and real
       wordline and SAE loads its window was about 1.7 times the macro's.
     - major
     - The bitline_split bench reads column 0 through the real latches, control, timer,
       decoder and a wordline driver loaded by a full row, with SAE on all 16 sense
       amplifiers, after one idle clock cycle so that the timer starts as in a running
       macro.
     - bitline_split row. The checkerboard prints its smallest split at SAE, and the
       split_agreement goal of each corner holds it to 0.9 to 1.1 times the bench's nominal
       in every sign-off run. The bench places the drawn wire between BL and BLB as the
       extracted array does (Split bench blind to the wire between BL and BLB, in the design
       failures).
   * - 6
     - The mismatch allowance was too thin and its sigma too small. A 2.5 sigma guard
       fails a 30-sample minimum one run in six, the sigma used the threshold term alone,
       and a cell has four failure tails.
     - major
     - Sigma from all four terms of the kit's mismatch model, 5.33 sigma a tail, read SNM
       nominal at least 3.6 sigma above 90 mV, split at least 3.4 sigma above 80 mV, sense
       pair at L of 0.3 um or more.
     - read_snm, bitline_split and sense_offset_sigma rows; doc/yield_budget.rst. The model
       bench takes each sigma from all four terms of every device at the corner, and the
       sigma agreement goals hold the model's read and write sigmas within 40% of the
       30-sample ones at every corner (doc/model.rst).
   * - 7
     - CI run time. A 75 ns whole-macro transient of about 3,100 devices was estimated at
       8 to 30 CPU-minutes.
     - minor
     - Time step of 10 ps, .save of the measured nodes only, a ten-cycle pattern and a
       four-cycle read in the model bench. CI still takes about an hour, because the
       model bench's read is slow at ss and fs (CI over its time aim with the model
       bench, in the design failures).
     - CI prints each bench's CPU time, the command benches' included.
   * - 8
     - Input setup and hold were undefined. LE closes some time after the clock edge, so
       a controller flop that changes A soon after the same edge can land a write in the
       wrong row, while the model samples at the edge and passes.
     - major
     - Every input has a setup and a hold time of 0.5 ns at the pin. The checkerboard
       drives each input to its cycle's value only from 0.5 ns before to 0.5 ns after the
       edge, and to its complement outside that window. The model checks every input's
       setup and hold at every edge and drives Q to X on a violation. The controller
       drives the macro from the falling clock edge, and its flow holds the 0.5 ns setup
       and hold as output constraints.
     - checkerboard row at every corner; tests/test_model_sv.py; bist_setup_slack and
       bist_hold_slack rows.
   * - 9
     - The supply ripple was locked to the clock. With a 4 ns ripple and an 8 ns clock
       every read met the ripple at the same phase.
     - major
     - A sweep outside CI moves the ripple against a write and its read in 0.5 ns
       steps over its period at every corner. The checkerboard delays the ripple by a
       further 0.5 ns before each of its six reads, so that they meet six phases, among
       them the sweep's slowest access and smallest split.
     - checkerboard and read_access rows; ``make ripple-sweep`` (doc/ripple_sweep.rst).
   * - 10
     - Nothing checked the write margin over mismatch, so a model sigma that is too small
       could report 8 sigma for a cell that has 4.
     - major
     - write_margin also runs 30 fixed-seed samples at every corner, and a goal holds the
       model's write sigma within 40% of the sampled one at each corner.
     - write_margin_mismatch row; the write_sigma_agreement goals.
   * - 11
     - The sense offset sat close to its limit. Its 30-sample sigma was 11.6 mV at ff
       against 12 mV, while a sigma from 30 samples spreads by about 13%, and the device
       sensitivities explained only 7.6 mV of it. The bench fed both inputs through
       2 kohm, while a bitline floats at sense time and falls by 0.3 V within 50 ps of
       SAE at ff.
     - major
     - sense_offset precharges both lines and lets them float before SAE, with 37 fF on
       each and an SAE edge as slow as the macro's. benches/offset_terms.py moves each
       mismatch term of every device of the amplifier and its drain capacitors by one
       sigma, and the yield budget lists every term.
     - sense_offset_sigma row; the term table of the yield budget, Sense amplifier.
   * - 12
     - No read was repeated. Every read of the checkerboard followed a write of the same
       row, so a read that upset its cells would still have passed.
     - minor
     - The checkerboard reads each of its rows a second time with no write between, and
       a cell flipped by the first read shows as bit errors in the second.
     - checkerboard row at every corner, on the extracted array.
   * - 13
     - A bench that nothing ran. The row path deck stood in no configuration.
     - minor
     - The deck is removed. The checkerboard times the clock edge to the wordline's 50%
       point on every read.
     - wordline_delay stretch row, against the 0.70 ns that the architecture gives the
       clock buffer, WLEN, row gate and driver.
   * - 14
     - Stability and start-up were not stated. The specification asks for the stability
       of each feedback amplifier and the start-up of each self-biased block.
     - minor
     - The macro contains neither. The sense amplifier is a clocked latch that is reset
       every cycle, and every other block is static logic, so the README says so.
     - The README, Design.
   * - 15
     - The main job failed on a fresh clone. ``make checkerboard`` built the netlists but not
       the layout, and stopped at once for want of build/gds/array.gds. ``make sim`` had the
       same gap, and the checkerboard ran for about 22 minutes without a line of progress.
     - major
     - Every make target that reads a drawn block depends on ``make layout``, which draws every
       block. The checkerboard deck prints a line every two cycles, and ``make checkerboard``
       passes each one on as it comes (scripts/follow.py).
     - tests/test_follow.py; ``make checkerboard`` from a clean clone.
   * - 16
     - The corners did not move the drawn wiring. The corners' res and cap keys select the
       kit's resistor and capacitor models only, so the extracted wire capacitance was the same
       at every corner, while the datasheet called ss worst-case and ff best-case wiring.
     - major
     - The datasheet and the README say that the drawn wiring is typical at every corner.
       ``make wiring`` runs the write and its read at ss and sf with every extracted wire
       capacitance of every drawn block times 1.2.
     - ``make wiring``, recorded in doc/crossings.rst.
   * - 17
     - The write margin was measured on one side. Only BL was ramped, so a write of the other
       value, through the other pass gate and its own mismatch draw, was never measured, and
       the 30-sample minimum covered one tail of two.
     - major
     - write_margin ramps BL on a stored 1 and BLB on a stored 0 in the same deck on the same
       draw and prints the smaller flip voltage. The model's write sigma takes both sides.
     - write_margin and write_margin_mismatch rows; the write sigma agreement goals.
   * - 18
     - No circuit fault moved a figure of the model in CI. The sense-pair fault was caught by a
       schematic row, and the model's response to it was shown by a run by hand.
     - major
     - A short model bench, without the whole-macro read, prints the model's figures from the
       block decks. The planted slip pullup_at_minimum_length (the cell's pull-ups at the minimum
       length) raises the model's standby leakage from 3.73 to 4.12 nA a bit at ff, and a row of
       the project's own on it, at most 4 nA a bit, catches it. No one-size slip that leaves the
       cell working brings a margin near its 5.33 sigma tail (design failures).
     - model_leakage row and the pullup_at_minimum_length fault; rows model_read_tail,
       model_write_tail and model_sense_tail on the model bench.
   * - 19
     - Precharge was taken as on too late. waveforms.py took precharge as on when PCH_B fell
       through half supply, while the precharge PMOS conducts from about VDD - |Vtp|, so the
       wordline-to-precharge window was overstated (168 ps at ff).
     - minor
     - Precharge counts as on from PCH_B below 90% of the supply.
     - wordline_off_before_precharge row; tests/test_waveforms.py.
   * - 20
     - The write drivers could turn on before precharge was off. WDE and PCH_B were both four
       stages after the clock, and the window had no figure. Measured, WDE reached 10% about
       60 to 70 ps before PCH_B reached 90% at tt and ff.
     - minor
     - PCH_B enters the gate that makes WDE, so the write drivers follow precharge off at every
       corner. The checkerboard prints the window from PCH_B at 90% to WDE at 10%.
     - write_enable_after_precharge row (at least 0 ps at every corner).
   * - 21
     - The five sigma agreement goals look like five checks but share one draw set, because
       sign-off draws the same seeds at every corner.
     - minor
     - doc/model.rst says so.
     - doc/model.rst.
   * - 22
     - CI took over an hour. The model bench's whole-macro read took up to 33 minutes at fs
       and the checkerboard up to 42, and the model bench started last.
     - major
     - The whole-macro decks are solved with KLU. Sparse's reordering had left five times the
       fill-in and twelve times the factor time in the slow runs (CI run time with Sparse, in
       the design failures). No tolerance was changed.
     - CI's table of bench CPU times and its total.
   * - 23
     - A row slice at a uniform 2.82 um pitch misses rows 8 to 15. The tie row between rows 7
       and 8 puts WL7 and WL8 4.34 um apart, and its VSS and VDD straps on Metal1 reach the
       array's left edge, so driver 8 would land on the VSS strap and driver 9 on WL8.
     - critical
     - The row slice follows the array's row positions, tie row included, and keeps Metal1
       clear of the straps or ties into them.
     - LVS of the core with the row slice placed against the array (signoff/core.toml); the
       planted layout fault row_slice_uniform_pitch, caught by that LVS.
   * - 24
     - The replica's sense enable would be later than the chain at every corner, because the
       chain's drivers take about 250 ps at sf from the detector to SAE on 16 amplifiers.
     - major
     - The detector drives SAE through its own driver, budgeted at 100 ps at sf.
     - planned: replica-mode split and access rows at every corner.
   * - 25
     - Replica cells with q tied to VSS draw about 1.5 times a real cell's read current, so four
       act as six and the split falls to about 90 mV at sf.
     - major
     - qb is tied to VDD in the layout, so each replica cell reads through its own pull-down.
     - planned: LVS of the replica column; replica-mode split rows.
   * - 26
     - The replica column cannot use the plain cell. Its wordline bands would put it on every
       row's wordline, the cell's Metal2 tracks leave no room for the replica wordline, and an
       ungated replica wordline would swing RBL in every cycle.
     - major
     - Cell variants with the wordline bands cut, the ring's right column off the wordlines,
       and a replica wordline with its own driver, gated by RD and REPLICA, on Metal2 outside
       the array.
     - planned: LVS of the array with the replica column; power row in both modes.
   * - 27
     - The column slice broke its own fit. A 4.2 um square MIM needs a 5.4 um Metal5 plate,
       wider than a two-pitch slot of 4.12 um, and a 12 fF budget for the column circuits left
       about 9 um of slice wire, while the lower amplifier of a pair sits 20 to 35 um below the
       array.
     - minor
     - The two MIM drain capacitors are stacked in one column over the amplifier. The budget for
       column circuits and slice wire is 20 fF a bitline, judged in the core.
     - DRC of the drawn sense amplifier and of the core; the core's slice load row; the split
       rows with the slice extracted.
   * - 28
     - The slice load row read 21.05 fF on the schematic and 24.8 fF extracted from a false
       operating point, with every amplifier's drains and tail and every cell at 0.49 V under
       SAE low. The true figure on the schematic is 9.1 fF.
     - serious
     - Benches that start from an operating point pin every storage node and latch and print no
       figure unless the state they assume is there. The slice load and the crossing's
       capacitances were taken again from the corrected run.
     - slice_load row on the core at tt, ss and ff; the unit test in which the state check
       refuses a latch at mid-supply.
   * - 29
     - The odd column's lines crossed the right half of the even amplifier only, so drain_blb
       and out_blb saw more of them than drain_bl and out_bl, and the even amplifier's offset
       moved towards the 1.5 mV budget, judged nowhere.
     - major
     - The lines cross on Metal4 over a Metal3 VSS shield mirrored under both halves. A row on
       the core's extraction judges an even amplifier's offset with the odd column reading
       either value. The lines' mutual capacitance goes into the top level between them.
     - crossing_offset row on the core at tt, ss and ff.
   * - 30
     - The offset bench loaded each line with 37 fF instead of the drawn line, which
       underweighted the amplifier's kickback.
     - major
     - The bench carries the extracted array's line capacitance and the extracted precharge and
       write driver. On that load the kickback showed a systematic offset of -12 to -18 mV
       from the drawn lines' imbalance (BL 3 fF heavier than BLB), and the write driver now
       carries a comb of wire that balances BLB (Sense offset from unequal bitlines, in the
       design failures).
     - sense_offset_sigma and the model's sense margin; systematic_offset of the amplifier and
       the crossing's offset row on the core.
   * - 31
     - A bisection step within microvolts of the trip point left the amplifier unresolved at
       the end of the window, and the sample lost its figure.
     - major
     - An unresolved step is taken as the trip point within that step, and the window runs to
       5.2 ns. The regeneration time constant at each corner is in the datasheet.
     - a draw of 300 samples at ss with a seed that CI does not use, every sample with a figure
       (doc/failures.rst, Offset bench lost samples near the trip point).
   * - 32
     - The systematic offset was bisected in 0.31 mV steps, the precharge and write driver were
       commented for a 37 fF line, and the equaliser's bench sampled 4 ns after the fall of
       PCH_B on the array's load alone.
     - minor
     - Bisection to 0.02 mV. The equaliser's bench samples at the macro's low phase at ss
       (3.24 ns) with the extracted write driver and amplifier on each line, and the comments
       give the drawn line. The macro's density per layer belongs to its assembly.
     - systematic_offset and equalisation rows; the density table stands for the assembled
       macro.
   * - 33
     - The matched pairs of the amplifier were described as drawn in one orientation. They are
       mirror images about the cell's centre line with a shared source, so the two devices of a
       pair carry current in opposite directions.
     - minor
     - The README and the datasheet say what is drawn. Mirroring cancels gradients and the
       random terms as the kit models them; it does not cover effects that depend on the
       direction of the current (source and drain asymmetry), nor the single substrate tie in
       one top corner of the cell.
     - none: no model of the kit holds those effects.
   * - 34
     - On the drawn row slice, a predecoded line coupled to its neighbour was dragged back
       while the address settled, and at ss the previous row's wordline rose fully during a
       write to another row. The checkerboard could not see it, because the pattern rewrites
       that row next.
     - serious
     - Line tracks cut to their own span and the decoder resized. The checkerboard saves every
       wordline and judges the highest unselected one and precharge off before the first
       wordline. The decoder's own row is still missed at ss (signoff/pending).
     - unselected_wordline and precharge_off_before_wordline rows at every corner; decoder_delay
       row of signoff/row_decoder.toml.
   * - 35
     - The documents said the checkerboard moves every input at the setup limit; its reads'
       addresses are set a cycle ahead.
     - minor
     - Window and split stated for such reads; a later address gives less at ss.
     - none: documents only.
