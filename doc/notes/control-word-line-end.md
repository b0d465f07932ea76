# Control: word line held after SAE

## 1 What failed

In the first schematic run the word line stayed high 0.58 ns after SAE at tt (0.94 ns at ss, 0.38 ns at ff, checkerboard bench), so the low bitline of every read fell to 0 V. Reads cost the bitline energy of a write, the precharge had a full swing to restore, and at ss with a 4 ns cycle an access one cycle after a read was ignored because the access flip-flop was still set.

## 2 Cause

SAE ended WLE only through the stop latch. SAE pulled STOPB low through one small device, STOPB raised WLEB through one 1.6 um pMOS of the five-input enable gate, and the 3.5 um nMOS of the WLE driver then discharged the row gates. SAE itself took about 300 ps from 10 to 90% at tt into the sixteen sense amplifiers and output latches (Control: slow sense enable edge), so the word line fell five slow gate delays after SAE.

## 3 Fix

SAEB, the input of the SAE driver, replaces one of the two tied inputs of the WLE gate, so WLE now falls two gates after SAEB, close to when SAE crosses 50%. The pMOS on SAEB is 4 um and the nMOS of the WLE driver 6 um, so that WLE falls fast. The stop latch still holds WLE low and clears ACT. The series nMOS on SAEB sits in place of a tied input, so the rising WLE keeps the timing of the decode replica, and the larger driver delays WLE by about 19 ps at tt, which only adds margin on the decode.

The row gate and word-line driver of row_match take about 170 ps at tt from WLE falling to the word line falling, because the 0.6 um pull-up of the row NAND2 charges the 6.5 um driver gate. The remaining delay after SAE and the lowest bitline of any read, at any code, are listed below (column slice bench, schematic, `signoff sim` at each corner). The first design gave 550 ps and 0 mV at tt on the same bench.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| SAE 50% to word line 50% falling, worst read (ps) | 207 | 331 | 139 | 254 | 261 |
| lowest bitline in any read (mV) | 257 | 261 | 345 | 325 | 190 |
