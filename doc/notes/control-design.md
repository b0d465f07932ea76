# Control, sense-enable delay line and power header

## 1 Design

The control registers the inputs on the rising edge of CLK and runs one self-timed access when CE was high. An access flip-flop (control_start) sets ACT, and a copy of the decode path (an input inverter, the predecode sum gate, the row compare gate, a five-input AND and a driver) turns ACT into WLE, so WLE rises once the address has settled through gates of the same kind. Two inverters after X2 of that copy make START, four gates ahead of WLE, and START starts the eight read stages of the delay line, so that their fixed gates run while the word line rises. WLE drives a replica row (control_replica), built like a row of the decoder and loaded like a word line, and the replica word line RWL starts the write stage of the line. In a read, the stage selected by TRIM fires SAE, SAEB ends WLE directly in the WLE gate, a stop latch holds WLE low and clears ACT, and SAE falls once START has fallen. In a write, the write stage ends WLE instead. Nothing acts on the low phase of CLK, so the duty cycle does not matter. The sense enable chain, the end of SAE, the precharge restart and the end of a write were later reworked, as described in Control: sense enable edge, word-line end and read end.

The header connects VDDP to VDD through two lv pMOS headers of L = 0.25 um, a small one first and a large one once VDDP is half up. An nMOS empties VDDP while SLEEP is high. CLAMP and QCLAMP are generated on VDD and are released in that order once VDDP is up.

The control holds 954 MOS devices and one capacitor (the replica word line wire). The header holds 49.

## 2 Ports

The control takes the shared port order (macro/control.spice). The ports of its cells are listed below.

| Cell | Ports |
|---|---|
| dff | CLK D Q VDDP VSS |
| control_start | CLK D RSTB Q VDDP VSS |
| control_timer | ACT WER EARLY LATE LAST CLAMP RSTB WLE PCH_B ISO_B SAE WDE START RWL VDDP VSS |
| control_replica | WLE CLAMP RWL VDDP VDD VSS |
| delay_stage | IN SEL OUT VDDP VSS |
| delay_line | RWL START WRITE TRIM0 TRIM1 TRIM2 EARLY LATE LAST VDDP VSS |
| header | SLEEP VDDP CLAMP QCLAMP VDD VSS |

The delay line ports are described in the next table.

| Port | Direction | Function |
|---|---|---|
| RWL | input | replica word line, starts the write stage |
| START | input | from the decode replica, starts the eight read stages |
| WRITE | input | registered WE; high disables the eight trimmed stages |
| TRIM0..TRIM2 | input | static code, selects one stage (0 shortest) |
| EARLY | output | rises when the selected stage among 0 to 3 has fallen |
| LATE | output | rises when the selected stage among 4 to 7 has fallen |
| LAST | output | rises when the write stage has fallen, in every access |
| VDDP, VSS | supply | |

## 3 Access sequence

The events of a read and a write are listed below in their order.

| Signal | Read | Write |
|---|---|---|
| ACT | set by the CLK edge, cleared by the stop latch | as in a read |
| WLE | rises after the decode replica, falls two gates after SAEB | rises as in a read but not before WDE, falls when LAST fires |
| PCH_B | rises with the decode replica, 148 ps ahead of WLE at tt in the slice, falls after SAE has fallen | rises as in a read, falls after the decode replica has emptied |
| ISO_B | rises with the firing tap while START is high, ahead of SAE, falls after SAE | high from ACT until the decode replica has emptied |
| SAE | rises on the selected tap while START is high, after ISO_B, falls once START has fallen | stays low |
| WDE | stays low | rises with READY and WE, falls after WLE through the stop latch and its own inverter |

CLAMP resets ACT and gates WLE and the replica word line, so while it is high WLE is low and the precharge is on. PCH_B and ISO_B are not gated by CLAMP directly, because the signals that raise them all stay low while ACT is held.

## 4 Delay line

The line holds eight read stages in parallel, all started by START. Each stage is an inverter whose pull-down is a wide switch on its input, a wide select device and two copies of the cell read stack (an access device 0.20/0.13 um in series with a pull-down 0.40/0.13 um, gates at VDDP) in parallel. Only the selected stage is enabled, and the others are held high by a small keeper. Stage k carries k units of gate capacitance (0.75/0.3 um each, sized for the drawn bitline) on its starved node, so one step is the time the cell copies take to discharge one unit and it scales with the cell current. Stages 4 to 7 carry an extra offset unit that evens the step across the two tap gates. A ninth stage with four units of 0.7/0.3 um, started by RWL, is always enabled and, through two inverters in the control, ends the write pulse.

The write stage adds about 2 fF of gate to RWL beside its 32 access gates and 6 fF of wire. The codes and their split on a loaded column are given in Delay line: trim started from the decode replica, section 5.

## 5 Header

The large header is an lv pMOS at L = 0.25 um. At minimum length an lv pMOS leaks 4.3 nA/um at ff, so the 150 nA budget allows 35 um, which is near 76 ohm at ss. At L = 0.25 um it leaks 0.69 nA/um, and 170 um of header (70 um small, 100 um large) gives about 26 ohm at ss for about 117 nA. An hv pMOS (0.014 nA/um at L = 0.45 um) would leak far less, but its on-resistance at ss is 26 kohm um against 4.4 kohm um, so the same resistance needs about 1000 um and 450 um² of gate.

On SLEEP falling, the discharge nMOS turns off first, then the small header turns on. An inverter on VDD with VDDP as input trips near half VDDP and turns on the large header, whose gate falls through a moderate pull-down. CLAMP is released after four slow inverters from the large header gate, and QCLAMP two inverters later.

## 6 Results

The figures of this section are those of the first design, before the read stages were started from START. The split and timing of the present design are in Delay line: trim started from the decode replica and Control: where the read time goes. They come from benches/control.sp and benches/delay_line.sp on the schematics, at 5 ns cycles with the clock high for 1 ns at even codes and 4 ns at odd codes. The delay from RWL to SAE at each code is given below in picoseconds.

| Code | tt | ss | ff |
|---|---|---|---|
| 0 | 244 | 389 | 177 |
| 1 | 271 | 432 | 198 |
| 2 | 306 | 487 | 223 |
| 3 | 341 | 541 | 250 |
| 4 | 377 | 602 | 275 |
| 5 | 414 | 657 | 302 |
| 6 | 449 | 711 | 329 |
| 7 | 484 | 765 | 354 |

The other control figures are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| CLK to WLE (ps) | 512 | 818 | 364 |
| WLE to RWL (ps) | 93 | 145 | 67 |
| CLK to Q at AR0, rise and fall (ps) | 183, 189 | 300, 308 | 127, 131 |
| SAE width, smallest (ps) | 754 | 1183 | 542 |
| write pulse, WLE high (ps) | 682 | 1088 | 497 |
| CLK to PCH_B falling, latest (ns) | 2.08 | 3.29 | 1.50 |
| RWL falling to SAE falling (ps) | 289 to 292 | 457 to 462 | 208 to 210 |
| PCH_B rising after WLE, least (ps) | 24 | 30 | 16 |
| PCH_B falling after SAE, least (ps) | 232 | 367 | 165 |
| ISO_B rising after SAE, most (ps) | 52 | 81 | 37 |
| ISO_B rising before WDE in a write, least (ps) | 170 | 263 | 127 |
| ISO_B falling after WDE in a write, least (ps) | 776 | 1267 | 538 |
| WDE rising after WLE, least (ps) | 128 | 197 | 95 |

WDE stayed below 1 mV in every read, SAE below 10 mV in every write, and ISO_B was low at every read's WLE. The header figures come from benches/header.sp with 2 pF and 1.2 kohm on VDDP.

| Figure | tt | ss | ff |
|---|---|---|---|
| VDDP to 95% after SLEEP falls (ns) | 1.23 | 1.88 | 0.94 |
| peak current from VDD on wake (mA) | 5.3 | 3.6 | 7.0 |
| CLAMP release after SLEEP falls (ns) | 1.68 | 2.59 | 1.26 |
| QCLAMP release after SLEEP falls (ns) | 1.90 | 2.92 | 1.44 |
| VDDP at CLAMP release (% of VDD) | 98.0 | 97.6 | 98.1 |
| VDDP below 10% after SLEEP rises (ns) | 3.4 | 4.5 | 2.8 |
| VDD current in sleep, 180 to 199 ns (nA) | 5.4 | 1.3 | 132 |

The sleep current at ff holds the header's off-state leakage (about 117 nA from 170 um at 0.69 nA/um) and the VDD logic. It falls for about 100 ns after SLEEP rises while the stacked nodes settle, so the bench averages it late in a 198 ns sleep.

The CPU time of each run (ngspice, one thread) is given below in seconds.

| Bench | tt | ss | ff |
|---|---|---|---|
| control | 287 | 257 | 316 |
| delay_line | 104 | 98 | 108 |
| header | 12 | 11 | 11 |

The control bench was run once at tt on the present design, with SAE and WLE loaded by the gates of the sixteen columns and rows. Its orderings are listed below.

| Figure at tt | Value |
|---|---|
| write pulse, WLE high (ps) | 680 |
| SAE width, smallest (ps) | 978 |
| CLK to PCH_B falling, latest (ns) | 2.25 |
| PCH_B rising after WLE, least (ps) | -146 |
| PCH_B falling after SAE, least (ps) | 234 |
| ISO_B rising after SAE, most (ps) | 40 |
| ISO_B rising before WDE in a write, least (ps) | 341 |
| ISO_B falling after WDE in a write, least (ps) | 755 |
| WDE rising after WLE, least (ps) | 134 |
| WDE in any read, highest (mV) | 1.1 |
| SAE in any write, highest (mV) | 2.8 |

PCH_B rises with X2P of the decode replica, ahead of WLE. The first design did the same on the column slice (124 ps ahead at tt), and the bitlines then float at VDDP until the word line rises.

## 7 Open items

The clock to Q of the flip-flop and CLK to WLE are longer than planned (Control: clock to Q and clock to WLE). The replica row copies the row match of the decoder as it stands (a NAND2 with WLE, a 5/1.5 um driver and a 0.5 um clamp) and must follow it if it changes. The control bench now carries the 16 row gates on WLE and the sixteen columns' gates on SAE. The netlist of delay_line needs the Makefile change in Netlist of delay_line.
