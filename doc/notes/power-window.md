# Active power: window over the access cycles

## 1 What failed

The power bench averaged the macro's supply current from the start of the run, so its 452 uW at tt (clean-clone CI of commit 3c77502) took eight accesses over eleven cycles, two of them asleep and one idle. The active-power row passed while the macro drew more than its limit during the accesses.

## 2 Cause

The window opened at the first cycle that was not idle, and the two sleep cycles that start every whole-macro bench are not idle, so it opened at the first clock edge time of the run.

## 3 Fix

The window now opens at the clock edge of the first read or write and closes one period after the last (stimulus.access_window). The deck writes the currents of the macro's and the bench's supplies into its table, and benches/readout.py integrates them over the window, and over each access cycle from its edge to the next, so the bench also prints the mean energy of a write cycle and of a read cycle. The tests give a known answer with sleep and idle cycles ahead of the accesses, and fail on a missing current or a window outside the table.

## 4 Result

The power bench at tt (`signoff sim signoff/toksum.toml power --corner tt`, commit abca05c, column extracted, fused code 1) is listed below beside the old window.

| Figure | Old window | Access cycles |
|---|---|---|
| power_uw | 452 | 532.0 |
| write_energy_pj | | 4.02 |
| read_energy_pj | | 6.62 |
| bench_power_uw | 24 | 29.6 |

The 532 uW exceed the specification's 500 uW, so active_power stands in the pending list until the control and the read path are cut.
