# Trim re-centred on the one-cell sense amplifier

## 1 What failed

With the redrawn column and the one-cell sense amplifier, the column slice read split_code1 below the 100 mV it must hold at every corner: 92.8, 94.2, 97.0, 87.5 and 67.3 mV at tt, ss, ff, sf and fs (`signoff sim signoff/toksum.toml slice` at each corner, layout of commit b11e605, extracted column). Code 0 gave 1.8 to 47 mV.

## 2 Cause

SAE now fires sooner at every code. The column's SAE input is a 3 um tail and one small inverter (about 8.6 um of gate before), and the drawn column carries 1.3 fF of SAE wiring where the searched one carried 14.8 fF, so the global SAE line rises faster. The word line rises at the same time as before, so every code sees less of it. With the old sense cells in the redrawn column the fs split at code 1 was already 97.3 mV.

## 3 Fix

Every starved stage of the delay line carries one more unit of load (a 0.75/0.3 um nMOS gate to VSS on S0 to S7), so every code moves one step later and the steps between codes stay as they were. The slice at each corner then gives the splits below (mV, commit 1104d7b, extracted column).

| Code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | 90.3 | 93.8 | 95.2 | 85.8 | 66.3 |
| 1 | 138.7 | 134.7 | 148.3 | 129.0 | 116.3 |
| 2 | 190.6 | 178.8 | 199.8 | 169.2 | 166.0 |
| 7 | 444.1 | 402.2 | 449.3 | 384.5 | 410.2 |

Code 1 holds at least 116 mV at every corner, and code 0 lies below 100 mV at every corner, so the self-test fuses code 1 or 2. The step from code 0 to code 1 is 41 to 53 mV.
