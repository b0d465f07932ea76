# Energy of each block in the power workload

## 1 Method

The power workload (a write and a read of the checkerboard alternating at 100 MHz, stimulus.alternating) is run on the power bench's deck at tt, code 1, with each block of the macro fed through its own 0 V source. benches/energy.py writes the split netlist from macro/*.spice: every leaf's supply pin is moved to a rail of its block, each rail hangs from VDD or VDDP through its source, and a leaf or device on a supply that no block claims stops the script. The header's own energy is what it draws from VDD less what it hands on to VDDP, so it includes the drop across it. The blocks on VDDP are measured at VDDP, and their sum with the header's and the VDD blocks' is the energy drawn at the macro's supply pin.

Each block's energy is the integral of its rail voltage times its rail current over the access cycles alone, from the clock edge of each access to the next edge, averaged over the four writes and the four reads. Sleep, wake-up and idle cycles lie outside the windows.

The extracted column has one VDDP net and one VDD net, so the breakdown is run twice. The schematic variant uses the column's schematic (macro/column.spice and the cells, with its 10 fF bitline wire estimates) and splits it into precharge, write drivers, sense amplifiers, output latches and array. The extracted variant keeps the drawn column whole, so the sixteen columns are two blocks, and every block outside the column sees its real loads.

    make energy

writes the decks and the configuration into build/energy and runs both variants through `signoff sim`.

## 2 Results

The energies below come from the two benches of `make energy` (energy_schematic and energy_extracted at tt, 1.2 V, 27 C), run on the uncommitted change to commit 3ee9b0c that added them. Both runs read every bit right (readout of their alternating.txt, 0 errors). Every block outside the column is its schematic in both.

| Block | Schematic column, write | Schematic column, read | Extracted column, write | Extracted column, read |
|---|---|---|---|---|
| input registers and access flip-flop | 0.758 | 0.492 | 0.888 | 0.491 |
| control timer and shared-line drivers | 1.282 | 1.540 | 1.527 | 1.848 |
| delay line and replica word line | 0.090 | 0.143 | 0.088 | 0.143 |
| sum predecode | 0.287 | 0.278 | 0.285 | 0.275 |
| row compares and word-line drivers | 0.102 | 0.063 | 0.128 | 0.093 |
| precharge and equalize, 16 columns | 0.408 | 0.271 | | |
| write drivers, 16 columns | 0.162 | 0.072 | | |
| sense amplifiers, 16 columns | 0.000 | 0.762 | | |
| output latches and Q, 16 columns | 0.000 | 0.563 | | |
| array, 256 cells | 0.056 | 0.000 | | |
| 16 columns on VDDP | | | 0.905 | 3.458 |
| 16 columns on VDD | | | 0.081 | 0.002 |
| header, clamps and wake reset | 0.076 | 0.179 | 0.107 | 0.302 |
| total | 3.220 | 4.363 | 4.009 | 6.612 |

Energies are in pJ a cycle. Over the eight access cycles the macro draws 379 uW with the schematic column and 531 uW with the extracted one. The extracted run agrees with the 532 uW, 4.1 pJ a write and 6.6 pJ a read of the first breakdown, and its own power bench window (from the start of the run) gave 451.7 uW, the power bench's 452 uW.

## 3 Reading the table

The control timer is the largest block outside the columns in every cycle (1.5 pJ a write and 1.8 pJ a read with the drawn column), because it drives SAE, PCH_B, ISO_B and WDE into the sixteen columns. The drawn column's wiring adds 0.24 and 0.31 pJ to it over the schematic.

A read is dominated by the columns. On the schematic the sense amplifiers and output latches take 1.33 pJ of the columns' 1.67 pJ on VDDP, and the drawn column takes 3.46 pJ, so its wiring (sense nodes, output latch nodes, bitlines) more than doubles the columns' read energy. That 1.8 pJ is the largest single difference between the two variants.

A write spends 0.76 to 0.89 pJ in the registers, where 16 data bits are clocked in and drive the write drivers, against 0.49 pJ in a read. The header's share grows from 0.11 pJ in a write to 0.30 pJ in a read with the drawn column, because the read's current is larger.

## 4 Limits

The split of the column into its blocks is known only on its schematic. The drawn column's wiring is charged from VDDP by the same blocks, but its share of each block is not measured here. The predecode lines and word lines keep the decoder's estimated wire loads.

## 5 After the read-path changes

The breakdown was run again (`python3 benches/energy.py write` and both benches at tt, commit 0028e04) after the faster registers and decode, the tapered SAE chain with its self-timed end, and the fast word-line end. The table sets the extracted variant beside the first run, in pJ a cycle.

| Block | Write, first | Write, now | Read, first | Read, now |
|---|---|---|---|---|
| input registers and access flip-flop | 0.888 | 0.994 | 0.491 | 0.576 |
| control timer and shared-line drivers | 1.527 | 1.731 | 1.848 | 2.443 |
| delay line and replica word line | 0.088 | 0.137 | 0.143 | 0.157 |
| sum predecode | 0.285 | 0.297 | 0.275 | 0.276 |
| row compares and word-line drivers | 0.128 | 0.143 | 0.093 | 0.087 |
| 16 columns on VDDP | 0.905 | 0.909 | 3.458 | 3.276 |
| 16 columns on VDD | 0.081 | 0.086 | 0.002 | 0.000 |
| header, clamps and wake reset | 0.107 | 0.133 | 0.302 | 0.433 |
| total | 4.009 | 4.428 | 6.612 | 7.248 |

Over the access cycles the macro now draws 583.8 uW, 52 uW more than before (the schematic variant gives 437.4 uW). What each change did is listed below, from these runs and from the power bench at tt (power_uw) on each step.

| Change | power_uw at tt | Effect |
|---|---|---|
| first run, window over the access cycles (commit abca05c) | 532.0 | |
| faster address registers and decode, write data registers kept small (commit 48d04c5 with dff_data) | 541.7 | registers 0.1 pJ more a cycle |
| tapered SAE chain with an 80/12 um driver, self-timed SAE end, precharge restart, word line ended from SAEB (merge of the control) | not run alone | timer 0.6 pJ more a read, 0.2 pJ more a write |
| row gate pull-up 2.4 um and word-line pull-down 3 um, WLE driver 10 um (commit 0028e04) | 583.9 | columns 0.18 pJ less a read (read swing 424 against 693 mV) |

The read swing fell as intended, but the sharper SAE costs more than it saves. The SAE driver's own gate and drain capacitance and the tapered chain ahead of it switch in every read. One further attempt was run and not kept: the chain at 4/2, 5 and 10, and 48/8 um with the isolation driver at 16 um (power bench at tt on a copy of commit 0028e04) drew 573.3 uW, 10.6 uW less, but SAE came later, so code 0 rose to 112 to 127 mV at tt, ss and sf and no corner kept code 0 below 100 mV. The sharper chain was kept for the trim.

The columns' read energy (3.3 pJ, most of it the drawn sense nodes and the output latches) and the timer's shared-line drivers are what is left to cut, which the redrawn sense path is to take up.

## 6 After the redrawn sense path

The breakdown was run again (`make energy` at tt, commit 8d83be9) with the redrawn column and the one-cell sense amplifier. Both variants read every bit right. The table sets the extracted variant beside the run of section 5, in pJ a cycle.

| Block | Write, section 5 | Write, now | Read, section 5 | Read, now |
|---|---|---|---|---|
| input registers and access flip-flop | 0.994 | 0.860 | 0.576 | 0.578 |
| control timer and shared-line drivers | 1.731 | 1.532 | 2.443 | 2.104 |
| delay line and replica word line | 0.137 | 0.137 | 0.157 | 0.168 |
| sum predecode | 0.297 | 0.299 | 0.276 | 0.278 |
| row compares and word-line drivers | 0.143 | 0.142 | 0.087 | 0.088 |
| 16 columns on VDDP | 0.909 | 0.652 | 3.276 | 1.717 |
| 16 columns on VDD | 0.086 | 0.084 | 0.000 | 0.000 |
| header, clamps and wake reset | 0.133 | 0.099 | 0.433 | 0.259 |
| total | 4.428 | 3.805 | 7.248 | 5.192 |

Over the access cycles the macro now draws 449.8 uW with the extracted column (the power bench of the clean-clone CI run of f089ddf gave 451.1 uW) and 426.8 uW with the schematic column. The columns' read energy fell by 1.56 pJ, because the sense nodes carry 5.8 fF of wiring where they carried 13.7 fF, the output stage no longer sits 80 um away, and the new cell's output stage draws less in a read. The timer fell by 0.3 to 0.34 pJ, because the column's SAE input is now a 3 um tail and one small inverter and the drawn column carries 1.3 fF of SAE wiring. On the schematic the sense cells take 1.12 pJ of a read and the precharge 0.19 pJ. The power is within the specification's 500 uW and above the 350 uW aimed at; the timer's shared-line drivers (2.1 pJ a read) are now the largest block.
