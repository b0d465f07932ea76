# Control: end of a read at ss

## 1 What failed

With SAE ended by the return of the delay line, a read at code 7 held SAE for 2.2 ns at ss and turned the precharge back on only 4.3 ns after the clock edge, which left little of the 5 ns cycle. It now does so 3.29 ns after the edge at ss.

## 2 Cause

After RWL falls, the selected stage recharges its step load through a small pull-up, and the tap gate and SAE gate return through series devices, so the line takes about 1.4 ns at ss to return.

## 3 Fix

The SAE gate now also takes a buffered copy of RWL in series with the taps, so SAE falls a few gates after the replica word line, whatever the state of the line. SAE still lasts several hundred picoseconds at ss, which the output latch needs. The isolation gate takes the same term and holds until SAE has fallen.

The SAE gate and the isolation gate now take START in place of the buffered RWL, so SAE falls once START has fallen after ACT is cleared, again whatever the state of the line (Delay line: trim started from the decode replica, section 3).

## 4 Longer codes on the drawn column

### 4.1 What failed

With the larger step of the extracted column and the write enable gated by STOPB (Control: write enable ahead of the word line, attempt 4), the column slice at ss ignored the access that followed a read at code 5, so the read at code 6 had no SAE, the later write of a 0 was lost and the last read returned a 1 (plain ngspice on the slice deck, extracted column).

### 4.2 Cause

STOPB is driven by a 0.6 um device from SAE and returns through three 1.2 um pMOS in series. The write enable gate added 4.6 um of gate to it, which made STOPB fall 49 ps and rise 63 ps later at ss. With code 5 about 60 ps longer than before, STOPB returned 4.01 ns after the clock edge of that read, and the access flip-flop was still held in reset at the next edge.

### 4.3 Fix

The write enable gate now takes STOP through its own inverter, so STOPB carries only the added 0.6 um of the larger STOP inverter (1/0.5 um). The return devices of the stop latch on READY, WER and SAE are 2 um. At ss the read at code 7 now returns STOPB 3.77 ns after its edge, against 3.69 ns for the design before the extracted column at its own code 7, and the next access starts on time (plain ngspice on the slice deck). This leaves about 0.2 ns at ss at code 7. Ending SAE from the replica word line (Control: where the read time goes, section 3) remains the way to a shorter cycle.
