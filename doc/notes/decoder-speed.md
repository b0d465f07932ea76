# Decoder and decode replica: clock to word line

## 1 Design

WLE may rise only once every row's MATCH has settled, and the decode replica in control_timer times it. The replica is built from copies of the decode's gates, but it copies only the rising edge of the selected row's MATCH. The decode finishes later than that edge in many address changes, because an unselected row whose compares pass through a matching state on the way raises a false MATCH, which must fall again before WLE rises. The rows that glitch this way are those whose compare inputs arrive from the slowest predecode edge (TB rising through its two stacked pMOS) while the other inputs have already switched. The false MATCH then falls through the row NAND2 pull-up and the NOR nMOS, neither of which the replica copies.

The present design therefore speeds the decode first, and above all its falling edges, and then takes part of the margin gained out of the replica. The changes are listed below.

| Cell | Device | Before | Now | Reason |
|---|---|---|---|---|
| dff | output driver M21, M22 | 1.2/0.8 um | 3.0/2.0 um | Q of an address register drives about 25 fF of predecode input and wire |
| dff | slave pass gate M13, M14 | 0.6 um | 1.0 um | drives the wider output driver |
| sum_predecode | TB pull-down M7, M8 | 1.5 um | 2.5 um | TB falling starts P and T |
| sum_predecode | TB pull-up M5, M6 | 4 um | 5 um | TB rising is the slowest predecode edge |
| row_match | NAND2 pull-ups M13, M14, M17, M18 | 0.4 um | 0.8 um | a late rise of LOWER_B or UPPER_B ends a false match |
| row_match | MATCH pull-downs M24, M25 | 0.4 um | 0.6 um | as above |
| row_match | MATCH pull-ups M21 (CLAMP), M22, M23 | 2, 2, 2 um | 3, 2, 2 um | CLAMP is static while VDDP is up, so its device at the rail can be wide |
| control_timer | RB and RM copies M201, M202, M205 to M209 | as the row before | as the row now | the replica follows the row |
| control_timer | X1B pull-down M17, M18 | 1.0 um | 1.5 um | takes part of the margin back |
| control_timer | predecode line loads M21 to M24 | four gates on X1 and X1B | removed | as above, and less switched gate |
| control_start | output driver M28, M29 | 1.2/0.8 um | 2.4/1.6 um | ACT drives about 10 um of replica gates |
| control_start | slave pass gate M17, M18 | 0.6 um | 1.0 um | drives the wider output driver |

The word-line gate and driver of row_match (M27 to M33) and the replica row (control_replica) are unchanged. START is still taken two inverters after X2, and the WLE gate after RM is unchanged.

## 2 Results

The figures below come from the column slice (`signoff sim signoff/toksum.toml slice`), with every block a schematic and the bit column extracted. "Before" is commit 3ee9b0c. "Now" is the design of section 1, run from the working tree before it was committed unchanged as dd26aa2. START to WL0 is read on the first read of the slice from a copy of the slice deck written by signoff, rerun in ngspice with START saved.

| Figure | tt before | tt now | ss before | ss now |
|---|---|---|---|---|
| clk_to_act (ps) | 229.0 | 221.1 | 358.7 | 355.1 |
| act_to_wle (ps) | 487.6 | 445.9 | 767.3 | 701.9 |
| wle_to_wl (ps) | 87.8 | 86.5 | 140.5 | 140.6 |
| CLK to WL0, their sum (ps) | 804.3 | 753.5 | 1266.6 | 1197.6 |
| START to WL0, 50% to 50% (ps) | 203.4 | 208.0 | 314.5 | 324.1 |
| WLE falling to WL0 falling, 50% to 50% (ps) | 201.4 | 201.8 | 317.8 | 317.4 |
| split_code1 (mV) | 211.8 | 209.6 | 172.7 | 169.8 |
| errors | 0 | 0 | 0 | 0 |

At sf the slice (now) gave split_code1 149.1 mV, errors 0, and CLK to WL0 of 949.5 ps (clk_to_act 279.7, act_to_wle 557.4, wle_to_wl 112.3). The unchanged design was not run at sf.

The decoder bench (`signoff sim signoff/toksum.toml decoder`, schematic) gave the figures below for the present rows and predecode. Its WLE is a bench buffer at a fixed time, so it proves the 256 pairs and the clamp, while the race against the replica is measured in section 3.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| errors (decoder_function) | 0 | 0 | 0 | 0 | 0 |
| clamp_errors | 0 | 0 | 0 | 0 | 0 |
| decode_ns | 0.379 | 0.598 | 0.263 | 0.467 | 0.499 |
| wle_to_wl_ns | 0.095 | 0.159 | 0.065 | 0.123 | 0.122 |
| wle_to_wl_fall_ns | 0.202 | 0.325 | 0.144 | 0.251 | 0.261 |
| wl_rise_ns | 0.049 | 0.066 | 0.040 | 0.054 | 0.065 |

The ss run was made before the last change of section 4 and repeated on a603ec5, with the same figures. The decode time through the bench buffer is about 20 ps longer than with the first predecode sizing (0.36 ns at tt), because the wider TB gates load the bench's buffer. In the macro the wider register driver more than recovers it, as section 3 shows.

The whole macro at ss (`signoff sim signoff/toksum.toml checkerboard --corner ss`, column extracted, every other block a schematic, the design of dd26aa2) fused code 1 and printed clk_to_wl_ns 1.264, access_ns 2.465, split_mv 207.8 and errors 0, against 1.35 ns and 2.54 ns in the clean-clone CI run of 3c77502.

## 3 Race between WLE and the decode

A hand deck outside the repository (control, all 26 registers, the header and the full decoder with 16 word-line loads, inputs through kit buffers, reads at 5 ns cycles, reltol=1e-4) applies address changes through the registers. For every cycle it takes the last 50% crossing of any row's MATCH, false matches included, and subtracts it from the 50% rise of WLE. It was first run with 32 address changes (18 chosen, 14 random) on the unchanged design and then with the 12 changes that had given the least margin, on every attempt. The least margin (ps) is given below. For the present design it falls at the change from (A, B) = (13, 1) to (3, 7) at every corner, and for the unchanged design at (11, 1) to (6, 1).

| Design | tt | ss | sf | ff |
|---|---|---|---|---|
| 3ee9b0c, unchanged, 32 changes | 13.0 | 6.3 | | |
| dd26aa2, 12 changes | 21.2 | 29.5 | 35.0 | 21.2 |

The unchanged design cleared the decode by only 6 ps at ss, where a false match of row 11 fell 6 ps ahead of WLE. The present design clears it by 21 to 30 ps, while WLE rises about 50 ps sooner at tt and 70 ps sooner at ss. Only the changes of the table were run through the replica, not all 65,280, so the margin over every change is not known. The decoder bench's decode time (B0 edge to the last MATCH edge, 256 sequential pairs, through a bench buffer) is the nearest figure for the rest.

## 4 Attempts

Each attempt was run on the race deck at tt and ss (figures in ps, least margin and the range of CLK to WL over the 12 changes, without the column).

1. The third input of MATCH (CLAMP) was removed from the row and the replica, so MATCH became a NOR2 of 1.5 um pMOS, and the word line was to be ended sooner by a 1.2 um WLE pMOS and a 2.5 um driver nMOS. The address registers' output driver and the TB pull-down were widened. The margin rose to 52 (tt) and 69 (ss), but CLK to WL stayed at 785 to 812 (tt), because the heavier WLE and WLB loads took back what the NOR2 gained.
2. The falling edges of a false match were sped up (NAND2 pMOS 0.8 um, NOR nMOS 0.6 um, TB pMOS 5 um), and the WLE pMOS and driver nMOS were cut to 1.0 and 2.0 um. The margin rose to 83 (tt) and 122 (ss), with CLK to WL 795 to 823 (tt).
3. The predecode line loads of the replica were removed and the access register's driver widened, which gave a margin of 55 (tt) and 82 (ss) and CLK to WL 770 to 798 (tt). The decoder bench then failed. At ss every pair was counted wrong. In a rerun of the deck's first 8 ns the selected line reached 80% of VDDP only about 10 ps before the bench samples it, because the wider WLE pMOS of 16 rows slowed the bench buffer's WLE edge and the wider driver nMOS loaded WLB. At ss and sf a word line rose with CLAMP high, because MATCH no longer took CLAMP. The bench drives WLE and CLAMP independently, so the row must clamp itself, and the slice's row load (made by the deck generator) also copies the 0.6 um WLE pMOS.
4. CLAMP was put back into MATCH as a static 3 um pMOS at the rail, and the word-line gate and driver were restored. The decoder bench then passed at ss (errors 0, clamp errors 0), and the margin was 50 at tt.
5. The X1B pull-down was widened to 1.5 um, the design of section 1.

## 5 What is missed

CLK to WL is 0.75 ns at tt and 1.20 ns at ss on the slice, against 0.65 and 1.0 ns. The replica can only be as fast as the decode it waits for. In the worst change measured the last false match falls 0.65 ns after the clock edge at tt (1.05 ns at ss), about 0.43 ns after the registers' output. The register and the first predecode gate take about 0.3 ns of that, because each address bit drives some 24 um of predecode gates. The WLE gate and driver after RM take another 0.16 ns at tt (0.26 ns at ss) and WLE to WL 0.09 ns (0.14 ns). Reaching the targets needs a decode with fewer stages or no false matches (for example the register giving both polarities, so that P and PB form in one level), and a WLE gate without the five-high stack. Any speed-up of the WLE gate must be matched in the replica, because the margin of section 3 counts it.

MATCH keeps one three-high pull-up, with its top device static. Without it the row does not clamp its own word line while WLE is high.

The word line still falls about 0.32 ns after WLE at ss. Ending it sooner needs a wider WLE pMOS in the row gate, which slows WLE and the rise, and the slice's row load would no longer copy it.

The energy rises, so the limit of no more than today is missed. On the race deck at tt (12 read cycles, the D inputs toggling every cycle, PCH_B, ISO_B, SAE and WDE on fixed capacitors, charge from the macro's supply) a read cycle takes 2.904 pJ against 2.670 pJ unchanged, 0.23 pJ more. That deck holds the control, the delay line, the 26 registers and the decoder, not the columns, and it was not split by block. The device width grew in the 25 registers (3.8 um each, the output driver and slave pass gates), the predecode (4 um a bit) and the rows (3 um each), and fell by 1.4 um net in the replica. Most of the rise is expected in the sixteen data registers, whose Q drives only the write drivers but which share the address registers' cell. A register cell of its own for the address (with both polarities of Q) would keep the speed and return that energy, but the register instances lie outside the decoder.

## 6 Changes after this note

The sixteen write data registers now use a cell of their own, dff_data, with the output driver and slave pass gates of the earlier register (1.2/0.8 um and 0.6 um), because their Q drives one write driver off the read path. The address, WE and access registers keep the faster cell. The power bench at tt then read 541.7 uW against 532.0 uW before the decode change (commit 48d04c5 with dff_data), so the faster registers, predecode and rows still cost about 0.1 pJ a cycle (Energy of each block in the power workload, section 5).

The word line's end was then taken up in the rows (Control: sense enable edge, word-line end and read end, section 7): the row gate's WLE pull-up is 2.4 um and the word-line pull-down 3 um, which loads WLE more. CLK to WL on the column slice is then 0.83 ns at tt and 1.32 ns at ss (commit 0028e04), longer than the 0.75 and 1.20 ns of section 5.
