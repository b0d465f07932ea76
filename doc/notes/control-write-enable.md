# Control: write enable ahead of the word line

## 1 What failed

On the drawn column the undriven bitline of a write still fell to 964 mV at tt and 900 mV at sf (column slice, extracted column, `signoff sim`), against 0.9 VDD (1080 and 972 mV). WDE was formed as nor(WLEB, WERB) one gate after WLEB, and it crossed half supply only 27 ps ahead of the word line at tt.

## 2 Cause

The NOR gate pulled WDE up through two 10 um pMOS in series into about 64 um of write-driver gates, so WDE took about 180 ps from 10 to 90% and crossed half supply 58 ps after WLE. Each write driver enables its holding pMOS pair through its own WDE inverter, so the hold came on about 85 ps after the word line had risen. The cell being overwritten and the falling driven bitline then pulled the undriven line down before the pair could hold it.

## 3 Fix

WDE is now driven by a 16/6 um inverter from WDEB, a three-input NAND of READY, WER and STOPW. READY is the decode replica settled, two gates after X2, so WDE rises one gate ahead of WLE and never before PCH_B has risen. STOPW is STOP through a 1.2/0.6 um inverter, so the write ends about two gates after WLE falls and STOPB carries no extra load. The series devices are 4 um, READY nearest the output, and the return pMOS on STOPW is 3 um so that WDE falls before the word line has gone. The WER inverter and the old NOR gate were removed.

The attempts, all at tt and sf on the column slice in plain ngspice (same deck and netlists as `signoff sim`), are listed below with the lowest undriven bitline of the slice's two writes.

| Attempt | WDE gate | WDE 50% before WL, tt (ps) | Hold, tt (mV) | Hold, sf (mV) |
|---|---|---|---|---|
| 1 | nor(WLEB, WERB), committed design | 27 | 964 | 900 |
| 2 | nand(READY, WER, STOPB) 3 um, driver 16/6 um | 87 | 1073 | 987 |
| 3 | as 2 with 4 um series devices and a 24/8 um driver | 70 | 1058 | 975 |
| 4 | as 2 with 4 um series devices, 0.6 um return pMOS | 107 | 1091 | 987 |
| 5 | as 4 with STOPW in place of STOPB | 105 | 1091 | 987 |

Attempt 4 loaded STOPB with another 4.6 um of gate, which lengthened the end of a read at ss by about 110 ps and made the slice ignore an access there (Control: end of a read at ss, section 4). Attempt 5 is the design.

## 4 Results

The figures below come from the column slice at each corner (extracted column, `signoff sim`), for the write of a 1 and the write of a 0. PCH_B to WDE is the time from PCH_B at 90% of VDD to WDE at 10%, the least of the two writes.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| lowest undriven bitline (mV) | 1085 | 992 | 1182 | 999 | 978 |
| the same in % of VDD | 90.4 | 91.9 | 89.5 | 92.5 | 90.6 |
| WDE 50% before the word line 50%, least (ps) | 96 | 157 | 69 | 128 | 129 |
| PCH_B 90% to WDE 10%, least (ps) | 42 | 90 | 21 | 63 | 53 |
