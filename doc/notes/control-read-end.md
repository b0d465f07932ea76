# Control: sense enable edge, word-line end and read end

## 1 Design

The tap of the delay line that fires a read pulls SAEB low through the sense enable gate, as before, but SAEB no longer drives the SAE driver directly. It drives the word-line enable gate, which ends WLE one gate later, and a tapered chain of three stages that makes SAE. The chain is an inverter (SA1, 6/3 um), a NAND2 (SA2B, 8 um pMOS and 16 um series nMOS) whose second input is the off latch, and the driver (80/12 um, drawn as 10 and 2 fingers). The chain's own delay is about what the heavy driver took before, so the trim keeps its place against the word line (section 6).

SAE ends on its own once the output latch holds. Three long-channel inverters delay SAE into SAEDB, which sets an off latch (Z and SOFFB, two NAND2). SOFFB low ends the pulse through the NAND2 of the chain. The latch is cleared only once both taps have returned low (TAP, the OR of EARLY and LATE), so it can never release a pulse while the chain is still enabled, and a tap that has not yet returned when the next START rises cannot fire that access. The pulse is 0.84 ns wide at ss on the column slice.

The precharge restarts as soon as SAE falls. PCH_B is held high while SAE is high, and from the decode replica until the access is done. Done is STOP set with the replica word line down (DONEB, a NAND2 of STOP and the inverted RWL), so the same gate ends a read at SAE falling and a write once its word line has fallen. RWL is a new input of control_timer. ISO_B is raised by SA1 and held by SAE (ISON is a NOR3 of SA1, SAE and the write busy term), so the isolation devices turn off one driver ahead of SAE and reconnect once SAE has fallen.

In a write, WDE waits for PCH_B rather than READY, so it never acts while the precharge is on. The word line of a write still waits for WDE (WOK), and LAST now ends it through WOK directly instead of through two inverters and the stop latch. The stop latch is set by LAST in a write and by SAE in a read. The write stage carries one unit (was four), and its output inverter is 1.2/0.6 um. RSTB is a pulse that ends once ACT has fallen, instead of lasting until the decode replica has emptied and STOP has returned.

## 2 Wide pMOS in the kit's model

A single-finger lv pMOS wider than about 16 um stops scaling in the kit's model. With 0.58 V across it at ss and the gate at VSS, 10 um gave 1.00 mA, 16 um 1.51 mA, 32 um 1.37 mA and 96 um 1.95 mA, while 96 um drawn as 8 fingers (or 12 um with m=8) gave 9.61 mA. The nMOS scales (2.6 mA at 10 um, 30 mA at 96 um). Every new device wider than 8 um is therefore drawn with fingers of 8 um or less (ng in the schematic), as the layout would draw it anyway.

## 3 Sense enable edge

### 3.1 What failed

SAE took about 0.5 ns from 10 to 90% at ss in the whole macro and 0.33 ns on the slice, from one 16/8 um driver fed by the sense enable gate.

### 3.2 Cause

The driver's input came from the three-high stack of the sense enable gate, which also carried the word-line enable gate, so the driver turned on slowly into about 250 fF of gates and extracted wiring.

### 3.3 Fix and figures

The chain of section 1. The driver size was chosen on a bench of its own: the chain driving sixteen extracted columns through the control_wire ladder of the macro, the sense amplifiers isolated and precharged (ngspice, ss at 1.08 V and 0 C). The table gives the 10 to 90% rise at the farthest column (SAE15) and the delay from SAEB to SAE15 at 50%.

| Chain (first, middle, driver, W in um) | SAE15 rise (ps) | SAEB to SAE15 (ps) |
|---|---|---|
| 2/1, 8/3.5, 32/12 | 207 | 265 |
| 3/1.5, 12/5, 48/18 | 147 | 239 |
| 4/2, 16/6, 64/24 | 120 | 235 |
| 5/2.5, 20/8, 80/30 | 101 | 224 |
| 6/3, NAND2 16, 80/30 | 99 | 204 |
| 6/3, NAND2 8 and 16, 80/12 (as committed) | 93 | 172 |

The first runs of this bench drew the drivers as one finger and gave rises of 350 to 430 ps that grew with the driver (section 2).

In the whole macro at ss the committed chain was traced on the cycle sweep's 4.0 ns deck (plain ngspice, 10 ps step limit, the read of word 0 after the first write, commit e7a73d0). SAE at the driver and at the farthest column (SAE15) rose within 2 ps of each other. Measured against 10% and 90% of VDDP at each moment they took 110 ps. Measured against fixed levels of 10% and 90% of 1.08 V they took 247 ps, because VDDP drooped from 1.07 V to 0.975 V behind the header during the read and SAE followed it once the driver was on (SAE went from 0.20 to 0.85 V in 85 ps, then crept up with VDDP for another 0.3 ns). The sharpness of the edge is therefore met, but the level it reaches at 0.1 ns is set by the droop of VDDP, which this design does not own.

## 4 Word-line end

### 4.1 What failed

The word line fell 0.39 ns after SAE at ss on the slice (wl_after_sae_ps) and the low bitline of a read fell to 298 mV.

### 4.2 Cause and fix

SAEB drove the 24 um gate of the SAE driver beside the WLE gate, so it fell slowly, and WLE ended only when it had. SAEB now carries only the chain's first inverter and the WLE gate, so the word line ends from the first stage of the SAE path. The row gate and word-line driver of row_match then take about 0.30 ns at ss from WLE falling to the word line falling, because the row NAND2's 0.6 um pull-up (XM27) charges the 6.5 um gate of the word-line driver. That delay alone is more than the 0.1 ns allowed after SAE, so the target cannot be met in the control without moving SAE later, which would move every code later and raise code 0 further.

### 4.3 Attempts

The attempts ran on the column slice at ss (extracted column, plain ngspice on the slice deck with the prototype cells, except where `signoff sim` is named).

| Attempt | Change | wl_after_sae (ps) | Code 0 and 1 (mV) | bitline_low (mV) |
|---|---|---|---|---|
| 0 | design before this note (`signoff sim`) | 392 | 132, 173 | 298 |
| 1 | SAE from SAEB through a NOR2, three inverters and the driver | 121 | 212, 256 | 495 |
| 2 | inverter, NAND2, driver; taps lighter (4 um) | 219 | 4, 147 | 501 |
| 3 | as 2 with the tap gate at 6 um again | 221 | 144, 172 | 458 |
| 4 | as 3, shorter SAE pulse (`signoff sim`) | 260 | 154, 192 | 413 |
| 4a | as 4 with the lighter chain of section 3.3 (as committed, `signoff sim`) | 330 | 121, 158 | 387 |
| 5 | as 4 with row_match XM27 at 2.4 um and XM32 at 3 um | 102 | 94, 141 | 597 |

Attempt 1 met the word-line end only because SAE came 0.15 ns later, which moved code 0 to 212 mV. In attempt 2 the tap fired before WLE had risen at code 0, so SAEB held WLE low and no word line rose. Attempt 5 changes row_match, which this design does not own, and shows what the word-line end needs. The added WLE load in it slowed the rise of WLE by about 40 ps, which a larger WLE pull-up would recover.

## 5 Read end and cycle

### 5.1 What failed

SAE stayed high about 1.9 ns at ss, until START fell after ACT was cleared, and the precharge waited for it. A write's word line waited for WDE and stayed high 1.36 ns. The minimum cycle was 4.5 ns at ss.

### 5.2 Fix

The off latch, the done term of the precharge gate and the write end of section 1.

### 5.3 Attempts

Every attempt ran the cycle sweep's deck (`python3 benches/sweeps.py write cycle`, then `signoff sim` on cycle_3500 or cycle_4000) at ss, the whole macro with the extracted column. The table gives the bits read wrong out of 80.

| Attempt | Change | 3.5 ns | 4.0 ns |
|---|---|---|---|
| 0 | design before this note (Minimum cycle at each corner) | 40 | 32 |
| 1 | section 1 without the reset pulse and the tap-cleared latch | 40 | not run |
| 2 | as 1, RSTB a pulse that ends with ACT, STOPB return devices 4 um | 32 | not run |
| 3 | as 2, off latch cleared by the taps, stage return pMOS 0.6 um | 32 | 0 |
| 3a | as 3 with the lighter chain (as committed) | not run | 0 |

In attempt 1 every access after a write and after a read was ignored. At ss the write's STOP rose 2.50 ns after the clock edge and RSTB returned 4.06 ns after it, and a read's 4.01 ns after it, because the reset lasted until the decode replica had emptied (READY fell 3.51 ns after the edge) and STOPB had returned through three series devices. In attempt 2 the next access started, but the read's START fell only 0.2 ns into the next cycle and the selected stage had not returned when the following write's START rose, so the old tap fired SAE in the write, set STOP and ended that write before its word line rose. In attempt 3 the off latch holds SAE off until the taps have returned, so nothing fires in a write, but a read whose tap had not returned before its own START got no SAE. The delay line's return (about 1 ns at ss from START falling to EARLY falling, through the 0.3 um pull-up of the stage and the 0.3 um series devices of the tap gate) and the decode replica's clear (0.58 ns at ss from ACT falling to READY falling) now set the cycle.

### 5.4 Result

The minimum cycle is 4.0 ns at ss (attempt 3a, commit e7a73d0), against 4.5 ns before, and 3.5 ns is missed. The width of SAE, the precharge restart and the write are listed below (column slice, extracted column, commit e7a73d0, plain ngspice on the slice deck of the `signoff sim` run, the read of code 1 after a read and the write of a 0).

| Figure | ss | sf |
|---|---|---|
| SAE high, 50% to 50% (ps) | 837 | not traced |
| SAE falling to PCH_B falling (ps) | 293 | not traced |
| write word line high, 50% to 50% (ps) | 934 | 731 |
| cell flip after the word line rises, slowest node (ps) | 167 | 140 |
| lowest undriven bitline while the word line is high (mV) | not traced | 1025 |
| WDE ahead of the word line (ps) | 445 | 352 |

The write pulse is therefore about 5.2 times the slowest flip at sf and 5.6 times at ss, a margin well above the two times that would be enough. The part after LAST, about 0.65 ns at ss, is the word-line end through WOK, WLEB, WLE and the row gate, and it is the shortest pulse this path can give. A shorter pulse needs the row gate change of section 4.2. The undriven bitline stayed at 94.9% of VDD at sf.

## 6 Results

The split at SAE and the read-path figures of commit e7a73d0 are listed below (column slice, extracted column, `signoff sim` at each corner, commit e7a73d0). Before this note the same bench gave 156, 132, 199, 113 and 147 mV at code 0 and 212, 173, 262, 154 and 213 mV at code 1, in the order of the table.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| split at code 0 (mV) | 143 | 121 | 164 | 115 | 122 |
| split at code 1, split_code1 (mV) | 187 | 158 | 214 | 151 | 168 |
| split at code 7 (mV) | 461 | 405 | 490 | 383 | 444 |
| smallest and largest step (mV) | 40, 59 | 37, 52 | 40, 55 | 35, 49 | 43, 55 |
| SAE to Q, longest (ps) | 472 | 752 | 332 | 567 | 634 |
| SAE to the word line falling, wl_after_sae (ps) | 206 | 330 | 137 | 238 | 271 |
| lowest bitline of any read, bitline_low (mV) | 402 | 387 | 480 | 452 | 297 |
| bits read wrong | 0 | 0 | 0 | 0 | 0 |

Every step rises, between 35 and 59 mV. Code 0 stays above 100 mV at every corner, 115 mV at sf being the lowest, so the aim of a code 0 below 100 mV is still not met. The same bench before this note gave wl_after_sae of 241, 392, 157, 297 and 300 ps and SAE to Q of 523, 836, 359, 628 and 708 ps.

The whole macro (checkerboard, extracted column, fused code 1, `signoff sim`, commit e7a73d0) gave the figures below. The same bench before this note gave an access of 1.57 and 2.54 ns, a split of 259 and 212 mV and a read swing of 702 and 585 mV at tt and ss.

| Figure | tt | ss |
|---|---|---|
| bits read wrong | 0 | 0 |
| access (ns) | 1.51 | 2.44 |
| smallest split (mV) | 161 | 139 |
| largest read swing (mV) | 565 | 468 |
| lowest undriven bitline of a write (mV) | 1104 | 1018 |

The read swing is the split plus 403 mV at tt and 329 mV at ss, against the 150 mV aimed at, because the word line falls 0.2 to 0.33 ns after SAE (section 4.2).

### 6.1 Isolation ahead of SAE

With the lighter chain of commit e7a73d0, ISO_B crossed half supply 27 ps after SAE at ss (column slice, plain ngspice on its deck, the read of code 1 after a read), so the latch fired while the isolation devices still conducted, the fault of Delay line: trim started from the decode replica, section 7.2. No bit was read wrong on the balanced column at any corner. The isolation gate's SA1 pull-down (M116) is now 5 um (was 3 um) and the isolation driver's pMOS 24 um in 4 fingers (was 16 um), so ISO_B leads SAE by 20 ps at ss. With M116 at 8 um it led by 46 ps, but the added load on SA1 delayed SAE and raised code 0 at ss to 168 mV. The checkerboard and power figures of this note are from commit e7a73d0, before this change, and the slice figures of the change are listed below (column slice, `signoff sim`, extracted column, the tree as committed after e7a73d0).

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| split at code 0 (mV) | 173 | 145 | 194 | 136 | 150 |
| split at code 1, split_code1 (mV) | 216 | 183 | 247 | 173 | 198 |
| smallest and largest step (mV) | 40, 56 | 35, 52 | 41, 56 | 36, 48 | 42, 55 |
| SAE to Q, longest (ps) | 479 | 761 | 338 | 575 | 645 |
| wl_after_sae (ps) | 199 | 321 | 134 | 231 | 261 |
| bitline_low (mV) | 388 | 377 | 460 | 440 | 285 |
| bits read wrong | 0 | 0 | 0 | 0 | 0 |

ISO_B now crosses half supply 20 to 21 ps ahead of SAE at ss (the three reads traced). The added gate on SA1 delays SAE a little, which raised every code by 21 to 30 mV against commit e7a73d0, so code 0 is further from the 100 mV aimed at (136 mV at sf). Every step still rises, between 35 and 56 mV.

Drawn in 3 fingers of 8 um, the 24 um isolation pMOS made the slice at tt stop at 0.84 ns with a time step too small at the supply node vdd_m, during the supply ramp and before any access. In 4 fingers of 6 um (and at 16 um in one finger) the same deck ran through, so the driver is drawn in 4 fingers.

## 7 Energy

The power bench at tt (`signoff sim`, its present window of eleven cycles) printed 477.9 uW on commit e7a73d0 against 451.8 uW for the design before this note (same bench, unchanged checkout of 3ee9b0c), 26 uW more. The supply charge of each cycle of the column slice at tt (plain ngspice, i(vsup) integrated over each 5 ns cycle) shows where it goes.

| Design | write of a 1 (pJ) | read at code 1 (pJ) |
|---|---|---|
| before this note | 2.68 | 3.47 |
| attempt 4 of section 4.3, 80/30 driver and 16/12 precharge driver | 2.95 | 4.26 |
| the same with the old 16/8 SAE driver | 2.95 | 3.98 |
| the same with the old precharge gate and driver as well | 2.86 | 3.88 |

The SAE driver that meets the 0.12 ns edge costs about 0.28 pJ a read, and the committed design keeps the old precharge driver and a 12 um pull-down in the SAE driver. The remaining 0.2 to 0.4 pJ an access against the design before this note was not traced to a block. The smaller read swing saves bitline energy, but less than the driver and the new gates add.

## 8 Open

The word line still falls 0.14 to 0.33 ns after SAE, so the read swing exceeds the split by more than 150 mV (section 4). Making the row gate's pull-up XM27 of row_match 2.4 um (from 0.6 um) and the word-line pull-down XM32 3 um (from 1.5 um) brought wl_after_sae to 102 ps at ss on the slice (attempt 5), with a larger WLE pull-up needed to restore the rise of WLE. The minimum cycle is 4.0 ns at ss (section 5). A 3.5 ns cycle needs the delay line's stages and taps to return within the low time of START, and a faster clear of the decode replica. The active power is about 6% above the design before this note (section 7).


## 7 Word-line end in the rows

The change to the rows that section 4.2 asked for was made in row_match and in the replica row alike: the row gate's WLE pull-up is 2.4 um (was 0.6 um) and the word-line driver's pull-down 3 um (was 1.5 um). The sixteen wider pull-ups load WLE, so the WLE driver's pMOS is 10 um in two fingers (was 7 um). The decoder bench drives WLE through sg13g2_buf_8 in place of sg13g2_buf_2, near the control's driver, since with the weaker buffer every word line at ss was too slow to rise. The figures below come from the column slice (extracted column, `signoff sim` at each corner, commit 0028e04) and the decoder bench at ss.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| SAE to the word line falling, wl_after_sae (ps) | 114 | 175 | 78 | 133 | 145 |
| split at code 0 (mV) | 85 | 91 | 85 | 82 | 16 |
| split at code 1, split_code1 (mV) | 153 | 137 | 167 | 126 | 130 |
| WLE to WL (ps) | 120 | 191 | 88 | 153 | 154 |
| bits read wrong | 0 | 0 | 0 | 0 | 0 |

WLE falling to the word line falling is 139 ps at ss on the decoder bench (325 ps before), with no pair decoded wrong. The word line now ends 175 ps after SAE at ss, which still misses the 100 ps aimed at, because SAEB ends WLE through the WLE gate and driver and then the row gate and driver, four stages, while SAE takes three. Code 0 now lies below 100 mV at every corner and fires SAE on the word line's rise at fs (16 mV), so the step from code 0 to code 1 (68, 46, 82, 44 and 114 mV in the order of the table) exceeds 65 mV at tt, ff and fs. The self-test fuses code 2 wherever code 0 fails the model's 100 mV.

The cycle sweep at ss on commit 0028e04 (`python3 benches/sweeps.py write cycle`, code 7, extracted column) read every bit right at 4.0 ns and 80 of 80 bits wrong at 3.5 ns, so the minimum cycle at ss stays 4.0 ns.

## 8 Off latch reset at ss

The first clean-clone CI run of the merged control (commit 4880429) stopped the checkerboard and model benches at ss with a time step too small at the macro's supply node, 4.39 ns after a read's clock edge in both, at fused code 2. The same deck run again by hand stopped at the same time (31.389 ns). At that moment TAP falls as the delay line's taps return and resets the off latch (SOFFB and Z), and TAP was driven by a 1/0.5 um inverter into 10 um of the latch's gates, so it fell slowly through the latch's trip point. TAP's inverter is now 3/1.5 um. The same model deck with that change ran to its end with every bit right (access 2.42 ns, split 159 mV). A 200 ps step limit in place of 400 ps also ran through, but it only moves the solver's steps, so the circuit change was kept.
