# Delay line: trim started from the decode replica

## 1 What failed

In the first schematic run code 0 already gave 478 to 776 mV of split (replica word line to SAE 264 to 502 ps) and the step from code 0 to 1 added only -3 to 25 mV (whole-macro delay bench, five corners). The self-test would have fused code 1 at every corner, and its added step and its failure paths would never have run.

## 2 Cause

The eight read stages started from the replica word line, so the fixed part of the line (the stage switch, the tap gate, the SAE gate and the SAE driver, about five FO4) came after the word line was up. The larger codes also ran into the bitline's full discharge, because the word line stayed high after SAE (Control: word line held after SAE).

## 3 Fix

The read stages now start from START, which two inverters make from X2 of the decode replica in control_timer. X2 lies four gates ahead of WLE (RB, RM, WLEB and WLE) and six ahead of the word line, so the fixed part of the line runs while the word line rises. START also enables the SAE gate and the isolation gate in place of the buffered replica word line, so SAE ends once ACT has been cleared and START has fallen, whatever the state of the taps. The write stage still starts from the replica word line, so the write pulse is unchanged (680 ps at tt, control bench). Each stage is still starved by two copies of the cell read stack, so the step follows the cell current.

The sizes that set the codes are listed below.

| Device | Size | Reason |
|---|---|---|
| STARTB inverter | 0.3/0.15 um | slow first stage, sets code 0 near the word line |
| START driver | 4.5/2.25 um | eight stage inputs, SAE and isolation gates, with STARTB places SAE at code 0 |
| step unit | 0.55/0.3 um, was 0.7/0.3 um | 36 to 58 mV a step at every corner |
| offset unit, stages 4 to 7 | 0.27/0.3 um | half a unit, as before |
| tap gate series nMOS | 0.3 um, was 0.6 um | less stack charge behind a falling tap input |

A read right after a write selects its stage late, and the fix for that is in Delay line: late select after a write.

## 4 Attempts

Four attempts were recorded at tt, each on the column slice bench (schematic). The first three ran in plain ngspice on the slice deck with an idle first cycle; the fourth is the design as committed, run by `signoff sim`.

| Attempt | Start of the read stages | Result at code 0 and code 1 |
|---|---|---|
| 1 | one 3/1.5 um inverter on X1B, two gates after ACT | SAE came before WLE at codes 0 and 1, SAEB then held WLE low and no word line rose |
| 2 | one inverter on X2B, with READY | SAE 140 ps after the word line at code 0 at tt, about 300 mV |
| 3 | two inverters after X2 (0.3/0.15 and 3/1.5 um), unit 0.45 um, SAE driver 16/8 um | 116 and 160 mV at tt, 97 and 135 at ss, 147 and 194 at ff, 86 and 119 at sf, 107 and 156 at fs; code 1 at sf below the 130 mV aimed at |
| 4 | as 3 with a 4.5/2.25 um driver, unit 0.55 um and the faster select | tables below |

## 5 Results

The split at SAE is listed below in millivolts for each code (column slice, schematic, `signoff sim` at each corner). Each code is read right after a read, and the smaller split of its reads is given.

| Code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | 117 | 102 | 147 | 92 | 99 |
| 1 | 168 | 143 | 199 | 132 | 153 |
| 2 | 213 | 182 | 247 | 169 | 201 |
| 3 | 260 | 219 | 295 | 207 | 246 |
| 4 | 318 | 269 | 351 | 255 | 299 |
| 5 | 362 | 308 | 398 | 294 | 347 |
| 6 | 409 | 347 | 444 | 330 | 396 |
| 7 | 456 | 386 | 486 | 374 | 439 |

Every step lies between 36 and 58 mV. The step from code 3 to 4, across the two tap gates, is the largest at every corner (48 to 58 mV), so the offset unit of stages 4 to 7 could be made smaller. Code 0 lies below 100 mV at sf and fs, and code 1 gives at least 132 mV at every corner.

The time from the word line at 50% to SAE at 50% is listed below in picoseconds, the longest of the reads at each code.

| Code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | 68 | 111 | 56 | 90 | 70 |
| 1 | 96 | 154 | 77 | 128 | 108 |
| 2 | 123 | 198 | 98 | 165 | 143 |
| 3 | 167 | 260 | 132 | 220 | 199 |
| 4 | 185 | 290 | 144 | 249 | 218 |
| 5 | 211 | 329 | 164 | 286 | 253 |
| 6 | 239 | 369 | 184 | 321 | 288 |
| 7 | 265 | 408 | 203 | 358 | 320 |

On the delay-line bench (tt, plain ngspice, control alone) START to SAE is 256 ps at code 0 and the steps are 25 to 34 ps, the largest again between codes 3 and 4.

Code 3 is also the code read right after each write, which selects late, so its time is 11 to 19 ps longer than its neighbours suggest.

## 6 Code for the benches

Code 0 fails the 100 mV split at sf and fs, so the first passing code is 1 at those corners and 0 at tt, ss and ff. The self-test adds one step, so the largest code it can fuse is code 2. Until the self-test exists, benches that read at a fixed code should run at code 2. The extracted bitline is expected to lower every split by about 12%, which would move ss to a first pass at code 1 as well, and still gives code 2. Section 7 replaces this on the extracted column.

## 7 Extracted column

### 7.1 What failed

Once the slice simulated the drawn column, every split fell by 35 to 45% (column slice, extracted column, `signoff sim`, design of sections 3 to 5). Code 0 gave 46 mV at tt and 32 mV at sf, code 1 gave 88 and 65 mV, so split_code1 failed at both, and the steps at sf were 25 to 34 mV. At SAE the sense nodes carried only 19 mV at code 1 at tt (plain ngspice on the same slice deck with SAT and SAF saved), and the read of a 0 after the write of a 0 came out as a 1 at tt with 171 mV on the bitlines.

### 7.2 Cause

The drawn bitline carries about 15 fF of wiring and the junctions of its devices, against the 10 fF estimate, so the slope and every step fell with it. The sense nodes follow the bitlines through the isolation devices about 80 ps late at tt, so their split is the bitline split of about 80 ps earlier. SAE and ISO_B were both raised by START and the firing tap, and ISO_B, driven by a 6/3 um inverter into 80 fF, crossed half supply 13 to 35 ps after SAE. The latch therefore fired while the isolation devices still conducted, and pulled both bitlines with its sense nodes.

### 7.3 Fix

The isolation devices now turn off before the latch fires, as in the classic isolated latch. The series pair of the isolation gate is 3 um (was 1.5 um) and the isolation driver 16/4 um (was 6/3 um), so ISO_B crosses half supply 14 to 38 ps ahead of SAE, and the sense nodes are held from then on with the split they had followed. The SAE gate and driver and the start of the read stages are as before, so the code 0 point stays on the word line's rise. The step unit is 0.75/0.3 um (was 0.55/0.3 um) and the offset unit of stages 4 to 7 0.37/0.3 um, so the step keeps up with the heavier bitline. The stages are still starved by two copies of the cell read stack each.

The longer codes lengthened the end of a read at ss, and the fix for that is in Control: end of a read at ss, section 4. The write enable changed at the same time (Control: write enable ahead of the word line).

### 7.4 Attempts

Every attempt ran on the column slice with the extracted column. Attempts 2 to 6 ran in plain ngspice on the slice deck with the cell netlists of the attempt and SAT and SAF saved; attempts 1, 5 and 7 are `signoff sim` runs, with the sense nodes of 5 and 7 from plain ngspice. The table gives code 0 and code 1 in millivolts and the sense-node split at code 1 when the isolation devices turn off (ISO_B at half supply).

| Attempt | Change | Code 0, 1 at tt | Code 0, 1 at sf | Sense nodes, code 1, tt and sf |
|---|---|---|---|---|
| 1 | design of sections 3 to 5 | 46, 88 | 32, 65 | 19, 18 at SAE |
| 2 | ISO_B as a third series input of the SAE gate, unit 0.75 um | 488, 541 | 379, 418 | 40, 41 |
| 3 | as 2, isolation driver 12/4 um, isolation gate 3 um, weak ISO_B pull-up on SAEB | 437, 490 | 339, 380 | 35, 40 |
| 4 | as 3, SAE gate stack 10 and 12 um | 418, 465 | 312, 350 | 64, 60 |
| 5 | SAE gate back on START and the taps, isolation driver 16/4 um | 127, 183 | 93, 132 | 30, 37 |
| 6 | as 5, wider STARTB pull-up, SAEB pull-up 6 um and SAE pull-down 12 um for a shorter read end | not run | 122, 159 | not run, 42 |
| 7 | as 5, read end shortened in the stop latch and the write enable instead (as committed) | 127, 181 | 93, 132 | 30, 37 |

In attempts 2 to 4 SAE came 120 to 190 ps after ISO_B, because ISO_B rises slowly into its 80 fF and the three-high stack then discharges the 24 um gate of the SAE driver, so every code moved about 150 ps later. In attempt 6 the wider pull-up on STARTB fought its 0.15 um pull-down and the SAEB pull-up loaded START, which moved code 0 at sf to 122 mV, so no corner had code 0 below 100 mV. At ss attempt 5 ignored the access after a read at code 5, which attempt 7 cured (Control: end of a read at ss, section 4).

### 7.5 Results

The split at SAE is listed below in millivolts for each code (column slice, extracted column, design as committed, `signoff sim` at each corner). Each code is read right after a read, and the smaller split of its reads is given.

| Code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | 127 | 107 | 158 | 93 | 115 |
| 1 | 181 | 148 | 220 | 132 | 178 |
| 2 | 230 | 189 | 271 | 171 | 227 |
| 3 | 274 | 227 | 320 | 207 | 271 |
| 4 | 330 | 269 | 375 | 256 | 326 |
| 5 | 373 | 304 | 421 | 292 | 366 |
| 6 | 414 | 336 | 466 | 326 | 407 |
| 7 | 455 | 372 | 510 | 362 | 450 |

Every step lies between 33 and 62 mV. The smallest is 33 mV at ss, from code 5 to 6, and the largest 62 mV at ff and fs, from code 0 to 1. Code 0 lies below 100 mV at sf, and code 1 gives at least 132 mV at every corner.

The time from the word line at 50% to SAE at 50% is listed below in picoseconds, the longest of the reads at each code, from the same runs.

| Code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | 79 | 125 | 64 | 103 | 88 |
| 1 | 116 | 184 | 93 | 153 | 136 |
| 2 | 171 | 268 | 134 | 221 | 206 |
| 3 | 190 | 300 | 150 | 253 | 230 |
| 4 | 240 | 369 | 183 | 321 | 289 |
| 5 | 274 | 415 | 210 | 370 | 334 |
| 6 | 309 | 462 | 235 | 416 | 379 |
| 7 | 344 | 510 | 261 | 465 | 423 |

The same runs read no bit wrong at tt, ss, ff and sf, and one at fs, the read of a 0 after the write of a 0 (section 7.6).

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| bits read wrong | 0 | 0 | 0 | 0 | 1 |
| SAE to Q, longest (ps) | 568 | 899 | 522 | 635 | 483 |
| SAE to the word line falling, longest (ps) | 206 | 331 | 139 | 254 | 259 |

The split the latch sees is that of the sense nodes when ISO_B crosses half supply, listed below in millivolts (plain ngspice on the slice deck with SAT and SAF saved, extracted column, read path as committed; the runs at tt, ss and sf predate the wait of a write's word line for WDE, which does not touch a read).

| Code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | 0 | -4 | 6 | 6 | -7 |
| 1 | 30 | 26 | 41 | 37 | 14 |
| 2 | 65 | 58 | 80 | 69 | 45 |

ISO_B crosses half supply 14 to 38 ps ahead of SAE (22 to 23 at tt and ff, 14 to 15 at sf, 27 to 33 at ss, 37 to 38 at fs), and the sense nodes hold their split from then until SAE (the same runs).

### 7.6 Sense nodes of the drawn column

The read of a 0 depends on the sense nodes being equal. In the extracted column SAT carries 2.4 fF more wiring than SAF and two dummy latch devices whose terminals all join SAT, one of them with 4.7 um² of source diffusion. Once the isolation devices are off, the latch starts from the two sense nodes alone, the heavier SAT falls more slowly, and a 0 is read late (SAE to Q of 899 ps at ss, against about 590 ps for a 1) or as a 1 (fs). The layout of the column is being corrected. With the two dummies moved to VSS and the wiring of SAT to VSS set equal to that of SAF (plain ngspice on the slice deck at fs, extracted column so edited), every read came out right, and the 0 was read 528 ps after SAE against 511 ps for the 1.

The delay line is not tuned to this imbalance. Note also that the split at SAE on the bitlines runs 90 to 190 mV ahead of the split the latch sees, so code 0, at 93 to 158 mV on the bitlines, gives the latch only a few millivolts, and the 100 mV criterion on the bitlines says little about the latch on the drawn column.

### 7.7 Code for the benches

Code 0 gives 93 mV at sf, so the first code with at least 100 mV at the worst corner is code 1, and the self-test, which adds one step, could fuse at most code 2. Until the self-test exists, benches that read at a fixed code run at code 2 (TRIM in benches/stimulus.py), which gives 171 to 271 mV on the bitlines and 45 to 80 mV on the sense nodes.

### 7.8 Balanced column

Once the sense nodes and bitlines of the drawn column were balanced (Drawn bit column, section 5.6), the same delay line gave the splits below in millivolts, with every read of the slice correct (column slice, extracted column, `signoff sim` at each corner, bench code 2).

| Code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | 151 | 130 | 183 | 112 | 134 |
| 1 | 208 | 171 | 249 | 154 | 203 |
| 2 | 258 | 212 | 303 | 194 | 252 |
| 3 | 306 | 255 | 355 | 233 | 298 |
| 4 | 363 | 300 | 412 | 284 | 360 |
| 5 | 409 | 338 | 461 | 321 | 401 |
| 6 | 454 | 373 | 508 | 360 | 447 |
| 7 | 497 | 413 | 554 | 397 | 490 |

Every step lies between 35 and 66 mV, and code 1 gives at least 154 mV. Code 0 rose by 14 to 36 mV against section 7.5 and now passes at every corner, 112 mV at sf being the lowest. The cause of the rise was not traced. An eighth attempt made the first inverter of START faster (0.4/0.2 um in place of 0.3/0.15 um) to fire the delay line earlier; it raised code 0 to 118 mV at sf and 154 mV at tt, because START also turns the isolation devices off sooner, so it was dropped.

Code 0 therefore does not lie below 100 mV at any corner on the balanced column, and the self-test will fuse code 1 wherever code 0 passes. The best figure recorded is 93 mV at sf (section 7.5, before the balance fix). Benches that read at a fixed code run at code 1 until the self-test exists.
