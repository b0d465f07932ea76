# Control: end of a read at ss

## 1 What failed

With SAE ended by the return of the delay line, a read at code 7 held SAE for 2.2 ns at ss and turned the precharge back on only 4.3 ns after the clock edge, which left little of the 5 ns cycle. It now does so 3.29 ns after the edge at ss.

## 2 Cause

After RWL falls, the selected stage recharges its step load through a small pull-up, and the tap gate and SAE gate return through series devices, so the line takes about 1.4 ns at ss to return.

## 3 Fix

The SAE gate now also takes a buffered copy of RWL in series with the taps, so SAE falls a few gates after the replica word line, whatever the state of the line. SAE still lasts several hundred picoseconds at ss, which the output latch needs. The isolation gate takes the same term and holds until SAE has fallen.

The SAE gate and the isolation gate now take START in place of the buffered RWL, so SAE falls once START has fallen after ACT is cleared, again whatever the state of the line (Delay line: trim started from the decode replica, section 3).
