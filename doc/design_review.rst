.. --------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. --------------------------------------------------------------------------

Design review
=============

1 Findings on the plan
----------------------

The plan was reviewed once before any circuit was designed, by working
concrete cases by hand at the worst corners. A second reading of the plan
added two cases (R2-1 and R2-2). The table gives each failing case, its
severity, the fix, and the bench or run that covers it, with its state in the
present tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A delay line started at WLE fires SAE before the word line is up at
       ss, so codes 0 and 1 give almost no split, and the model counts WLE
       to WL twice.
     - fatal
     - The delay line starts from a replica word line loaded like a real
       one, and each stage is starved by a copy of the cell's read stack.
     - Delay-line bench (replica WL to SAE for codes 0 to 7); split at SAE
       in the checkerboard bench. The model's split beside the transistors'
       is not built yet (pending).
   * - DR2
     - Write drivers started from the clock act on the previous cycle's
       data, so a read after a write, or a write after a complementary
       write, can destroy a row.
     - fatal
     - Write drivers act only while WLE is high, and precharge holds until
       WLE.
     - The checkerboard writes complementary words back to back and reads
       right after the last write.
   * - DR3
     - Isolation devices that conduct through a write let the output latch
       follow the written word, which hides a dead read path.
     - serious
     - The output latch changes only on SAE, and the isolation devices are
       off in every write.
     - Column bench (Q holds through a write); checkerboard reads ordered
       so that every read after the first flips every Q bit.
   * - DR4
     - Without a discharge, VDDP takes microseconds to collapse, so a wake
       bench never reaches the slept state.
     - fatal
     - An nMOS discharges VDDP while SLEEP is high.
     - Wake bench prints VDDP and the lowest bitline at header release, and
       the inrush.
   * - DR5
     - Bench buffers and flip-flops on the macro supply add about 1 uA to
       the leakage figure.
     - fatal
     - Bench drivers and loads sit on their own supply.
     - Leakage bench prints the macro and bench supply currents apart.
   * - DR6
     - A model pass near 72 mV plus one step left almost no margin, and a
       first pass at code 7 was fused as a success.
     - serious
     - The model fails a read below 100 mV, first pass at 7 or no pass is
       a failure, and the fuse resets to 7.
     - Self-test bench with a stub model: not built yet (pending).
   * - DR7
     - The CPU budget left out repeated searches, faults at every corner
       and a full-length power run.
     - serious
     - Whole-macro benches set their run time and save only what they
       measure, and faults aim at short benches.
     - CPU time of each bench at tt and the CI wall time, recorded in the
       README's results from a CI run; the datasheet that will carry them
       is not built yet (pending).
   * - DR8
     - CLK to WL cannot fit 0.8 ns at ss behind a register.
     - minor
     - CLK to WL budgeted at 1.1 ns at ss.
     - The checkerboard prints CLK to WL; the decoder bench prints WLE to
       WL.
   * - DR9
     - Q floats, then shows random latch states, after the clamp releases
       at wake-up.
     - minor
     - The wake reset holds the output latches at 0 and releases the Q
       clamps last.
     - Wake bench prints the highest Q between header release and the
       first read.
   * - R2-1
     - The model fails reads below 100 mV, but a real sense amplifier reads
       once the split exceeds its offset, so the self-test on silicon can
       fuse a code one or two steps earlier than on the model, below
       100 mV.
     - serious
     - The fixed part of the delay is sized so that code 1 already gives at
       least 100 mV at every corner; any code the search can fuse then
       meets the limit.
     - Delay bench, project row split_code1 at every corner: TRIM = 1 gave
       at least 501 mV (sf) on the schematic in the CI run of 2026-12-24.
   * - R2-2
     - The wake-up figure needs only one correct word, so a row destroyed
       during power-down or wake-up passes, and zeros read correctly even
       from columns that never sensed.
     - serious
     - The array is filled before power-down, all 256 storage nodes are
       compared with the written data after waking, and two complementary
       words are read.
     - Wake bench: retention_errors, and no wake-up time is printed (the
       run fails) while any bit or read is wrong.
