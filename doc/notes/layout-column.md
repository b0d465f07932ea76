# Drawn bit column

## 1 Design

One bit column is drawn by layout/column.py and its modules from the kit's MOS PCells, and written to build/layout/column.gds by `make layout`. The column is 2.70 um wide, the pitch of its bitcell, and 97.75 um tall, of which 51.59 um is periphery. The pMOS wells reach 0.13 um past each column edge and merge with the neighbour's well of the same net, so the bounding box is 2.96 um wide and column.area_um2 = 288.69. The sixteen bitcells (layout/bitcell.py, unchanged) sit at the top and the periphery below them.

The periphery is built in rows across the column. Each row is one kit PCell, unturned, so that its fingers run along the column and its source and drain stripes lie on five tracks at the PCell's own pitch of 0.51 um (S0 to S4, mirror images about the column centre). Devices in series or with a common node share the diffusion of one row, and wide devices are folded into fingers. Between two rows lies a zone where gate contacts and Metal1 bars sit at one of two levels, 0.30 or 0.70 um from the diffusion, and where stripes reach supply rails on Metal1 straps. Gates of one net in one row are joined by a poly bar. Where consecutive rows share a gate net at the same finger, the finger runs on in poly from one row into the next (D and WDE through the write driver's inverters, SAE from the tail into the SAE_B inverter).

The bitline devices (write stacks, precharge, equalize, isolation) are mirror pairs on BL and BLB, which run down the outer tracks on Metal2 from the array to the isolation devices. The sense amplifier and output latch are one cell, sense_amp (note Sense path: latch sense amplifier and output latch in one cell). Every device gated by SAT or SAF lies in the sense amplifier block between the isolation devices and the latch pair, and every row there is a mirror image of itself about the column centre, with SAT's side on the left and SAF's on the right. The read pair M14 and M15, gated by the sense nodes, sits directly under the latch load M8 and M9, so the sense nodes end at the latch pair.

The latch pair (M6, M7, 4/0.3 um) is three rows of one finger a side: A B at 1 um, then B A at 2 um, then A B at 1 um, between two dummy rows on VSS. The two devices share a centroid along and across the column, each row is a mirror image of itself with the nodes exchanged, and the TAIL stripes are on the centre track. Each zone between rows carries exactly one node on one Metal1 bar, which holds that node's gate contacts and the straps from its outer stripes. SAT has the zone above the pair and the inner zone below the wide row, SAF the other two, so each node has one outer and one inner zone and sees the same neighbours.

Every device is drawn at its schematic's total width and length. LVS merges parallel devices and compares the merged width, so some devices are drawn with a finger count of their own, listed below.

| Device | Schematic | Drawn |
|---|---|---|
| M1, M2 (isolation) | 2/0.13, 2 fingers | one finger of 2 um |
| M6, M7 (latch pair) | 4/0.3, 4 fingers | fingers of 1, 2 and 1 um in three rows |
| M13 (SET) | 3/0.13, 2 fingers | four fingers of 0.75 um |
| M21 (Q driver nMOS) | 1.5/0.13, 1 finger | two fingers of 0.75 um |
| M22 (Q clamp) | 1/0.13, 1 finger | two fingers of 0.5 um |

## 2 Floorplan

The blocks are listed from the bottom of the column upward, from the run of `make layout` on commit e838211. Boundaries lie in the middle of the zones between blocks.

| Block | From (um) | To (um) | Height (um) | Contents |
|---|---|---|---|---|
| output stage | 0.30 | 10.85 | 10.55 | well tie, Q driver, keepers, QB pull-down, clamp, substrate tie, Q and QCLAMP ports |
| sense enable | 10.85 | 15.65 | 4.80 | SAE_B inverter, P1 reset, SET pMOS |
| sense amplifier | 15.65 | 36.84 | 21.19 | precharge and equalize of SAT and SAF, latch load, read pair, latch pair between dummies, substrate tie, tail, SAE port |
| precharge and isolation | 36.84 | 42.99 | 6.15 | bitline precharge and equalize, isolation, ISO_B and PCH_B ports |
| write driver | 42.99 | 51.79 | 8.80 | pMOS and nMOS stacks, D and WDE inverters, D, WDE and VDDP ports |
| array | 51.79 | 97.55 | 45.76 | 16 bitcells |

The sense amplifier region is drawn by layout/sense.py from its own list of rows, each given by its devices' width, length, stripe nets, gate nets and its space to the row above, and the output stage by layout/output.py in the same way. The rows of the sense amplifier, from the top, are the precharge and equalize row, a well tie, the load, the read pair, the top dummy, the three pair rows, the bottom dummy, a substrate tie and the tail.

## 3 Wiring

No net is searched for. Each block states its wiring as a table with one line for each piece of metal: net, layer, start and end point, and the cuts at either end (for example `("QB", 3, S[0], y_out, S[0], y_turn, "", "2")`, QB down Metal3 on track S0 from the read pair to a Via2 in the sense enable block). Heights in the tables are taken from the placed rows, so a change of device size moves the wiring with it. Tables of the sense amplifier that are mirror images are written once for SAT's side and mirrored with the nets exchanged.

The layers are used as follows.

| Layer | Use |
|---|---|
| Poly | fingers carried on between rows, bars joining one net's gates |
| Metal1 | stripes, straps to rails, bars and gate contacts in the zones, SAE port |
| Metal2 | BL and BLB on S0 and S4, SAT and SAF tracks, write driver controls, QB and P1 below the sense nodes, VSS from the tail to the P1 reset, Q in the output stage |
| Metal3 | ports across the column, QB and P1 on S0 and S4 across the latch pair, TAIL on S2, SET below the latch pair |
| Metal4 | VSS on S2 and VDDP on S0 and S4 down the whole periphery, SET on S1 and S3 across the latch pair |

SAT and SAF run down Metal2 on S1 and S3 (x = 0.72 and 1.74 um) from the foot of the isolation devices to the read pair's gate contacts, and from there at x = 0.52 and 1.94 um, each 0.20 um further out, to the top of the last pair row, where each lands on its own node's stripe. SET leaves the read pair on a Metal3 cross over the sense-node tracks and crosses the latch pair on Metal4 on S1 and S3, two levels above the nodes. QB and P1 cross on Metal3 on the outer tracks and go on down on Metal2 from the sense enable block, which leaves Metal3 free there for the VDDP rails and the Q and QCLAMP ports. The bottom dummy and the tail reach VSS through Metal2 on S3 to the P1 reset's VSS stripe, which has the stack to the VSS spine.

Every port is a labelled line across the column, on Metal3 but for SAE, which is a Metal1 line under the tail, and VSS and VDD, which are the array's. The sense nodes carry the labels sat and saf on their tracks. The LVS reference (layout/schematic.py) places the sense cell's devices flat in the column, so that the extracted netlist names the nodes sat and saf, as the benches probe them (xcol.sat).

## 4 Rules and matching

`signoff run signoff/column.toml` on commit e838211 gives SIGNOFF PASS. It passes DRC (the kit's deck), LVS (133 devices and 26 ports match), extraction, column_function at every corner and the planted layout fault. `make rules` finds no violation of LU.b or of the wide-metal spacing rules, and the farthest N+ point lies 10.87 um from a substrate tie.

The smallest bitline split at SAE in column_function, on the extracted column of that run, is given below in mV.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 |
| smallest split at SAE (mV) | 401 | 205 | 563 | 241 | 303 |

The table below gives the wiring capacitance of the sense nodes and the bitlines in the extracted netlist of that run, printed by `make capacitance` (layout/capacitance.py). Wiring is the sum of the extracted capacitors on the net.

| Net | Wiring (fF) | Target |
|---|---|---|
| SAT | 5.846 | 6 fF or less, met |
| SAF | 5.762 | 6 fF or less, met |
| SAT against SAF | 1.46 % apart | within 2 %, met |
| BL | 11.755 | |
| BLB | 11.686 | |
| BL against BLB | 0.59 % apart | within 2 %, met |

Each switching net couples to SAT as its mirror couples to SAF, within the amounts below (fF). The largest difference is 0.052 fF, against 0.25 fF aimed at.

| Net to SAT | SAT | Mirror to SAF | SAF | Difference |
|---|---|---|---|---|
| QB | 0.405 | P1 | 0.353 | +0.052 |
| SET | 0.440 | SET | 0.418 | +0.023 |
| P1 | 0.034 | QB | 0.024 | +0.010 |
| TAIL | 0.589 | TAIL | 0.595 | -0.006 |
| PCH_B | 0.198 | PCH_B | 0.198 | 0.000 |
| ISO_B | 0.056 | ISO_B | 0.056 | 0.000 |
| BL | 0.238 | BLB | 0.238 | 0.000 |

Of SAT's 5.85 fF, 1.57 fF is to VSS (the substrate and the dummies), 1.53 fF to SAF, 0.78 fF to VDDP, 0.59 fF to TAIL, 0.44 fF to SET and 0.41 fF to QB. A track costs about 0.12 fF for each um of column it spans, half of it to the substrate and half to the other node, so the 16 um of track account for roughly 2 fF. Much of the coupling to SAF and TAIL lies inside the latch pair and load, where a node's stripes run beside the other node's gate fingers.

## 5 In the macro

The table below compares the clean-clone CI run of commit d6acd13 (the column drawn before, old sense cells) with the whole-macro run of commit 849cf6c (this floorplan with the old sense cells) and the clean-clone CI run of commit f089ddf (this column with the one-cell sense amplifier and the re-centred trim, SIGNOFF PASS for both configurations).

| Figure | d6acd13 | 849cf6c | f089ddf |
|---|---|---|---|
| read access tt, ss (ns) | 1.516, 2.429 | 1.258, 2.020 | 1.251, 2.000 |
| active power at tt (uW) | 585.0 | 457.0 | 451.1 |
| SAE 10 to 90 % at ss (ps) | 190 | 139 | 140 |
| split at code 1, tt ss ff sf fs (mV) | 153, 137, 166, 126, 130 | 129, 122, 137, 112, 97 | 139, 135, 148, 129, 116 |

With this floorplan SAE carries 1.26 fF of wiring in each column instead of 14.75 fF, and SAE_B 0.95 fF instead of 14.45 fF, so SAE rose sooner after the same delay-line code and the split at code 1 fell to 97 mV at fs with the old cells. The trim was re-centred (note Trim re-centred on the one-cell sense amplifier). The wake bench at fs stopped 0.35 ns into the run of 849cf6c with a time step too small at vdd_m, which the removal of the 1 pF at the macro's pin cured (note Whole-macro decks: time step too small at ss, section 5).

## 6 Design failures

### 6.1 Sense nodes at 11 fF

The first complete column carried 11.07 fF on SAT and 10.83 fF on SAF. ZERO ran down Metal2 on S0 beside SAT for about 20 um (2.78 fF), TAIL ran down Metal2 on S2 between the nodes (2.08 fF to SAT), and QN ran beside SAT below the pair (0.75 fF). ZERO and ONE were first lifted to Metal4 over the nodes' tracks and TAIL to Metal3 within the pair, and SAT fell to 8.99 fF with 0.60 fF to ZERO. ZERO and ONE then went to Metal3 on the outer tracks, which couples as little (0.59 fF) and needs no jog across the nodes' tracks.

### 6.2 TAIL coupled more to SAT

With four rows A B B A between dummies on TAIL, both outer zones were SAT's, and their bars faced the dummies' TAIL stripes, so TAIL coupled 0.27 fF more to SAT than to SAF, over the 0.25 fF aimed at. The pair was then drawn as two rows of 1.5 um fingers (A B over B A) between dummies on VSS. TAIL coupled equally, but the outer zones were still both SAT's and faced the VSS dummies, so SAT carried 0.32 fF more to VSS and the nodes were 4.4 % apart. With three rows (A B, B A at double width, A B) each node has one outer and one inner zone, and the nodes came within 1 %.

### 6.3 Bottom dummy shorted SAT to VSS

The bottom dummy's VSS bar first went down to the Metal4 spine through a cut on track S1, which SAT passed on its way to the set and reset pMOS, so LVS found SAT and SAF on VSS. The dummy then reached the top dummy and its substrate tie through Metal1 rails beside the pair (removed since, section 6.7).

### 6.4 Bitlines 2.5 % apart

WDE_B ran 4.6 um down Metal2 beside BL and VDDP only 3.2 um beside BLB, and the WDE and ISO_B contacts were taken up on the left track only. BL carried 11.59 fF and BLB 11.30 fF. Both contacts were doubled onto the right track, and VDDP on S3 was extended up as far as WDE_B runs on S1. The bitlines came within 0.60 %.

### 6.5 Rules

The first runs of the kit's deck found an nMOS gate 0.22 um from the pSD of a substrate tie (pSD.j, 0.30 um), stripes of small devices under the Metal1 area with a lone Via1 patch, Metal2 notches where a line's end overran the corner into its jog, and bars within 0.18 um of a neighbouring via patch. Substrate ties now have their centre 0.50 um from an nMOS row, so their pSD keeps 0.32 um from its gates, cuts on stripes get a 0.32 by 0.29 um Metal1 patch, lines that turn a corner end square, and a cut on a bar adds only a 0.21 um square of Metal1.

### 6.6 SET beside the sense nodes

The first drawing of the one-cell sense amplifier passed DRC and LVS with SAT at 8.42 fF and SAF at 8.36 fF. SET ran down Metal2 on S0 and S4, 0.31 um beside the nodes' tracks, from the read pair to the SET pMOS below the tail, and coupled 2.0 fF to each node. SET now crosses the latch pair on Metal4 over the nodes' tracks, and SAT fell to 7.22 fF with 0.43 fF to SET.

### 6.7 VSS rails beside the latch pair

The Metal1 rails that joined the bottom dummy to the top one ran the height of the pair 0.28 um from the nodes' bars and straps, and cost 0.6 fF on each node. The rails were removed, and the bottom dummy and the tail now reach VSS through Metal2 on S3 to the P1 reset's VSS stripe. SAT fell to 6.56 fF.

### 6.8 SAT's track ran on to SAF's last zone

SAT's track first ran on past its own last zone to SAF's, so that both tracks were as long, and that stub cost 0.34 fF, a third of it to TAIL. Both tracks now end on their own node's stripe at the top of the last pair row, and SAF's last bar reaches its track through that stripe. The track then started at the middle of the isolation devices, beside the end of BL's track, and now starts at their foot. The substrate tie above the pair was moved below it, out of the nodes' span, and the precharge row moved 0.13 um closer to the isolation devices. Together these brought SAT to 6.09 fF.

### 6.9 The two tracks coupled to each other

A 1 um stretch of bare track added 0.12 fF to each node, about 0.05 fF of it to the other node across 0.82 um. Below the read pair, where track S0 is free on Metal2, SAT's track was moved out to 0.52 um and SAF's to 1.94 um, and the pair's bars were lengthened to meet them. SAT fell to 5.85 fF and SAF to 5.76 fF, and TAIL's coupling fell from 0.72 to 0.59 fF. Tracks 0.05 um further out or in changed the total by less than 0.03 fF.

### 6.10 Rules and LVS of the redrawn region

The first LVS run found SAT and SAF shorted, because the load's gate lines at two levels had been written in the mirrored table, which gave SAF its line at SAT's level. Both lines are now written out in full. The kit's deck found Metal2 notches where a Via1 pad on a QB track lay 0.10 um from the next pad, so a cut that lands on a track now draws no pad of its own ("t" in the cut string). A substrate tie 0.10 um under the read pair's SET line, and the SET pMOS's SAE_B bar 0.16 um from the SAE_B inverter's poly, were moved apart. Zones of 0.85 um in the latch pair read 0.36 fF less to VSS in the extraction, but they break Gat.b (0.18 um) between a gate contact and the next row's end cap, and were not kept.
