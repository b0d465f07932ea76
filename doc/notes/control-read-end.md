# Control: sense enable edge, word-line end and read end

## 1 Design

The tap of the delay line that fires a read pulls SAEB low through the sense enable gate, as before, but SAEB no longer drives the SAE driver directly. It drives the word-line enable gate, which ends WLE one gate later, and a tapered chain of three stages that makes SAE. The chain is an inverter (SA1, 6/3 um), a NAND2 (SA2B, 16 um devices) whose second input is the off latch, and the driver (80/30 um, drawn as 10 and 4 fingers). The chain's own delay is about what the heavy driver took before, so the trim keeps its place against the word line.

SAE ends on its own once the output latch holds. Three long-channel inverters delay SAE into SAEDB, which sets an off latch (Z and SOFFB, two NAND2). SOFFB low ends the pulse through the NAND2 of the chain. The latch is cleared by SA1 falling, that is once START has fallen, so it can never release a pulse while the chain is still enabled. The pulse is about 0.73 ns wide at ss and 0.47 ns at tt on the column slice.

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
| 6/3, NAND2 16, 80/30 (as committed) | 99 | 204 |

The first runs of this bench drew the drivers as one finger and gave rises of 350 to 430 ps that grew with the driver (section 2).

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
| 4 | as 3, shorter SAE pulse (as committed, `signoff sim`) | 260 | 154, 192 | 413 |
| 5 | as 4 with row_match XM27 at 2.4 um and XM32 at 3 um | 102 | 94, 141 | 597 |

Attempt 1 met the word-line end only because SAE came 0.15 ns later, which moved code 0 to 212 mV. In attempt 2 the tap fired before WLE had risen at code 0, so SAEB held WLE low and no word line rose. Attempt 5 changes row_match, which this design does not own, and shows what the word-line end needs. The added WLE load in it slowed the rise of WLE by about 40 ps, which a larger WLE pull-up would recover.

## 5 Read end and cycle

### 5.1 What failed

SAE stayed high about 1.9 ns at ss, until START fell after ACT was cleared, and the precharge waited for it. A write's word line waited for WDE and stayed high 1.36 ns. The minimum cycle was 4.5 ns at ss.

### 5.2 Fix

The off latch, the done term of the precharge gate and the write end of section 1.
