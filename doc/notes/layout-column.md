# Drawn bit column

## 1 Design

One bit column is drawn by a KLayout Python script (layout/column.py and its modules) from the kit's MOS PCells and its own wiring, and written to build/layout/column.gds by `make layout`. The column is 2.70 um wide, the pitch of its bitcell, and 147.46 um tall. The two pMOS pairs on the bitlines (isolation and write pull-up) reach 0.19 um past each column edge with their n-well, which merges with the neighbour's in the array of columns, so the bounding box is 3.08 um wide and column.area_um2 = 453.13. The sixteen bitcells sit at the top and the periphery below them, so the column grows in height only.

The bitcell is 2.70 by 2.86 um (7.72 um2). Each cell holds one n-type diffusion strip (true access, true pull-down, complement pull-down, complement access) whose inner contacts are shared, and a pull-up pair above it in the n-well, with both gate pairs jogged by 30 nm across the well gap. Odd cells are mirrored in y, so that each pair shares its n-well, its VDD rail and its well tie, and each VSS boundary shares one substrate tie between the two cells that meet there. The bitlines run on Metal2 at x = 0.15 and 2.31 um, mirror images about the cell centre, with the ground line on Metal2 between them. Each word line is a Metal3 line across the column, fed through a contact at each access gate, and VDD is carried by two Metal4 straps.

Below the array the bitlines run straight down the outer tracks on Metal2, mirror images of each other, as far as the isolation devices. Every device with a terminal on a bitline (write pull-down and pull-up, precharge, equalize, isolation) is drawn unturned as a pair of mirror images, or as one device centred on the column, with its outer contacts tied straight onto the two lines and its gate contact on the centre track. The other devices between the array and the isolation devices keep to the three inner tracks.

The rest of the periphery is built from the same PCells turned by 90 degrees, so that fingers run across the column. Every device has its gates joined in a poly bar and its drains in a Metal1 bar on the left, and its sources in a Metal1 bar on the right. Devices wider than 0.97 um use the two outer routing tracks and are folded into fingers of at most 1.51 um. A grid router on Metal1 to Metal5, at a pitch of 0.54 um across and 0.5 um along the column, joins all pins of the periphery and the array's ground.

The sense amplifier's latch pair is one 10-finger device of 0.75/0.4 um fingers, interdigitated A B B A A B B A between two dummies. Each dummy has its gate, drain and source on SAT, so LVS drops it as a shorted device. Each node's fingers meet its cross-coupled gate bar on the far side, and the tail fingers are joined on Metal2 over the centre track.

## 2 Floorplan

The table gives the blocks from the bottom of the column upward, from the run of `make layout`.

| Block | From (um) | To (um) | Height (um) | Contents |
|---|---|---|---|---|
| latch nMOS | 0.20 | 18.93 | 18.73 | Q and QCLAMP ports, output latch nMOS except the ONE and ZERO inverters |
| latch pMOS | 18.93 | 27.89 | 8.96 | keepers, Q driver, SAE_B inverter |
| sense nMOS | 27.89 | 44.43 | 16.54 | ONE and ZERO inverter nMOS, SAE port, tail, latch pair |
| sense and bitline pMOS | 44.43 | 85.39 | 40.96 | output latch set and reset stacks and inverters, latch pMOS, precharge of SAT and SAF, isolation pair, ISO_B port, equalize, precharge, PCH_B and VDDP ports, write pull-up pair, write driver inverters and pull-up stacks |
| write nMOS | 85.39 | 100.93 | 15.54 | write pull-down pair and stacks, write driver inverters, D and WDE ports |
| array | 101.50 | 147.26 | 45.76 | 16 bitcells |

The output latch devices gated by SAT and SAF are placed in the sense amplifier's own wells, so that the sense nodes stay within two blocks. Every port is a labelled Metal3 line across the column, except VSS (the Metal2 ground line) and VDD (a Metal4 strap).

## 3 Rules

The kit's KLayout deck passes with no violation (`signoff run signoff/column.toml`, drc). The rules are met by construction as follows.

- Substrate ties sit on every VSS boundary of the array, 5.72 um apart, and at both ends of each nMOS block of the periphery. The tallest nMOS block is 18.73 um, so every n+ diffusion lies within about 9.5 um of a tie, well inside the 20 um of LU.b.
- Well ties sit on every VDD boundary of the array and at both ends of each pMOS block. Each pMOS block has one n-well and one pSD field between its ties, kept 0.33 um off the n+ of the ties.
- The array's well (VDD) and the periphery's wells (VDDP) are more than 1.8 um apart (NW.b1).
- Every routed wire and pad is on the grid and 0.29 um wide, except Metal1 wires, which are 0.21 um wide so that they keep 0.22 um from lines wider than 0.15 um (M1.e). Gate contact pads are 0.29 by 0.32 um, above the Metal1 minimum area, and a route never stacks two cuts on one pad, which would leave a bare pad below the Metal2 minimum area.

LVS matches the schematic (the cell netlists from xschem with the column of macro/column.spice, less its two estimated wire capacitors, built by `make layout`). The planted fault tests/faults/column_missing_contact.patch removes the contact between the true node's jumper and the complement gates and is caught by LVS.

## 4 Function

The bench column_function drives the extracted column from kit buffers with 50 ps edges and the timing of the column testbench (the word line 0.31 ns ahead of SAE), writes 1 and 0 into cells 0 and 15, reads both, writes the opposite values and reads both again. The expected Q alternates, so a read that does not happen counts as an error. The table gives the run of `signoff run signoff/column.toml` on the extracted column.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 |
| smallest split at SAE (mV) | 360 | 191 | 505 | 214 | 290 |

Extraction gives 15.2 fF of wiring on BL, 16.1 fF on BLB, 17.1 fF on SAT and 14.8 fF on SAF. When the router still took the bitlines through the periphery, BL carried 26.8 fF and BLB 23.5 fF, and the smallest split at ss was 140 mV.

## 5 Design failures

### 5.1 Bitcell spacing

The first bitcell failed Gat.b (the two gate contact pads 0.146 um apart at their corners), Cnt.b (substrate tie contacts 0.14 um apart), pSD.k (tie pSD below 0.25 um2) and M1.d (word line and bitline pads below 0.09 um2). The storage node strips were narrowed to the pull-up contact width, so that the jumpers and their pads could move 60 nm apart, the tie was widened to 0.66 um with contacts 0.34 um apart, and the pads were lengthened. A second pass then found the tie's Metal1 0.165 um from the word line pads (M1.b), and the tie's Metal1 was trimmed to 0.50 um.

### 5.2 Routing capacity

The first floorplan put every pMOS in one well and every nMOS below it. The router, net by net with rip-up, could not complete SAT and then the output latch's QN, because most signal nets of the periphery crossed the one boundary between the two regions, where Metal2 and Metal4 give only 10 vertical tracks. Each block now has its own pMOS and nMOS, Metal5 was added as a third vertical layer, and the router negotiates for shared nodes instead of routing once in order. It now completes in 13 passes.

### 5.3 Metal1 after routing

The first routed column failed M1.d at 39 gate pads (0.29 um squares, 0.084 um2) and M1.e once, where two 0.29 um Metal1 wires ran side by side 0.21 um apart for more than 1 um. Gate pads were made 30 nm longer, routed Metal1 was narrowed to 0.21 um, and the router keeps Metal1 wires 0.22 um from fixed shapes.

### 5.4 Read of a 1 at ss

The first extracted column read both 1 values wrong at ss (errors = 2). The split at SAE was 99 mV for a 1 against 200 mV for a 0, and before SAE the sense nodes saw only 41 mV. SAT and SAF carried about 20 fF of wiring each, and ISO_B (1.6 fF to SAF) and SAE_B (2.4 fF to SAT) switch at SAE, so the two nodes were kicked by different amounts and the small input changed sign. The output latch devices gated by SAT and SAF were moved into the sense amplifier's wells, and the router now charges any switching net for each track it takes beside SAT or SAF. The coupling of either node to any other switching net fell to 1.2 fF or less, and the column read correctly with at least 140 mV of split at every corner, 191 mV once the bitlines were drawn straight.

### 5.5 Well of the bitline pairs

The isolation and write pull-up pairs put their outer contacts on the bitline tracks, so their n-well reaches 0.19 um past the column edge. Moving the two devices inward by that much left the isolation pair's SAT and SAF pins 0.125 um from the bitline contacts, and the router could not reach SAT. The devices were left on the bitline tracks, and the overhang is kept, because it merges with the neighbouring column's well of the same net.
