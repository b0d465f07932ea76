# Build: a subcircuit defined twice in a bench's netlist

## 1 What failed

The checkerboard, power and model benches listed delay_stage beside delay_line in their cells. The netlist that signoff hands a command bench holds each listed cell, and its netlist of delay_line carries the delay stage that xschem writes into a parent, so the whole-macro decks defined delay_stage twice. ngspice keeps the first copy and warns, so a stage changed in one copy only would have been simulated from the other without a failure.

## 2 Fix

The block run's simulate step (benches/blocks.py, used by the block run and by every whole-macro command bench) now reads the deck and every file it includes and fails on any subcircuit defined more than once, names compared without case. The first run of the block bench with delay_stage listed failed on it (`signoff sim signoff/toksum.toml blocks --corner tt`, uncommitted tree after abca05c: delay_stage defined 2 times in cells.spice). delay_stage is now listed in no command bench, since delay_line brings it, and the power and model benches at tt then ran with one definition of each subcircuit (commit abca05c). tests/test_netlists.py checks a deck with each cell once, a child in its parent and alone, two names that differ in case, a nested include and a missing include.

The deck benches (slice, wake, leakage and the others) take signoff's own netlist of the cells that they instantiate, which held one copy of delay_stage in the slice run at tt.
