# Delay line: late select after a write

## 1 What failed

Once the read stages started from START, the read right after a write fired SAE later than a read after a read at the same code. On the column slice at tt, where code 3 was then read only after writes, the step from code 2 to 3 was 76 mV against 40 to 44 mV for the others, and the step from 3 to 4 was 1 mV (third attempt of Delay line: trim started from the decode replica, plain ngspice).

## 2 Cause

In a write the eight read stages are disabled through WRITE. After the write, WER falls one clock-to-Q after the edge, then READ, the select NAND4 and the select inverter switch before the series select device of the chosen stage turns on. With minimum devices in that path and START about 300 ps earlier than the replica word line, SL3 rose only 108 ps before START at sf, and the stage still settled its inner nodes while it was being started.

## 3 Fix

The READ inverter is now 1.2/0.6 um, the series nMOS of the select NAND4 gates are 0.6 um and the pMOS of the select inverters 0.6 um, so SL3 rises about 200 ps before START at sf. The tap gates' series nMOS went from 0.6 to 0.3 um, so a falling tap input has less stack to charge. This shortened the lag, but a read right after a write still fires SAE 11 to 19 ps later than the neighbouring codes suggest, which only adds split. The column slice therefore reads every code right after a read, and reads the benches' code again right after each write, keeping the smaller split and the longer word line to SAE time of those reads.
