# Drawn bit column

## 1 Design

One bit column is drawn by a KLayout Python script (layout/column.py and its modules) from the kit's MOS PCells and its own wiring, and written to build/layout/column.gds by `make layout`. The column is 2.70 um wide, the pitch of its bitcell, and 151.46 um tall. The two pMOS pairs on the bitlines (isolation and write pull-up) reach 0.19 um past each column edge with their n-well, which merges with the neighbour's in the array of columns, so the bounding box is 3.08 um wide and column.area_um2 = 465.45. The sixteen bitcells sit at the top and the periphery below them, so the column grows in height only.

The bitcell is 2.70 by 2.86 um (7.72 um2). Each cell holds one n-type diffusion strip (true access, true pull-down, complement pull-down, complement access) whose inner contacts are shared, and a pull-up pair above it in the n-well, with both gate pairs jogged by 30 nm across the well gap. Odd cells are mirrored in y, so that each pair shares its n-well, its VDD rail and its well tie, and each VSS boundary shares one substrate tie between the two cells that meet there. The bitlines run on Metal2 at x = 0.15 and 2.31 um, mirror images about the cell centre, with the ground line on Metal2 between them. Each word line is a Metal3 line across the column, fed through a contact at each access gate, and VDD is carried by two Metal4 straps.

Below the array the bitlines run straight down the outer tracks on Metal2, mirror images of each other, as far as the isolation devices. Every device with a terminal on a bitline (write pull-down and pull-up, precharge, equalize, isolation) is drawn unturned as a pair of mirror images, or as one device centred on the column, with its outer contacts tied straight onto the two lines and its gate contact on the centre track. The other devices between the array and the isolation devices keep to the three inner tracks, and no net may take Metal2 beside a bitline except within one row of its own pin.

The rest of the periphery is built from the same PCells turned by 90 degrees, so that fingers run across the column. Every device has its gates joined in a poly bar and its drains in a Metal1 bar on the left, and its sources in a Metal1 bar on the right. Devices wider than 0.97 um use the two outer routing tracks and are folded into fingers of at most 1.51 um. A grid router on Metal1 to Metal5, at a pitch of 0.54 um across and 0.5 um along the column, joins all pins of the periphery and the array's ground.

The sense amplifier and every output latch device gated by SAT or SAF are drawn as mirror images about the column centre. SAT is joined on the left track and SAF on the right, each by one Metal4 spine that runs from the output latch's nMOS inverters up to the isolation devices. Every pin on a spine's track climbs to it through Metal2 and Metal3 pads that reach inward, so that they keep clear of the next column. A device gated by SAT is drawn with its gate on the left and its twin gated by SAF is its mirror image, placed directly above it. The tail device, which has no twin, is split into two mirrored halves that LVS merges again. The precharge and equalize devices of the sense nodes are drawn like those of the bitlines, and the isolation devices' inner stripes run down to the spines' top ends. Above the sense nMOS, the spines run between two ground shields on Metal4. No switching net may take Metal4 beside a spine, Metal5 above it, or Metal2 and Metal3 below it, except for a cut onto its own pin.

The sense amplifier's latch pair is one 10-finger device of 0.75/0.4 um fingers. Each node drains two inner stripes, each shared by two fingers, so the two nodes carry the same diffusion, and the fingers lie A A B B B B A A between two dummies, so that both devices share one centroid. The dummies and the outer stripes are on the tail (sense.TAIL), and each dummy's gate is tied to it through a contact at its end, so LVS drops them as shorted devices. Each node's fingers meet its cross-coupled gate bar on the far side, both bars span the same fingers, and the tail stripes are joined on Metal2 over the centre track. The pMOS pair (sense.M6, sense.M7) is drawn the same way in eight 0.25 um fingers with the sources on VDDP, and without dummies.

## 2 Floorplan

The table gives the blocks from the bottom of the column upward, from the run of `make layout`.

| Block | From (um) | To (um) | Height (um) | Contents |
|---|---|---|---|---|
| latch nMOS | 0.20 | 18.93 | 18.73 | Q and QCLAMP ports, output latch nMOS except the ONE and ZERO inverters |
| latch pMOS | 18.93 | 27.89 | 8.96 | keepers, Q driver, SAE_B inverter |
| sense nMOS | 27.89 | 45.43 | 17.54 | ONE and ZERO inverter nMOS, SAE port, tail halves, latch pair |
| sense and bitline pMOS | 45.43 | 89.39 | 43.96 | ONE and ZERO inverter pMOS, output latch set and reset stacks, latch pMOS, precharge and equalize of SAT and SAF, well tie, isolation pair, ISO_B port, equalize, precharge, PCH_B and VDDP ports, write pull-up pair, write driver inverters and pull-up stacks |
| write nMOS | 89.39 | 104.93 | 15.54 | write pull-down pair and stacks, write driver inverters, D and WDE ports |
| array | 105.50 | 151.26 | 45.76 | 16 bitcells |

The output latch devices gated by SAT and SAF are placed in the sense amplifier's own wells, so that the sense nodes stay within two blocks. Every port is a labelled Metal3 line across the column, except VSS (the Metal2 ground line) and VDD (a Metal4 strap).

## 3 Rules

The kit's KLayout deck passes with no violation (`signoff run signoff/column.toml`, drc). The rules are met by construction as follows.

- Substrate ties sit on every VSS boundary of the array, 5.72 um apart, and at both ends of each nMOS block of the periphery. The tallest nMOS block is 18.73 um, so every n+ diffusion lies within about 9.5 um of a tie, well inside the 20 um of LU.b.
- Well ties sit on every VDD boundary of the array and at both ends of each pMOS block. The sense and bitline pMOS block, 43.96 um tall, has a third row of ties below the isolation devices, because LU.a allows at most 20 um from a p+ diffusion to a well tie. Each pMOS block has one n-well and a pSD field between each two rows of ties, kept 0.33 um off the n+ of the ties.
- The array's well (VDD) and the periphery's wells (VDDP) are more than 1.8 um apart (NW.b1).
- Every routed wire and pad is on the grid and 0.29 um wide, except Metal1 wires, which are 0.21 um wide so that they keep 0.22 um from lines wider than 0.15 um (M1.e). Gate contact pads are 0.29 by 0.32 um, above the Metal1 minimum area, and a route never stacks two cuts on one pad, which would leave a bare pad below the Metal2 minimum area.

LVS matches the schematic (the cell netlists from xschem with the column of macro/column.spice, less its two estimated wire capacitors, built by `make layout`). The planted fault tests/faults/column_missing_contact.patch removes the contact between the true node's jumper and the complement gates and is caught by LVS.

## 4 Function

The bench column_function drives the extracted column from kit buffers with 50 ps edges and the timing of the column testbench (the word line 0.31 ns ahead of SAE), writes 1 and 0 into cells 0 and 15, reads both, writes the opposite values and reads both again. The expected Q alternates, so a read that does not happen counts as an error. The table gives the run of `signoff run signoff/column.toml` on the extracted column.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 |
| smallest split at SAE (mV) | 395 | 211 | 558 | 234 | 315 |

The table below gives the capacitance of the sense nodes and the bitlines in the extracted netlist, now and before the repair of section 5.6 (`signoff extract signoff/column.toml column`). Wiring is the sum of the extracted capacitors on the net. Total is the small-signal capacitance of the net at 100 MHz with the tt models at 27 C, with the net driven at 1.2 V, the other three nets and every port held, and PCH_B and ISO_B high, so that it holds the devices as well.

| Net | Wiring (fF) | Total (fF) | Wiring before 5.6 (fF) | Total before 5.6 (fF) |
|---|---|---|---|---|
| SAT | 13.68 | 25.04 | 17.13 | 33.78 |
| SAF | 14.05 | 25.42 | 14.77 | 25.91 |
| BL | 14.79 | 21.77 | 15.16 | 22.14 |
| BLB | 14.44 | 21.44 | 16.14 | 23.14 |

The largest couplings of the sense nodes in the same netlist are listed below, in fF.

| SAT to | fF | SAF to | fF |
|---|---|---|---|
| VSS | 8.59 | VSS | 6.60 |
| VDDP | 1.97 | VDDP | 4.39 |
| SAF | 0.85 | SAT | 0.85 |
| sense.TAIL | 0.50 | latch.ONE | 0.61 |
| latch.ZERO | 0.46 | latch.QT | 0.48 |
| latch.QN | 0.25 | sense.TAIL | 0.47 |
| latch.SAE_B | 0.21 | BLB | 0.16 |
| SAE | 0.20 | latch.ZERO | 0.13 |
| BL | 0.16 | latch.P1 | 0.10 |
| latch.ONE | 0.15 | PCH_B | 0.09 |

The coupling of each sense node to each switching net is given below beside that of the other node to the mirror net, in fF. The largest difference is 0.23 fF.

| Net coupled to SAT | SAT | Mirror net coupled to SAF | SAF |
|---|---|---|---|
| SAE | 0.20 | SAE | 0.04 |
| latch.SAE_B | 0.21 | latch.SAE_B | 0.03 |
| ISO_B | 0.03 | ISO_B | 0.03 |
| PCH_B | 0.10 | PCH_B | 0.09 |
| latch.ZERO | 0.46 | latch.ONE | 0.61 |
| latch.ONE | 0.15 | latch.ZERO | 0.13 |
| latch.QN | 0.25 | latch.QT | 0.48 |
| latch.QT | 0.02 | latch.QN | 0.03 |
| Q | 0 | Q | 0 |
| sense.TAIL | 0.50 | sense.TAIL | 0.47 |

When the router still took the bitlines through the periphery, BL carried 26.8 fF of wiring and BLB 23.5 fF, and the smallest split at ss was 140 mV.

## 5 Design failures

### 5.1 Bitcell spacing

The first bitcell failed Gat.b (the two gate contact pads 0.146 um apart at their corners), Cnt.b (substrate tie contacts 0.14 um apart), pSD.k (tie pSD below 0.25 um2) and M1.d (word line and bitline pads below 0.09 um2). The storage node strips were narrowed to the pull-up contact width, so that the jumpers and their pads could move 60 nm apart, the tie was widened to 0.66 um with contacts 0.34 um apart, and the pads were lengthened. A second pass then found the tie's Metal1 0.165 um from the word line pads (M1.b), and the tie's Metal1 was trimmed to 0.50 um.

### 5.2 Routing capacity

The first floorplan put every pMOS in one well and every nMOS below it. The router, net by net with rip-up, could not complete SAT and then the output latch's QN, because most signal nets of the periphery crossed the one boundary between the two regions, where Metal2 and Metal4 give only 10 vertical tracks. Each block now has its own pMOS and nMOS, Metal5 was added as a third vertical layer, and the router negotiates for shared nodes instead of routing once in order. It now completes in 7 passes.

### 5.3 Metal1 after routing

The first routed column failed M1.d at 39 gate pads (0.29 um squares, 0.084 um2) and M1.e once, where two 0.29 um Metal1 wires ran side by side 0.21 um apart for more than 1 um. Gate pads were made 30 nm longer, routed Metal1 was narrowed to 0.21 um, and the router keeps Metal1 wires 0.22 um from fixed shapes.

### 5.4 Read of a 1 at ss

The first extracted column read both 1 values wrong at ss (errors = 2). The split at SAE was 99 mV for a 1 against 200 mV for a 0, and before SAE the sense nodes saw only 41 mV. SAT and SAF carried about 20 fF of wiring each, and ISO_B (1.6 fF to SAF) and SAE_B (2.4 fF to SAT) switch at SAE, so the two nodes were kicked by different amounts and the small input changed sign. The output latch devices gated by SAT and SAF were moved into the sense amplifier's wells, and the router was made to charge any switching net for each track it took beside SAT or SAF. The rules of section 1 for the spines' neighbours have since replaced that charge (section 5.6). The coupling of either node to any other switching net fell to 1.2 fF or less, and the column read correctly with at least 140 mV of split at every corner, 191 mV once the bitlines were drawn straight.

### 5.5 Well of the bitline pairs

The isolation and write pull-up pairs put their outer contacts on the bitline tracks, so their n-well reaches 0.19 um past the column edge. Moving the two devices inward by that much left the isolation pair's SAT and SAF pins 0.125 um from the bitline contacts, and the router could not reach SAT. The devices were left on the bitline tracks, and the overhang is kept, because it merges with the neighbouring column's well of the same net.

### 5.6 Sense nodes out of balance

On the column slice at tt, with the extracted column in the macro, a read of 0 right after a write of 0 came out wrong with 171 mV of bitline split at SAE. At SAE the sense nodes carried only about 50 mV (SAT 1.218 V, SAF 1.270 V), and once the tail opened, SAF, the lighter node, fell faster than SAT and crossed it. At sf the same read took 972 ps from SAE to Q.

The two nodes differed by 7.9 fF in total (33.78 fF on SAT, 25.91 fF on SAF in the measure of section 4), which gives the latch a systematic offset towards 1. Of this, 2.4 fF was wiring, because the router took the two nets by different paths beside different nets (PCH_B, for example, coupled 0.51 fF to SAT and 1.21 fF to SAF). The rest was diffusion. The latch pair's pattern gave SAT three drain stripes against two for SAF, and the two dummies, with all terminals on SAT, added the outer stripes, which the extraction lumped into one 4.72 um2 source area on SAT.

The sense amplifier and the output latch devices gated by the sense nodes were redrawn as mirror pairs joined by the spines of section 1, and the latch pair was redrawn with two inner drain stripes for each node and its dummies on the tail. The first mirror pair still left SAF 2.8 fF heavier, because the router ran VSS and VDDP down Metal4 beside the SAF spine and switching nets down Metal2 and Metal3 under the SAT spine (SAE 0.42 fF to SAT against 0.06 fF to SAF). Ground shields and the rules of section 1 for the spines' neighbours closed the gap. The bitlines then differed by 9% (BLB 24.01 fF, BL 21.89 fF), because VSS and VDDP ran down Metal2 beside BLB, and the write driver's D and D_B beside BL. The tracks beside the bitlines are now left to stubs at pins.

The extracted column now carries 25.04 fF on SAT and 25.42 fF on SAF (1.5% apart) and 21.77 fF on BL and 21.44 fF on BLB (1.5% apart), with every switching net within 0.23 fF of its mirror. On the column slice (`signoff sim signoff/toksum.toml slice`) errors = 0 at tt and sf. The read of 0 after the write of 0 enters the latch with SAT 1.174 V and SAF 1.245 V at tt, and SAT 1.054 V and SAF 1.123 V at sf, and reads 0 at both corners. The sense node levels were read from a copy of the slice deck that saves the two nodes as well. The table gives the slice's own figures at the trim code of the bench.

| Figure | tt | sf |
|---|---|---|
| errors | 0 | 0 |
| split_code1 (mV) | 108.6 | 82.3 |
| sae_to_q (ps) | 453 | 552 |
