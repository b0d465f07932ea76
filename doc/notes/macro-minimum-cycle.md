# Whole macro: accesses dropped at ss with 4 ns cycles

## 1 What failed

With 4 ns cycles, the checkerboard at ss on the extracted column dropped accesses: two of the sixteen writes and six of the sixteen reads raised no word line, and the function row counted 96 bits wrong (`signoff sim signoff/toksum.toml checkerboard --corner ss`, code 2). At tt every access ran.

## 2 Cause

At ss a write's word line rises 1.72 to 1.89 ns after the clock edge, because it waits for WDE, and falls 3.03 to 3.21 ns after it. A read's word line rises 1.45 to 1.49 ns after the edge and SAE about 0.3 ns later. The access flip-flop is cleared only once the access has ended, so a clock edge that comes 4 ns after the last one, while the previous access is still ending, is not taken. The earlier control dropped accesses in the same way (the design review's DR18).

## 3 Fix

The whole-macro benches run at 5 ns cycles again, as in the first landing. The minimum cycle at each corner is to be found by a sweep and stated in the datasheet, and the timed model is to flag an access that comes sooner; both are on the pending list.
