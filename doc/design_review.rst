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
     - Logic bench (selftest_bench), with parameter sets whose first pass
       falls at 0, 3, 7 and nowhere, and the planted fault that drops the
       added step.
   * - DR7
     - The CPU budget left out repeated searches, faults at every corner
       and a full-length power run.
     - serious
     - Whole-macro benches set their run time and save only what they
       measure, faults aim at short benches, and each circuit fault runs
       its row's bench at one corner (the decoder at tt, the slice at sf).
     - .ci/run prints the CI's total CPU time and wall time, recorded in
       the README and the datasheet; the total is above the budget
       (pending).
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
     - Column slice bench, project row split_code1 at every corner (see
       DR12).
   * - R2-2
     - The wake-up figure needs only one correct word, so a row destroyed
       during power-down or wake-up passes, and zeros read correctly even
       from columns that never sensed.
     - serious
     - The array holds a checkerboard before power-down (preset at
       power-up, with the two woken words written to their complements),
       all 256 storage nodes are compared with it after waking, and the two
       complementary words are read.
     - Wake bench: retention_errors, and no wake-up time is printed (the
       run fails) while any bit or read is wrong.
   * - DR10
     - The word line stays high 0.58 ns after SAE at tt, so the low
       bitline of every read falls to 0 V.
     - serious
     - SAEB, the input of the SAE driver, ends WLE through the WLE gate, so
       the word line falls two gates after SAE.
     - Checkerboard prints read_swing_mv, the largest bitline swing of any
       read, at every corner; the column slice prints the lowest bitline.
   * - DR11
     - The undriven bitline of a write sags to 0.41 to 0.58 V while the
       cell flips, so both bitlines of the row are low.
     - serious
     - The write driver holds the undriven bitline at VDDP through a pMOS
       pair, WDE rises once precharge is off, and a write's word line
       waits for WDE.
     - Checkerboard prints write_hold_mv, the lowest undriven bitline of
       any write while its word line is up, at every corner (aim above
       0.9 VDD).
   * - DR12
     - Code 0 gives 478 to 776 mV and the first step -3 to 25 mV, so the
       trim never trims.
     - serious
     - The read stages of the delay line start from the decode replica,
       four gates ahead of WLE, so the fixed gates overlap the word line's
       rise, and the step unit is 0.55/0.3 um.
     - Column slice prints the split and WL to SAE at each code at every
       corner; project row split_code1. Code 1 gives 154 mV or more, but
       code 0 still passes at every corner (at least 112 mV, sf), so the
       search fuses code 1 everywhere; this stays on the pending list and
       the datasheet says so.
   * - DR13
     - CI took about 13,000 CPU seconds before the layout, the model and
       the flow.
     - serious
     - Whole-macro decks start asleep with the array preset, so no
       power-up needs a short step, and run with the KLU solver and a
       400 ps step limit; the wake bench writes two words, the code sweep
       runs on the column slice, and each circuit fault is tried at one
       corner.
     - .ci/run prints its total CPU seconds and wall time. `make
       step-check` compares the model bench's short read under the
       benches' settings with reltol=1e-4 and a 5 ps limit at every corner
       (recorded in its note).
   * - DR14
     - No short bench catches a planted fault that moves the model, and a
       sense path with no SAE crashes the search.
     - serious
     - The slice prints a split of 0 for a code with no SAE; the model
       fault aims at split_code1.
     - Column slice (split 0 without SAE, in its readout tests); the block
       run enters such a code as split 0, which the model fails; the
       planted fault of an unstarved delay stage fails split_code1 on the
       slice at sf; the
       project row selftest_pass holds FAIL at 0 at every corner.
   * - DR15
     - A first pass at code 7 would be fused with FAIL low.
     - minor
     - A first pass at 7 and no pass both raise FAIL with the fuse at 7.
     - Logic bench (FUSE = 1, 4, 7, 7 and FAIL = 0, 0, 1, 1), and the
       planted logic fault.
   * - DR16
     - The power bench at code 7 reads with up to 1 V of split.
     - minor
     - The power bench runs at the fused code.
     - The power bench searches the trim at tt and runs at the fused
       code, which it prints.
   * - DR17
     - The wake-up figure is a fixed T_WAKE plus one read.
     - minor
     - t_WAKE is found by a sweep at every corner.
     - `make t-wake`, recorded in its note; the wake bench and the
       datasheet use its result.
   * - DR18
     - At ss with 4 ns cycles an access one cycle after a read is ignored,
       because the word line stayed high 0.9 ns after SAE.
     - serious
     - The word line now ends at SAE (DR10); the minimum cycle is to be
       found by a sweep and the model is to flag a sooner access.
     - `make min-cycle`, recorded in its note; the model makes Q or the
       word unknown for an access sooner than CYCLE_PS, which the logic
       bench checks.
   * - R3-1
     - Under mismatch at ss, three of 30 samples of the column slice read a
       1 wrong at code 0, two of them with 110 and 120 mV of split on the
       bitlines, because the sense nodes have followed the bitlines by only
       a few millivolts when the isolation devices turn off.
     - serious
     - None in the circuit yet. The search fuses one step above the first
       pass, and code 1 read right in all 60 samples at ss and sf; the
       model judges a read by the bitline split at SAE, as the
       specification's row does, not by the sense nodes.
     - `make read-mismatch`, recorded in its note. The search fuses
       code 1 at every corner, which read right in every sample. Rerun
       with the slice's periphery behind the header, every sample read
       right at every code, with 78.9 mV or more at code 0.

2 Findings on the drawn column
------------------------------

The waveforms of the drawn column's clean-clone CI run (commit 3c77502) were
read, and two of its decks were run again, which gave a third set of cases
and a change of the plan. The table gives them in the form of section 1. The
figures of the last column come from the clean-clone CI run named in the
README unless a make target is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR19
     - The power bench averaged from the start of the run, eight accesses
       over eleven cycles, so 452 uW passed while the accesses drew
       532 uW at tt.
     - fatal
     - The window opens at the clock edge of the first access and closes
       one period after the last; the bench prints the energy of a write
       and of a read cycle.
     - Power bench (power_uw, write_energy_pj, read_energy_pj) and its
       known-answer tests. With the redrawn column and the one-cell sense
       amplifier the row is met (451 uW at tt); the 350 uW aim stands in
       the pending list. `make energy` gives the breakdown by block
       (note Energy of each block in the power workload).
   * - DR20
     - SAE took about 0.5 ns from 10 to 90% at ss in the whole macro from
       one 16/8 um driver, and SAE to Q was 0.84 ns at ss.
     - serious
     - A tapered chain from SAEB to an 80/12 um driver drawn in fingers
       (Control: sense enable edge, word-line end and read end), and a
       one-cell sense amplifier whose SAE input is a 3 um tail and one
       small inverter, with a 4/0.3 um latch pair (note Sense path).
     - The checkerboard prints SAE's 10 to 90% at the first and the last
       column (sense_enable_edge): 140 ps at ss, so the 0.12 ns aim stands
       in the pending list. The slice prints SAE to Q (sense_to_output,
       253 ps at tt and 411 ps at ss against 220 and 350 ps aimed at,
       pending) and the winning sense node's lowest level (sense_low_mv,
       485 mV at fs and 610 to 627 mV elsewhere).
   * - DR21
     - Each sense node carries 25 fF, 13.7 fF of it on long Metal4 spines.
     - serious
     - Sense-gated latch devices beside the sense amplifier in a redrawn,
       shorter column.
     - The column's capacitance table (`make capacitance`, note Drawn bit
       column): periphery 51.59 um tall, sense nodes 5.85 and 5.76 fF and
       1.46 % apart, with the sense amplifier and output latch in one cell.
   * - DR22
     - The word line fell 0.37 ns after SAE at ss, and reads swung the low
       bitline to half of VDDP.
     - serious
     - SAEB, the first stage of the SAE path, ends WLE, and the row gate's
       pull-up (2.4 um) and the word-line driver's pull-down (3 um) end
       the word line fast, in the rows and the replica row.
     - The slice prints wl_after_sae_ps (word_line_end) and the
       checkerboard read_overshoot_mv (read_swing), both aims printed
       beside the rows; each miss stands in the pending list.
   * - DR23
     - SAE stayed high until START fell, precharge waited for it, and a
       write's word line stayed high 1.36 ns, so the minimum cycle was
       4.5 ns at ss.
     - serious
     - SAE ends itself once the output latch holds, precharge restarts
       when SAE falls, and LAST ends a write's word line directly.
     - `make min-cycle` at 3.0, 3.5 and 4.0 ns (note Minimum cycle at
       each corner): 4.0 ns at ss, so the 3.5 ns aim stands in the
       pending list.
   * - DR24
     - The timed model was fast at every corner (4.7 to 7.7%), because the
       block run had no predecode and loads without the drawn wiring.
     - serious
     - The slice drives its row through the macro's decoder with a changing
       address, and its fifteen load columns are the extracted column
       with each device standing for fifteen.
     - model_agreement at every corner with the signed error printed
       beside it (model_error_signed, an aim of plus or minus 3%).
   * - DR25
     - The column's wiring is searched by a grid router, not drawn.
     - serious
     - Explicit wiring in the redrawn column.
     - The column's wiring tables in layout/; DRC, LVS and the capacitance
       table of the redrawn column (note Drawn bit column).
   * - DR26
     - The self-test's flow was clocked at the macro's cycle with Q at the
       3.5 ns limit, so a faster macro would turn the setup slack negative.
     - serious
     - The self-test has its own 5 ns clock, and Q's budget is the
       macro's access at ss plus 0.5 ns (Self-test through the OpenROAD
       flow, section 3).
     - selftest_setup_slack and selftest_hold_slack.
   * - DR27
     - The 16x32 variant as planned would exceed the leakage and power rows.
     - serious
     - Retention bias or a lower-leakage cell, and budgets, before the
       variant is built.
     - The variant's own rows when it is built; not built.
   * - DR28
     - The CPU budget falls short of the drawn column's run and of the
       steps that follow.
     - serious
     - The budget is restated before each step is built.
     - .ci/run's printed CPU and wall time (note CI time of the macro's
       sign-off); the slice and the block run are now one bench.
   * - DR29
     - The command benches listed delay_stage beside delay_line, whose
       netlist carries it, so the decks defined it twice.
     - serious
     - delay_stage is listed in no command bench, and every whole-macro
       and slice run fails on a subcircuit defined twice.
     - tests/test_netlists.py and the check in the block run (note Build:
       a subcircuit defined twice). The drawn macro is later work.
   * - DR30
     - Four hand decks were run by no target and drifted from the cells.
     - minor
     - benches/column.sp, replaced by the column bench, is removed;
       `make block-benches` runs the control, delay-line and header
       benches.
     - The Makefile.
   * - DR31
     - The model's committed tt defaults fell behind the redrawn sense path.
     - serious
     - Defaults regenerated from the present tt slice run.
     - model_defaults: the model with no parameter against the macro at tt
       (note Timed model: defaults of an older sense path).
   * - DR32
     - The read SNM took extremes past the stable points, outside the eye,
       at 1.08 V.
     - serious
     - Each lobe is taken between its crossings (benches/butterfly.py).
     - read_snm, and tests/test_butterfly.py (note Read SNM: extremes
       outside the eye).
