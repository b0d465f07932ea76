# Netlist of delay_line

## 1 What failed

`make build/cells/delay_line.spice` writes `**.subckt delay_line nap nam nbp nbm z0 td`, so the cell cannot be simulated from that netlist.

## 2 Cause

xschem takes the port order of a top-level netlist from the symbol of the same name that it finds first on its library path. The kit's xschemrc appends cells/ after xschem's own devices library, which holds a delay_line.sym of its own (a transmission line).

## 3 Fix

The library path must be set before xschem loads the schematic, so the setting belongs in the `--tcl` argument: `--tcl 'set undo_type memory; set XSCHEM_LIBRARY_PATH "$(CURDIR)/cells:$$XSCHEM_LIBRARY_PATH"'`. Set through `--command`, it takes effect only after the netlist is written, and delay_line keeps the wrong ports. With the `--tcl` form every cell of this block netlists with its own ports, and the benches of this block were run from netlists made that way under build/dev/cells.
