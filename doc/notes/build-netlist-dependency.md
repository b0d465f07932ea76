# Build: a child's schematic change missing from its parent's netlist

## 1 What failed

A slip planted in cells/delay_stage.sch (the starving access copies at 2 um) and built with `make netlists` left split_code1 at sf exactly as before, 154.1 mV. The slice's netlist still held the old delay stage.

## 2 Cause

xschem writes a parent's netlist with its children's subcircuits inside it, so build/cells/delay_line.spice carries its own copy of delay_stage. The Makefile made each netlist depend on its own schematic and the symbols only, so a changed delay_stage.sch rebuilt delay_stage.spice and left delay_line.spice stale. signoff took the copy inside delay_line. A planted fault built on a tree with an earlier build would then be missed for the wrong reason.

## 3 Fix

Every cell netlist now depends on every schematic, so a change to any schematic rebuilds them all (about a second each). With the rebuilt netlists the same slip gave 112.5 mV at sf, and the slice's netlist held the new widths.
