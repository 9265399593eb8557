Design review
=============

The plan of the macro was read by reviewers who had no part in it, with only the
specification and the plan in hand. They worked concrete cases through it and
reported the faults they could show. The plan was then fixed, and no limit of the
specification was eased. A second reading of the plan added cases 8 to 10, and a reading of the first
sign-off run of the whole macro on the schematic added cases 11 to 14.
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
