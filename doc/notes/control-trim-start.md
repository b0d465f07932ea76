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

Code 0 fails the 100 mV split at sf and fs, so the first passing code is 1 at those corners and 0 at tt, ss and ff. The self-test adds one step, so the largest code it can fuse is code 2. Until the self-test exists, benches that read at a fixed code should run at code 2. The extracted bitline is expected to lower every split by about 12%, which would move ss to a first pass at code 1 as well, and still gives code 2.
