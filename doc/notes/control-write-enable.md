# Control: write enable ahead of the word line

## 1 What failed

On the drawn column the undriven bitline of a write still fell to 964 mV at tt and 900 mV at sf (column slice, extracted column, `signoff sim`), against 0.9 VDD (1080 and 972 mV). WDE was formed as nor(WLEB, WERB) one gate after WLEB, and it crossed half supply only 27 ps ahead of the word line at tt.

## 2 Cause

The NOR gate pulled WDE up through two 10 um pMOS in series into about 64 um of write-driver gates, so WDE took about 180 ps from 10 to 90% and crossed half supply 58 ps after WLE. Each write driver enables its holding pMOS pair through its own WDE inverter, so the hold came on about 85 ps after the word line had risen. The cell being overwritten and the falling driven bitline then pulled the undriven line down before the pair could hold it.

## 3 Fix

WDE is now driven by a 16/6 um inverter from WDEB, a three-input NAND of READY, WER and STOPW. READY is the decode replica settled, two gates after X2, so WDE rises one gate ahead of WLE and never before PCH_B has risen. STOPW is STOP through a 1.2/0.6 um inverter, so STOPB carries no extra load. The series devices are 4 um, READY nearest the output, and the return pMOS on STOPW is 3 um, so that WDE falls 40 to 100 ps before the word line does, as it did before, rather than about 1 ns later. The WER inverter and the old NOR gate were removed.

The word line of a write also waits for WDE. The fifth input of the WLE gate, tied high until now to copy the row match gate, is driven by WOK, the NAND of WER and WDEB. In a read WOK stays high, so the read path is unchanged. In a write WLE can rise only once WDEB has fallen, so WDE leads the word line by at least two gates at every corner instead of by whatever the two paths leave. The word line of a write now rises 120 ps later at tt and 200 ps later at ss (CLK to WL of 1.02 and 1.60 ns on the slice), with the same width, and a read is not delayed.

The attempts are listed below with the least lead of WDE over the word line (50% points) and the lowest undriven bitline of the slice's two writes, taken while WDE is high (column slice, extracted column; attempts 1, 5 and 6 by `signoff sim`, the others in plain ngspice on the same deck).

| Attempt | WDE gate | WDE lead, tt (ps) | Hold, tt (mV) | Hold, sf (mV) |
|---|---|---|---|---|
| 1 | nor(WLEB, WERB), design before this note | 27 | 964 | 900 |
| 2 | nand(READY, WER, STOPB) 3 um, driver 16/6 um | 85 | 1073 | 987 |
| 3 | as 2 with 4 um series devices and a 24/8 um driver | 68 | 1058 | 975 |
| 4 | as 2 with 4 um series devices, 0.6 um return pMOS | 105 | 1092 | 1004 |
| 5 | as 4 with STOPW in place of STOPB | 96 | 1085 | 999 |
| 6 | as 5, the word line of a write waits for WDE | 209 | 1136 | 1034 |

Attempt 4 loaded STOPB with another 4.6 um of gate, which lengthened the end of a read at ss by about 110 ps and made the slice ignore an access there (Control: end of a read at ss, section 4). Attempt 5 held the undriven bitline at 89.5% of VDD at ff, where WDE led the word line by only 69 ps, and the whole macro at tt (checkerboard) dipped to 1026 mV, 55 mV below the slice. Attempt 6 is the design.

## 4 Results

The figures below come from the column slice at each corner (extracted column, `signoff sim`), for the write of a 1 and the write of a 0. PCH_B to WDE is the time from PCH_B at 90% of VDD to WDE at 10%, the least of the two writes. The precharge devices are already off once PCH_B passes about 75% of VDD, so WDE never acts while the precharge is on.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| lowest undriven bitline (mV) | 1136 | 1020 | 1235 | 1034 | 1021 |
| the same in % of VDD | 94.7 | 94.4 | 93.6 | 95.7 | 94.5 |
| WDE 50% before the word line 50%, least (ps) | 209 | 351 | 150 | 280 | 268 |
| PCH_B 90% to WDE 10%, least (ps) | 45 | 99 | 27 | 70 | 57 |

In the whole macro at tt (checkerboard, extracted column, `signoff sim`) the undriven bitlines stayed at or above 1084 mV (90.3% of VDD) from the clock edge until the word line fell, 50 mV below the slice. The bench prints write_hold_mv = 1056 mV, because it takes the lowest level over the whole cycle, and that level comes about 1.5 ns after the word line has risen, when the precharge returns and the equalizer shares charge between the written-low line and the undriven one. At ss (the same deck and netlists in plain ngspice with the ss models at 1.08 V and 0 C) the undriven bitlines stayed at or above 1096 mV while the word line was up, and the bench's figure was 1065 mV.
