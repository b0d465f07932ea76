# Drawn bit column

## 1 Design

One bit column is drawn by layout/column.py and its modules from the kit's MOS PCells, and written to build/layout/column.gds by `make layout`. The column is 2.70 um wide, the pitch of its bitcell, and 97.09 um tall, of which 50.93 um is periphery. The pMOS wells reach 0.13 um past each column edge and merge with the neighbour's well of the same net, so the bounding box is 2.96 um wide and column.area_um2 = 286.74. The sixteen bitcells (layout/bitcell.py, unchanged) sit at the top and the periphery below them.

The periphery is built in rows across the column. Each row is one kit PCell, unturned, so that its fingers run along the column and its source and drain stripes lie on five tracks at the PCell's own pitch of 0.51 um (S0 to S4, mirror images about the column centre). Devices in series or with a common node share the diffusion of one row, and wide devices are folded into fingers. Between two rows lies a zone where gate contacts and Metal1 bars sit at one of two levels, 0.30 or 0.70 um from the diffusion, and where stripes reach supply rails on Metal1 straps. Gates of one net in one row are joined by a poly bar. Where consecutive rows share a gate net at the same finger, the finger runs on in poly from one row into the next (D and WDE through the write driver's inverters, SAE from the tail through the set and reset stacks into the SAE_B inverter).

The bitline devices (write stacks, precharge, equalize, isolation) are mirror pairs on BL and BLB, which run down the outer tracks on Metal2 from the array to the isolation devices. The sense amplifier and every output latch device gated by SAT or SAF are mirror images of themselves about the column centre, with SAT's side on the left and SAF's on the right. SAT and SAF run down Metal2 on tracks S1 and S3.

The latch pair (sense.M8, sense.M9, 3/0.4 um) is three rows of one finger a side: A B, then B A at double width, then A B, between two dummy rows on VSS. The two devices share a centroid along and across the column, each row is a mirror image of itself with the nodes exchanged, and the source stripes are on the centre track. Each zone between rows carries exactly one node on one Metal1 bar, which holds that node's gate contacts, the straps from its outer stripes and one cut onto its track. SAT has the zone above the pair and the inner zone below the wide row, SAF the other two, so each node has one outer and one inner zone and sees the same neighbours. Metal1 rails on VSS run down both sides of the pair and join the dummies.

## 2 Floorplan

The blocks are listed from the bottom of the column upward, from the run of `make layout` on commit 849cf6c. Boundaries lie in the middle of the zones between blocks.

| Block | From (um) | To (um) | Height (um) | Contents |
|---|---|---|---|---|
| output latch | 0.30 | 8.40 | 8.10 | Q driver, keepers, clamps, QCLAMP and Q ports |
| latch set and reset | 8.40 | 16.60 | 8.20 | set and reset stacks (nMOS, pMOS), SAE_B inverter, SAE port |
| sense amplifier | 16.60 | 37.18 | 20.58 | tail, latch pair, ZERO and ONE inverters, pMOS load, precharge and equalize of SAT and SAF |
| precharge and isolation | 37.18 | 42.33 | 5.15 | isolation, equalize and precharge pairs, ISO_B and PCH_B ports |
| write driver | 42.33 | 51.13 | 8.80 | pMOS and nMOS stacks, D and WDE inverters, D, WDE and VDDP ports |
| array | 51.13 | 96.89 | 45.76 | 16 bitcells |

The sense amplifier region is drawn by layout/sense.py (and its output latch remainder by layout/output.py) from its own list of rows, each row given by its devices' width, length, stripe nets, gate nets and its space to the row above. The write driver and the bitline devices (layout/periphery.py) take no part in it, so the region can be redrawn for changed cells by editing its row list and its wiring table.

## 3 Wiring

No net is searched for. Each block states its wiring as a table with one line for each piece of metal: net, layer, start and end point, and the cuts at either end (for example `("SAT", 2, S1, iso.middle, S1, y_sat_low, "", "1")`, SAT down Metal2 on track S1 from the isolation device to a Via1 at the set and reset pMOS). Heights in the tables are taken from the placed rows, so a change of device size moves the wiring with it. Tables of the sense amplifier that are mirror images are written once for SAT's side and mirrored with the nets exchanged.

The layers are used as follows.

| Layer | Use |
|---|---|
| Poly | fingers carried on between rows, bars joining one net's gates |
| Metal1 | stripes, straps to rails, bars and gate contacts in the zones, VSS rails beside the latch pair, SAE port |
| Metal2 | BL and BLB on S0 and S4, SAT and SAF on S1 and S3, write driver controls, QN, QT and Q in the output latch |
| Metal3 | ports across the column, ZERO and ONE on S0 and S4, TAIL within the latch pair |
| Metal4 | VSS on S2 and VDDP on S0 and S4, down the whole periphery |

Every port is a labelled line across the column, on Metal3 but for SAE, which is a Metal1 line between the set and reset nMOS stack and the SAE_B inverter, and VSS and VDD, which are the array's.

## 4 Rules and matching

`signoff run signoff/column.toml` on commit 849cf6c passes DRC (the kit's deck), LVS (169 devices, 78 nets, unique match), extraction, column_function at every corner and the planted layout fault. `make rules` finds no violation of LU.b or of the wide-metal spacing rules, and the farthest N+ point lies 14.49 um from a substrate tie.

The smallest bitline split at SAE in column_function, on the extracted column, is given below in mV.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 |
| smallest split at SAE (mV) | 434 | 229 | 610 | 259 | 341 |

The table below gives the wiring capacitance of the sense nodes and the bitlines in the extracted netlist of that run, printed by `make capacitance` (layout/capacitance.py). Wiring is the sum of the extracted capacitors on the net.

| Net | Wiring (fF) | Target |
|---|---|---|
| SAT | 9.81 | 6 fF or less, missed |
| SAF | 9.73 | 6 fF or less, missed |
| SAT against SAF | 0.75 % apart | within 2 %, met |
| BL | 11.59 | |
| BLB | 11.52 | |
| BL against BLB | 0.60 % apart | within 2 %, met |

Each switching net couples to SAT as its mirror couples to SAF, within the amounts below (fF). The largest difference is 0.100 fF, against 0.25 fF aimed at.

| Net to SAT | SAT | Mirror to SAF | SAF | Difference |
|---|---|---|---|---|
| latch.SAE_B | 0.135 | latch.SAE_B | 0.035 | +0.100 |
| sense.TAIL | 1.258 | sense.TAIL | 1.277 | -0.018 |
| latch.ZERO | 0.590 | latch.ONE | 0.580 | +0.010 |
| SAE | 0.033 | SAE | 0.038 | -0.004 |
| latch.QN | 0.753 | latch.QT | 0.753 | 0.000 |
| PCH_B | 0.227 | PCH_B | 0.227 | 0.000 |
| ISO_B | 0.062 | ISO_B | 0.062 | 0.000 |
| BL | 0.185 | BLB | 0.185 | 0.000 |

Of SAT's 9.81 fF, 3.32 fF is to VSS (the substrate, the dummies and the rails), 2.03 fF to SAF, 1.26 fF to TAIL, 1.07 fF to VDDP and 0.75 fF to QN. SAT runs 27 um down Metal2, from the isolation device to the set and reset pMOS stack below the tail, because that stack's gates are on the sense nodes and it sits in the output latch's well. The last 11 to 12 um of that run, and all of the coupling to QN, lie below the latch pair. The 6 fF target needs the set and reset pMOS beside the load, which takes QN, QT and SAE_B across the latch pair on tracks that the sense nodes, ZERO and ONE, TAIL and the supply spines hold today. That move waits for the sense amplifier and output latch cells now being redrawn, which put these devices into the sense amplifier.

## 5 In the macro

`signoff run signoff/toksum.toml` was run once with this column (commit 849cf6c) in all sixteen columns of every whole-macro bench. The table compares it with the clean-clone CI run of commit d6acd13, which had the column drawn before.

| Figure | Column before | This column |
|---|---|---|
| read access tt, ss (ns) | 1.516, 2.429 | 1.258, 2.020 |
| active power at tt (uW) | 585.0 | 457.0 |
| SAE 10 to 90 % at ss (ps) | 190 | 139 |
| split at code 1, tt ss ff sf fs (mV) | 153, 137, 166, 126, 130 | 129, 122, 137, 112, 97 |

SAE now carries 1.26 fF of wiring in each column instead of 14.75 fF, and SAE_B 0.95 fF instead of 14.45 fF, so SAE rises sooner after the same delay-line code and the bitlines have less time to split. At fs the split at the fused code falls below the specification's 100 mV, and the trim is to be re-centred. The wake bench at fs stopped 0.35 ns into the run with a time step too small at the header's node vdd_m, which it did not with the column before. Both stand in the pending list. The other rows of that run were met.

## 6 Design failures

### 6.1 Sense nodes at 11 fF

The first complete column carried 11.07 fF on SAT and 10.83 fF on SAF. ZERO ran down Metal2 on S0 beside SAT for about 20 um (2.78 fF), TAIL ran down Metal2 on S2 between the nodes (2.08 fF to SAT), and QN ran beside SAT below the pair (0.75 fF). ZERO and ONE were first lifted to Metal4 over the nodes' tracks and TAIL to Metal3 within the pair, and SAT fell to 8.99 fF with 0.60 fF to ZERO. ZERO and ONE then went to Metal3 on the outer tracks, which couples as little (0.59 fF) and needs no jog across the nodes' tracks.

### 6.2 TAIL coupled more to SAT

With four rows A B B A between dummies on TAIL, both outer zones were SAT's, and their bars faced the dummies' TAIL stripes, so TAIL coupled 0.27 fF more to SAT than to SAF, over the 0.25 fF aimed at. The pair was then drawn as two rows of 1.5 um fingers (A B over B A) between dummies on VSS. TAIL coupled equally, but the outer zones were still both SAT's and faced the VSS dummies, so SAT carried 0.32 fF more to VSS and the nodes were 4.4 % apart. With three rows (A B, B A at double width, A B) each node has one outer and one inner zone, and the nodes came within 1 %.

### 6.3 Bottom dummy shorted SAT to VSS

The bottom dummy's VSS bar first went down to the Metal4 spine through a cut on track S1, which SAT passes on its way to the set and reset pMOS, so LVS found SAT and SAF on VSS. The dummy now reaches the top dummy and its substrate tie through Metal1 rails beside the pair.

### 6.4 Bitlines 2.5 % apart

WDE_B ran 4.6 um down Metal2 beside BL and VDDP only 3.2 um beside BLB, and the WDE and ISO_B contacts were taken up on the left track only. BL carried 11.59 fF and BLB 11.30 fF. Both contacts were doubled onto the right track, and VDDP on S3 was extended up as far as WDE_B runs on S1. The bitlines came within 0.60 %.

### 6.5 Rules

The first runs of the kit's deck found an nMOS gate 0.22 um from the pSD of a substrate tie (pSD.j, 0.30 um), stripes of small devices under the Metal1 area with a lone Via1 patch, Metal2 notches where a line's end overran the corner into its jog, and bars within 0.18 um of a neighbouring via patch. Substrate ties now have their centre 0.50 um from an nMOS row, so their pSD keeps 0.32 um from its gates, cuts on stripes get a 0.32 by 0.29 um Metal1 patch, lines that turn a corner end square, and a cut on a bar adds only a 0.21 um square of Metal1.
