# Sense amplifier: offset with a 2/0.4 um pair

## 1 What failed

With latch nMOS of 2/0.4 um and a 3 um tail, 20 mismatch samples at tt gave an offset sigma of 7.5 mV, too close to the 8 mV design target.

## 2 Cause

The nMOS pair alone accounts for about 6 mV. The minimum-length pMOS pair adds about 2 mV, because its gate shifts reach the input divided by about 4 (from a 10 mV gate shift on one device of each pair at tt).

## 3 Fix

The pair was widened to 3/0.4 um and the tail to 4 um. The wider pair resolves faster, because its gain grows against the fixed load of the output latch. Thirty samples at tt now give a sigma of 5.2 mV.
