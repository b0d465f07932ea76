# Self-test through the OpenROAD flow

## 1 Flow

The self-test (rtl/selftest.sv) is taken through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2, sg13g2 standard cells) by flow/run.sh, which `make flow` and the flow bench call. The script runs the ORFS Makefile from $FLOW_HOME with DESIGN_CONFIG set to flow/config.mk and WORK_HOME set to build/flow, so nothing is written into the ORFS tree. Synthesis reads the SystemVerilog with read_slang, built into Yosys. Every step runs on one thread (NUM_CORES = 1).

After the flow, flow/report.tcl times the routed layout once for each corner, with only that corner's library loaded in the session. It extracts the wires with the platform's OpenRCX rules, scales resistance and capacitance by 1.11 at the slow corner and 0.89 at the fast one, reads flow/selftest.sdc, propagates the clock, sets a derate of 0.95 early and 1.05 late, and reports the worst setup and hold slack. The detailed-route violations are the last count in the router's log, which must agree with the entries of its DRC report. benches/flow.py prints the figures and fails when the flow fails or a report is missing or unreadable, or when check_setup finds an unconstrained port or endpoint.

## 2 Settings

The settings that differ from the platform's defaults are listed below.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | repair sees both libraries (1.08 V, 125 C and 1.32 V, -40 C), not the typical one alone |
| SETUP_SLACK_MARGIN | 0.10 ns | covers the final timing's wire RC, 11% above the flow's nominal |
| HOLD_SLACK_MARGIN | 0.05 ns | as above, for the fast corner's lower RC |
| CORE_UTILIZATION | 30% | at 40% the router spent 48 s on a single violation in its stubborn-tile pass |
| PLACE_DENSITY | 0.50 | follows the utilization |
| CTS_CLUSTER_SIZE | 8 | the Liberty fanout limit of 8 holds on the clock tree too |
| CTS_BUF_DISTANCE | 100 um | buffers the root, which the fanout limit also binds |
| MAKE_TRACKS | 0.48 by 0.42 um on Metal1 to Metal5 | the platform's tracks miss the cells' grid (site 0.48 um, row 3.78 um) |
| FASTROUTE_TCL | layer adjustment 0.3 | leaves the detailed router room on the denser tracks |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| SYNTH_HDL_FRONTEND | slang | SystemVerilog front end |
| ABC_CLOCK_PERIOD_IN_PS | from PERIOD_NS | the platform's sed cannot read the period from a Tcl variable |

The platform's core margin of 17.5 um, which holds its power ring, is kept.

## 3 Constraints

The clock CLK has the period PERIOD_NS, 5.0 ns by default, set in flow/run.sh so that a sweep can move it. It is the self-test's own clock, which must be no shorter than the macro's minimum cycle at ss (4.5 ns on the drawn column, Minimum cycle at each corner). The port budgets are listed below, in ns from the rising edge of CLK at the port. The same 5% derate is set in the SDC, so that the flow repairs against it.

| Ports | Max | Min | Reason |
|---|---|---|---|
| Q[15:0] (input) | 3.04 | 0.5 | Q is valid by the macro's read access at ss, 2.54 ns in the clean-clone CI run of commit 3c77502, plus 0.5 ns of margin, and holds until the next read's sense enable, at least 1.11 ns after the edge (read access at ff), of which half is claimed |
| CE, WE, A, B, D, TRIM (outputs) | 1.0 | -0.2 | setup and hold of the macro's input flip-flops, not yet characterised, budgeted at 1.0 and 0.2 ns |
| RST_N, START (inputs) | 1.0 | 0 | a fifth of the cycle for the rest of the chip |
| DONE, FAIL, FUSE (outputs) | 1.0 | 0 | as above |

The self-test compares Q at the edge one period after the macro samples the read, so the Q path is a single-cycle path. Clock uncertainty is 0.10 ns for setup and 0.05 ns for hold. Inputs are driven by sg13g2_buf_4 and outputs carry 10 fF.

## 4 Results

The figures below come from `signoff sim signoff/toksum.toml flow` on commit abca05c, with the 5.0 ns clock and Q's budget of 3.04 ns. Earlier, with the clock at the macro's 4.5 ns cycle and Q at the 3.5 ns access limit, the setup slack was 0.117 ns at the slow corner, and a 4 ns clock missed by 0.362 ns, so a faster macro with a shorter cycle would have turned the row negative. Q's budget now follows the macro's access at ss, so a faster macro only adds slack.

| Figure | slow | fast | Row |
|---|---|---|---|
| setup slack (ns) | 1.087 | 1.555 | selftest_setup_slack 1.087 |
| hold slack (ns) | 0.230 | 0.068 | selftest_hold_slack 0.068 |
| detailed-route violations | | | selftest_routing 0 |

The run took 72 CPU seconds (60 s user and 12 s system, 70 s of wall time) around signoff. The layout figures below come from an earlier run at 5 ns (6_report), with the same self-test.

The layout of that run is described by the figures below (6_report of the same run).

| Figure | Value |
|---|---|
| die | 142.4 by 142.4 um |
| standard-cell area | 3,850 um2 (34% of the core) |
| flip-flops | 39 |
| logic cells and inverters | 143 |
| clock buffers and inverters | 10 |
| repair and port buffers | 66 |

That earlier run took 95 CPU seconds (82 s user and 12 s system, 102 s of wall time), measured with /usr/bin/time around `python3 benches/flow.py`. The tools' own steps account for 56 s of it, detailed routing 34 s and global routing 12 s, and the rest goes to make and the flow's Python helpers.

The worst setup path at the slow corner runs from Q through the 16-bit compare into the error flag. With a 4 ns period and Q at 3.5 ns (`PERIOD_NS=4.0 python3 benches/flow.py` on commit e6a66cc) it missed by 0.362 ns at the slow corner (fast corner 0.098 ns, hold 0.072 ns, no route violation), because the 3.5 ns allowed for Q left 0.5 ns for an input buffer and four gate levels.

## 5 Failures met

The three failures below were met while the script was written against an interim state machine with the same ports, before the self-test was committed.

The first floorplan, a fixed 60 by 60 um core, was smaller than the synthesised cells (3,524 um2 of cells against 3,429 um2 of rows), and global placement stopped at 103% utilization. The core now follows the netlist through CORE_UTILIZATION.

In the first timing script, adjust_rc came before extract_parasitics and scaled nothing, so both corners were timed at nominal RC. It now follows the extraction, and the slow corner's total wire capacitance rose by the expected 11%.

With no input delay minimum on Q and no derate in the flow, the first complete run missed setup at the slow corner by 0.038 ns. The flow had put a 0.6 ns delay cell on each Q input to meet hold at the fast corner, and that cell ate the setup budget. Claiming half of the fastest access as the Q minimum removed the delay cells, and the derate in the SDC made the flow repair against the figures that are judged. Both were changed together.
