# Control: slow sense enable edge

## 1 What failed

On the column slice SAE took 304 ps from 10 to 90% at tt (first slice run, first design). The sense amplifiers started slowly, SAE to Q was long, and the word line, which SAE ends, fell late.

## 2 Cause

SAE drives sixteen sense amplifier tails (4 um each) and sixteen output latches (1 um, 1.5 um and 1.5 um of nMOS and 0.6 um of pMOS each), with 10 fF of wire, about 220 fF. The 8/4 um driver had been sized for the 80 fF load of the control bench.

## 3 Fix

The SAE driver is now 16/8 um and the series nMOS of the SAE gate 6 um. SAE rises in 175 ps at tt and 244 ps at ss (column slice, schematic). The control and delay-line benches now load SAE and WLE with the gates of the sixteen columns and rows.
