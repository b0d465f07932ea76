.. --------------------------------------------------------------------------
.. datasheet.rst  toksum 16 x 16 SRAM macro datasheet
.. --------------------------------------------------------------------------

toksum: 16-word by 16-bit sum-addressed SRAM macro
==================================================

1 Description
-------------

toksum is a single-port SRAM hard macro of 16 words by 16 bits on IHP
SG13G2, for a processor's register-indexed scratchpad. The address arrives
as a 4-bit base A and a 4-bit offset B, and the row decoder selects word
K = A + B (mod 16) by sum addressing, with one XNOR level and one 4-input
AND a row and no carry chain. The array of plain 6T sg13_lv cells stays on
the unswitched supply VDD. The periphery sits on VDDP behind a pMOS header,
which SLEEP turns off between bursts while the array keeps its data.

A read is sensed by one clocked latch sense amplifier a column, isolated
from the bitlines before it fires. Its enable, SAE, comes from a delay line
of current-starved inverters whose 3-bit code TRIM is the production trim.
A small synthesisable self-test finds the code at test and fuses it. The
macro operates from 1.08 to 1.32 V (1.2 V nominal) and from 0 to 85 C.

The macro is organised as shown below.

::

               A[3:0] B[3:0]        D[15:0]            SLEEP
                   |                   |                  |
      CLK -> [input registers] --------+--------- [header VDD->VDDP, clamps]
                   |                   |
      +------------v-----+   +---------v------------------------------+
      | sum predecode    |   | write drivers x16                      |
      | P, G, T per bit  |   | precharge and equalize x16             |
      +------------+-----+   | 16 x 16 bitcells (VDD)                 |
      | row match x16    |WL | isolation + latch sense amplifier x16  |
      | + WL driver      |-->| output latch x16 ----------------------+--> Q[15:0]
      +------------------+   +---------^------------------------------+
      | control, delay line (TRIM[2:0]) -> SAE
      +------------------+

2 Pins
------

The pins are listed below. Inputs are sampled at the rising edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Pin
     - Direction
     - Domain
     - Function
   * - CLK
     - input
     - VDDP
     - rising edge starts an access; the low phase carries no function
   * - CE
     - input
     - VDDP
     - access enable, active high
   * - WE
     - input
     - VDDP
     - 1 writes D, 0 reads
   * - A[3:0], B[3:0]
     - input
     - VDDP
     - base and offset, word K = A + B (mod 16)
   * - D[15:0]
     - input
     - VDDP
     - write data
   * - TRIM[2:0]
     - input
     - VDDP
     - sense-enable code, 0 shortest, 7 longest; tied to the fuse
   * - SLEEP
     - input
     - VDD
     - 1 gates the periphery; the array keeps its data; CE, WE, A, B and D
       held low and CLK stopped low while it is 1 (section 3.3)
   * - Q[15:0]
     - output
     - VDDP
     - read data, held until the next read, 0 while SLEEP is 1
   * - VDD, VSS
     - supply
     -
     - array, header and always-on logic on VDD

3 Operation
-----------

3.1 Read
~~~~~~~~

A rising edge of CLK with CE high and WE low starts a self-timed read. The
input registers capture A, B and the control inputs, and the word-line
enable WLE rises once a replica of the decode has settled, so that WL rises
on the addressed row alone. Precharge is held until WLE. The addressed cell
discharges one bitline of each pair, and the delay line, started from the
decode replica, fires after the time set by TRIM. Its tap ends WLE at once
and drives SAE through a tapered chain, so the word line falls soon after
SAE and the low bitline stops a few hundred millivolts below VDDP. SAE
turns the isolation devices off, fires the latch sense amplifiers and ends
itself once the output latches hold, and precharge restarts as SAE falls.
Q holds until the next read.

3.2 Write
~~~~~~~~~

A rising edge of CLK with CE and WE high starts a write. The write drivers
act once precharge is off, pulling one bitline of each pair to VSS and
holding the other at VDDP, and the word line rises once the drivers are on.
The write stage of the delay line ends the word line, and precharge returns
once it has fallen. The isolation devices stay off, so Q holds through the
write.

3.3 Sleep and wake
~~~~~~~~~~~~~~~~~~

SLEEP may rise once the last access has ended. It clamps the word lines
and Q to 0, turns the header off and discharges VDDP, while the array keeps
its data on VDD. When SLEEP falls the header turns on in two steps, which
keeps the inrush below 10 mA (9.0 mA at ff). A wake reset on VDD holds the control
idle, precharge on and the output latches at 0 until VDDP is up, and
releases the Q clamps last. The first clock edge may come t_WAKE = 5 ns
after SLEEP falls (section 4).

While SLEEP is 1, CE, WE, A, B and D must be held low and CLK stopped low.
TRIM may stay at the fused code. A high input back-powers VDDP through the
input registers and draws far more current than the leakage limit.

3.4 Trim procedure
~~~~~~~~~~~~~~~~~~

The sense-enable code is found once at test by the self-test (rtl/selftest.sv)
and held in a fuse. The self-test drives the macro's inputs and reads Q.
After START it runs the steps below.

1. Set TRIM to the code under test, starting at 0.
2. Write a checkerboard into all 16 words (bit j of word w is
   (j + w) mod 2) and read it back, then write and read its inverse with
   the words in falling order, so that every read changes Q.
3. If every bit read back right, the code passes. Otherwise go to the next
   code and repeat from step 2.
4. Fuse the first passing code plus one, so that the split at SAE lies one
   step above the first pass.
5. A first pass at code 7, which leaves no step, or no pass at all raises
   FAIL and leaves the fuse at 7. The fuse register resets to 7.

DONE rises when the search ends. A search whose first pass is at code c
takes 70 (c + 1) + 1 clock cycles, and one without a pass takes 561. The
self-test clocks the macro every cycle, so its clock period must be no
shorter than the macro's minimum cycle.

At each corner the benches search the code against the timed model
(section 7), whose read fails below 100 mV of split at SAE. The fused code
and the split that it gives are listed below (checkerboard bench and
column slice, CI run of section 9).

.. list-table::
   :header-rows: 1

   * - Corner
     - Fused code
     - FAIL
     - Split at the fused code (mV)
     - Model split at the fused code (mV)
   * - tt, 1.2 V, 27 C
     - 2
     - 0
     - 180
     - 191
   * - ss, 1.08 V, 0 C
     - 2
     - 0
     - 167
     - 179
   * - ff, 1.32 V, 85 C
     - 2
     - 0
     - 190
     - 200
   * - sf, 1.08 V, 0 C
     - 2
     - 0
     - 158
     - 169
   * - fs, 1.08 V, 85 C
     - 2
     - 0
     - 153
     - 166

Code 0 lies below 100 mV at every corner (90, 94, 95, 86, 66 mV in the
order of the table, column slice), so the search passes first at code 1
and fuses code 2. Every stage of the delay line carries one unit of load
more than its code, so the step from code 0 to code 1 (48, 41, 53, 43, 50 mV)
is near the other steps (note Trim re-centred on the one-cell sense
amplifier).

On a chip the self-test reads the macro itself, which reads right at code 0
at every corner, so it fuses code 1, where the split is 116 mV or more
(split_code1); the table gives the search against the timed model.

4 Timing
--------

The timing below is at the fused code, with the bit column extracted and
Q loaded by a kit flip-flop input and 10 fF (CI run of section 9). Access
is the worst bit and edge of the checkerboard's 16 reads, from CLK at 50%
to Q at 50%.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to Q (ns)
     - CLK to WL (ns)
     - Minimum cycle (ns)
     - t_WAKE (ns)
     - Wake-up, code 7 (ns)
   * - tt, 1.2 V, 27 C
     - 1.25
     - 0.84
     - 3.0 or less
     - 5
     - 6.45
   * - ss, 1.08 V, 0 C
     - 2.00
     - 1.34
     - 4.0
     - 5
     - 7.31
   * - ff, 1.32 V, 85 C
     - 0.90
     - 0.61
     - 3.0 or less
     - 5
     - 6.03
   * - sf, 1.08 V, 0 C
     - 1.60
     - 1.07
     - 3.5 or less
     - 5
     - 6.86
   * - fs, 1.08 V, 85 C
     - 1.62
     - 1.10
     - 3.5 or less
     - 5
     - 6.86

The minimum cycle is the shortest period at which back-to-back accesses
(every pairing of read and write, at code 7) all complete, found by
`make min-cycle` at 3.0, 3.5 and 4.0 ns (note Minimum cycle at each corner,
section 3), on the read path before the one-cell sense amplifier and the
redrawn column, and not run again since. An access that comes sooner is
ignored by the macro, which the timed model marks as unknown data. t_WAKE
is the time from SLEEP falling to the first clock edge, found by
`make t-wake` (3.0 ns at ss) with 2 ns of margin.

5 Power
-------

Active power is drawn from VDD at 100 MHz, with writes and reads of a
checkerboard alternating, at the fused code, averaged over the access
cycles alone (from the clock edge of the first access to one period after
the last). Leakage is the supply current with the periphery gated and the
array retained, taken with CE, WE, A, B, D and CLK low and TRIM at code 7
(section 3.3). Both exclude the bench's drivers and loads, which sit on
their own supply. Active power meets its limit, and the 350 uW aimed at
stands in the pending list. `make energy` gives its breakdown by block
(note Energy of each block in the power workload, section 6).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Value
     - Limit
   * - active power at 100 MHz, fused code
     - tt
     - 451 uW
     - at most 500 uW
   * - energy of a write cycle
     - tt
     - 3.81 pJ
     -
   * - energy of a read cycle
     - tt
     - 5.21 pJ
     -
   * - leakage, periphery gated, array retained
     - ff
     - 0.602 uA
     - at most 1 uA
   * - inrush at header release
     - ff
     - 8.0 mA
     -

6 Mismatch and margins
----------------------

The read static noise margin of the nominal cell (butterfly, read
condition) at each corner is given below, the smaller lobe's largest square
inside the eye. fs, at 1.08 V and 85 C, is the corner of least margin.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read SNM (mV)
   * - tt, 1.2 V, 27 C
     - 252
   * - ss, 1.08 V, 0 C
     - 252
   * - ff, 1.32 V, 85 C
     - 225
   * - sf, 1.08 V, 0 C
     - 263
   * - fs, 1.08 V, 85 C
     - 193

The sense amplifier's input offset, untrimmed, has a sigma of 6.86 mV over
30 fixed-seed mismatch samples at tt (limit 12 mV), from its schematic with
6 fF of estimated wiring on each sense node (CI run of section 9).

The column slice with 30 fixed-seed mismatch samples at ss and at sf read
right in every sample at every code. At code 2, the code of the search
against the timed model, the smallest split was 135.9 mV at ss and
132.1 mV at sf, against 20.6 mV for three offset sigmas. At code 1, the
code a chip's self-test fuses, it was 95.5 and 91.3 mV, below 100 mV in six
of the 60 samples, which stands in the pending list (Column slice under
mismatch, section 4, a run outside CI on commit 8d83be9).


7 Timed model
-------------

model/toksum.sv is a timed SystemVerilog model with the macro's pins, for
chip simulations. A read returns data after

    t(access) = t(CLK to WL) + t(WL to SAE, TRIM) + t(SAE to Q)

and holds it until the next read. Q is 0 while SLEEP is 1 and until the
first read after waking. Q is unknown for a read whose split at SAE is
below 100 mV, for a read within WAKE_PS of SLEEP falling, and for an access
sooner than CYCLE_PS after the previous one, which also makes a written
word unknown. The model's default parameters are those of tt, in
model/toksum_tt.svh, which benches/blocks.py generates from a tt run of the
column slice. The model is instantiated like the macro, with TRIM tied to
the fused code. Parameters of another corner are passed as module
parameters, for example from the corner.svh that the block run writes, as
benches/search_tb.sv does::

    toksum #(
      .CLK_TO_WL_PS (CLK_TO_WL_PS),
      .SAE_TO_Q_PS  (SAE_TO_Q_PS),
      .WL_TO_SAE_PS (WL_TO_SAE_PS),
      .SPLIT_MV     (SPLIT_MV)
    ) sram (
      .CLK, .CE, .WE, .A, .B, .D, .TRIM, .SLEEP, .Q
    );

The parameters at each corner, from the block run of the checkerboard
bench in the CI run of section 9, are listed below. WL to SAE and the
split are given at codes 0, 1 and 7.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK_TO_WL_PS
     - SAE_TO_Q_PS
     - WL_TO_SAE_PS, codes 0, 1, 7
     - SPLIT_MV, codes 0, 1, 7
   * - tt
     - 839
     - 253
     - 80, 130, 336
     - 90, 139, 444
   * - ss
     - 1325
     - 411
     - 151, 227, 554
     - 94, 135, 402
   * - ff
     - 607
     - 172
     - 54, 92, 236
     - 95, 148, 449
   * - sf
     - 1054
     - 305
     - 120, 184, 468
     - 86, 129, 384
   * - fs
     - 1085
     - 354
     - 79, 146, 400
     - 66, 116, 410

WAKE_PS is 5000, the t_WAKE of section 4, and CYCLE_PS is 4000, the
minimum cycle at ss; a chip that clocks the macro faster at a known corner
may set CYCLE_PS from section 4. The block run drives its row through the
macro's decoder with a changing address, and its fifteen load columns carry
the drawn column's wiring. The model bench compares the model's access with
a whole-macro read of two complementary words at the fused code. The model
is -0.2, +0.7, -1.1, -0.7, +0.1% off the transistors at tt, ss, ff, sf and fs
(model_agreement, at most 10%), a positive figure meaning the model is slow.
model/toksum_tt.svh holds the tt row above, so the model instantiated with
no parameter is also -0.2% off at tt (model_defaults, at most 10%).

8 Layout
--------

One bit column is drawn by layout/column.py with the kit's PCells: 16
bitcells mirrored in pairs, precharge and equalize, write driver, isolation
and the sense amplifier with its output latch, whose latch pair is
interdigitated between dummies. Its wiring is drawn net by net from tables
in the script. It is 2.70 um wide, the bitcell's pitch, and 97.75 um tall,
51.59 um of it periphery, so the array of 16 columns is about 43 um wide.
The column passes DRC and LVS (signoff run of commit e838211), and the
farthest N+ point lies 10.87 um from a substrate tie (LU.b, 20 um). The
sense nodes carry 5.85 and 5.76 fF of wiring, 1.46 % apart, and the
bitlines 11.76 and 11.69 fF, 0.59 % apart, in the extracted column (note
Drawn bit column). The rest of the macro is not drawn. The figures of
section 9 come from this column, extracted.
The picture below is the drawn layout, from the GDS that `make layout`
wrote on commit e838211, shown by layout/picture.py.

.. image:: column_layout.png
   :alt: the drawn column in four slices, bottom left to top right

9 Results
---------

Every figure below comes from one CI run, `bash .ci/run` on a clean clone
of commit 18c3388 on 2026-12-25, unless its source says otherwise.
Transistor figures are simulated with the bit column extracted and every
other block on its schematic. signoff labels the figures of the command
benches (checkerboard, power, model, slice) as met on the schematic,
because it cannot see what a command simulates. Their netlist is the one
that signoff hands over, which holds the extracted column.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 9 25

   * - Row and limit
     - tt
     - ss
     - ff
     - sf
     - fs
     - Source
   * - read_access (ns), at most 3.5
     - 1.25
     - 2.00
     - 0.90
     - 1.60
     - 1.62
     - extracted column
   * - bitline_split (mV), at least 100
     - 180
     - 167
     - 190
     - 158
     - 153
     - extracted column
   * - function, bits wrong, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted column
   * - read_snm (mV), at least 120
     - 252
     - 252
     - 225
     - 263
     - 193
     - schematic
   * - sense_offset_sigma (mV), at most 12
     - 6.86
     -
     -
     -
     -
     - schematic, 30 samples
   * - wakeup (ns), at most 10
     - 6.45
     - 7.31
     - 6.03
     - 6.86
     - 6.86
     - extracted column
   * - sleep_leakage (uA), at most 1
     -
     -
     - 0.602
     -
     -
     - extracted column
   * - active_power (uW), at most 500
     - 451
     -
     -
     -
     -
     - extracted column
   * - model_agreement (%), at most 10
     - 0.2
     - 0.7
     - 1.1
     - 0.7
     - 0.1
     - model against extracted column
   * - selftest_bench, failures, 0
     - 0
     -
     -
     -
     -
     - model and RTL
   * - selftest_reset, unknowns, 0
     - 0
     -
     -
     -
     -
     - RTL
   * - selftest_setup_slack (ns), at least 0
     - 1.0873
     -
     -
     -
     -
     - routed netlist
   * - selftest_hold_slack (ns), at least 0
     - 0.0678
     -
     -
     -
     -
     - routed netlist
   * - selftest_routing, violations, 0
     - 0
     -
     -
     -
     -
     - routed netlist
   * - decoder_function, lines wrong, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - split_code1 (mV), at least 100
     - 139
     - 135
     - 148
     - 129
     - 116
     - extracted column
   * - selftest_pass, FAIL, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - model
   * - model_defaults (%), at most 10
     - 0.2
     -
     -
     -
     -
     - model with no parameter against extracted column
   * - wake_retention, bits lost, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted column
   * - wake_q_low (mV), at most 108
     - 7.2
     - 6.4
     - 8.8
     - 6.6
     - 5.6
     - extracted column

The plots below come from the same run, made by doc/plots.py. The first
shows a read at ss (word line, SAE, both bitlines and Q of bit 0), the
second the butterfly at the corner of least margin, and the third the split
at each code on the column slice.

.. image:: read_ss.png
   :alt: read at ss

.. image:: butterfly.png
   :alt: read butterfly

.. image:: split_by_code.png
   :alt: split against code at every corner
