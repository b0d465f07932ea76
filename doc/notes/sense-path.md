# Sense path: latch sense amplifier and output latch in one cell

## 1 Design

The sense amplifier and the output latch are one cell, sense_amp, so that the sense nodes SAT and SAF and every device they drive lie within one block and their wiring can stay short. The cell keeps the specification's architecture: pMOS isolation devices from the bitlines, precharge and equalize of the sense nodes, and a cross-coupled latch whose nMOS tail is driven by SAE.

The latch pair is 4/0.3 um (1.2 um2, four fingers of 1 um), the size the offset row needs (section 4). The isolation devices are 2 um, so that the sense nodes follow the bitlines more closely before ISO_B rises. The tail is 3 um on the global SAE line, with no local buffer.

The output stage is enabled by SAE_B, a local inverter of SAE, through one 3 um pMOS (SET). In a read of 0, SAT falls and its 2 um pMOS raises QB directly, and the Q driver pulls Q low. In a read of 1, SAF falls and the mirror pMOS raises the light node P1, which pulls QB low through a 1.5 um nMOS, and the driver raises Q. P1 is cleared by SAE_B between reads. Between reads Q is held by minimum keepers around the driver. Only pMOS are gated by SAT and SAF, so the winning node's dip must pass below SET less one pMOS threshold before it disturbs the output. Because the enable is SAE_B, a sense node that falls outside SAE (a write reaching it through the isolation devices) cannot change Q. QCLAMP pulls Q low against the driver, and the keeper then sets QB high, so the clamp also resets the latch at wake-up.

The cell's ports are listed below.

| Port | Direction | Function |
|---|---|---|
| SAE | input | sense enable, fires the latch and enables the output stage |
| ISO_B | input | high isolates the sense nodes from the bitlines |
| PCH_B | input | low precharges and equalizes the sense nodes |
| BL, BLB | inout | bitline pair |
| QCLAMP | input | high forces Q to 0, from the header on VDD |
| Q | output | read data, held between reads |
| VDDP, VSS | supply | periphery supply and ground |

The devices are listed below. All are lv MOS, W and L in um.

| Device | Type | W/L | Fingers | Drain, gate, source, bulk |
|---|---|---|---|---|
| M1, M2 | pMOS | 2/0.13 | 2 | SAT (SAF), ISO_B, BL (BLB), VDDP |
| M3, M4 | pMOS | 0.5/0.13 | 1 | SAT (SAF), PCH_B, VDDP, VDDP |
| M5 | pMOS | 0.5/0.13 | 1 | SAF, PCH_B, SAT, VDDP |
| M6, M7 | nMOS | 4/0.3 | 4 | SAT (SAF), SAF (SAT), TAIL, VSS |
| M8, M9 | pMOS | 1/0.13 | 1 | SAT (SAF), SAF (SAT), VDDP, VDDP |
| M10 | nMOS | 3/0.13 | 2 | TAIL, SAE, VSS, VSS |
| M11 | pMOS | 0.5/0.13 | 1 | SAE_B, SAE, VDDP, VDDP |
| M12 | nMOS | 1/0.13 | 1 | SAE_B, SAE, VSS, VSS |
| M13 | pMOS | 3/0.13 | 2 | SET, SAE_B, VDDP, VDDP |
| M14, M15 | pMOS | 2/0.13 | 2 | QB (P1), SAT (SAF), SET, VDDP |
| M16 | nMOS | 0.3/0.13 | 1 | P1, SAE_B, VSS, VSS |
| M17 | nMOS | 1.5/0.13 | 1 | QB, P1, VSS, VSS |
| M18 | pMOS | 0.15/0.13 | 1 | QB, Q, VDDP, VDDP |
| M19 | nMOS | 0.15/0.13 | 1 | QB, Q, VSS, VSS |
| M20 | pMOS | 2/0.13 | 2 | Q, QB, VDDP, VDDP |
| M21 | nMOS | 1.5/0.13 | 1 | Q, QB, VSS, VSS |
| M22 | nMOS | 1/0.13 | 1 | Q, QCLAMP, VSS, VSS |

The cell holds 22 devices, against 34 in the two cells before. The pairs M1/M2, M3/M4, M6/M7, M8/M9 and M14/M15 are mirror images. The schematic is written by cells/sense_amp.py from its device table.

## 2 Testbench

benches/sense_path.sp runs the cell on one bitline pair: one bitcell of the project on word line 0, the column's precharge and write driver, 15 fF more on each bitline for the other cells and the wire (about 22 fF with the periphery), 6 fF of estimated wire on each sense node, and a kit sg13g2_dfrbpq_1 input and 10 fF on Q. PCH_B, ISO_B, SAE, the word line, WDE and D come through sg13g2_buf_2. The SAE line carries 30 fF, so that SAE rises in about 190 ps (10 to 90%) at ss, and ISO_B's input leads SAE's by 20 ps. Every supply is fed through 1 ohm, and the sense cell has a supply of its own.

The deck writes a 1, reads it twice, writes a 0 with ISO_B falling while the written bitline is still low, and reads twice. Before the run, SAE is placed by bisection on the first read so that the bitline split at SAE's 50% crossing is 150 mV. It prints SAE to Q in both directions (from SAE's 50% at the cell to Q's 50%), the split, the sense nodes' own split at SAE, the lowest level of the winning node, the largest disturbance of Q in the reads of an unchanged value and in the write, and the energy drawn by the sense cell over a 4 ns read cycle. It runs under `make block-benches` (bench sense_path).

## 3 Results

The figures below come from the schematic. The new cell was run by `signoff sim CONFIG sense_path --corner C`, where CONFIG holds the block-benches configuration that the Makefile writes (toksum.toml and the sense_path bench), on commit e4bd4a3. The design before it (sense_amp and output_latch of commit f30954e, wrapped in the same ports) was run on the same deck by hand with ngspice and the same models, since its cells no longer exist in the tree.

| Figure | tt, new | ss, new | tt, before | ss, before |
|---|---|---|---|---|
| SAE to Q, Q rising (ps) | 182 | 300 | 242 | 434 |
| SAE to Q, Q falling (ps) | 207 | 336 | 427 | 500 |
| SAE 10 to 90% (ps) | 132 | 192 | 157 | 229 |
| bitline split at SAE (mV) | 152 | 149 | 148 | 150 |
| sense-node split at SAE (mV) | 50 | 47 | 9 | 11 |
| lowest winning node (mV) | 676 | 664 | 537 | 516 |
| largest Q disturbance (mV) | 3 | 3 | 403 | 2 |
| sense cell energy, read that changes Q (fJ) | 80.5 | 58.9 | 149.0 | 75.3 |
| sense cell energy, read of the same value (fJ) | 55.4 | 38.6 | 126.8 | 53.7 |
| bits read wrong | 0 | 0 | 0 | 0 |

The same bench at the other corners (new cell, `signoff sim`, same commit) gave the following.

| Figure | ff | sf | fs |
|---|---|---|---|
| SAE to Q, rising and falling (ps) | 121, 141 | 219, 240 | 242, 287 |
| lowest winning node (mV) | 724 | 703 | 555 |
| sense cell energy, read that changes Q (fJ) | 159.6 | 59.8 | 68.7 |
| bits read wrong | 0 | 0 | 0 |

At ff the energy includes the leakage of 85 C over the 4 ns cycle. The winning node dips furthest at fs (555 mV), where the nMOS pair is fast and the pMOS that restore the winner are slow. The old output latch let Q dip by 403 mV at tt in a read of an unchanged 1.

The sense cell's energy is what it draws from its own supply. Part of each sense node's restore comes from the bitline precharge through the isolation devices, which lands on the column's supply and is not counted. The global SAE line's load per column is the tail's 3 um gate and the 1.5 um SAE inverter, against 4 um of tail and 4.6 um of output latch gates before.

## 4 Offset

`signoff sim -j 2 signoff/toksum.toml offset --corner tt` (benches/offset.sp, 30 fixed-seed mismatch samples, schematic) gave a sigma of 6.86 mV, with offsets from -14.4 to 16.9 mV. The offset deck now carries 6 fF of estimated wire on each sense node as well.

## 5 Sense-node capacitance

Each sense node carries 10.3 fF of its own devices, against 12.1 fF before (SAT, tt, tail off and isolation off, from a 1 uA step out of the node between 1.30 and 1.20 V, plain ngspice on the schematic). The latch pair's gate is most of it, because the offset row holds the pair's area at 1.2 um2. With the drawn wiring at 6 fF the node stays near 16 fF.

## 6 Not run

The whole-macro benches, the column slice and the column's DRC, LVS and extraction were not run on this change: the drawn column still holds the old cells, so its LVS against the new schematic is expected to fail until the column is redrawn, and every extracted bench still simulates the old sense path. The offset bench was run at tt only, and the crossings of the specification's ranges were not run.
