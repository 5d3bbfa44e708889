# pt_ctrl and pt_head: place and route

## 1. Flow

The logic of a chain is taken from RTL to routed layouts as two designs, each through the
kit's stock OpenROAD-flow-scripts in `$FLOW_HOME` on the platform ihp-sg13g2 with
sg13g2_stdcell. The designs are listed below.

| design | RTL | clocks | one per |
|---|---|---|---|
| pt_ctrl | `rtl/pt_ctrl.sv`, `rtl/pt_sync.sv` | clk | chain |
| pt_head | `rtl/pt_head.sv`, `rtl/pt_ring_counter.sv`, `rtl/pt_sync.sv` | clk, tclk, rclk | probe |

Yosys reads the SystemVerilog through the flow's slang front end. `flow/run.tcl` starts the
flow's own Makefile once for each design, both side by side, with `flow/pt_ctrl.mk` or
`flow/pt_head.mk` (each including the shared `flow/config.mk`), and then reads the figures from
the flows' reports. It works in `$SIGNOFF_DIR/flow/DESIGN` when run by signoff (bench `flow` in
`signoff/pertherm.toml`) and in `build/flow/DESIGN` when run by `make flow`. The run folder is
emptied first, and no file of the flow is copied into the project. A flow that stops, a
missing report or an unparsed value fails the bench.

The flow repairs and times each design at two corners, slow (sg13g2_stdcell_slow_1p08V_125C)
and fast (sg13g2_stdcell_fast_1p32V_m40C), and the final timing uses the parasitics that
OpenRCX extracts from the routed layout.

## 2. Settings

The flow's settings that differ from the platform's defaults are listed below. Both designs
share them unless a design is named.

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ABC_CLOCK_PERIOD_IN_PS | 2500 (pt_head) | ABC aims at the ring domains, the tightest clocks |
| ABC_CLOCK_PERIOD_IN_PS | 10000 (pt_ctrl, the platform's default from clk) | |
| CORNERS | slow fast | repair and timing at both extremes |
| DIE_AREA | 0 0 141 146 um (pt_ctrl), 0 0 161 165 um (pt_head) | the power ring needs a core of 100 um or more, 20 um inside the die |
| CORE_AREA | 20.16 22.68 120.48 124.74 um (pt_ctrl) | on the site grid (0.48 um by 3.78 um), 43 % utilisation |
| CORE_AREA | 20.16 22.68 140.16 143.64 um (pt_head) | on the site grid, 51 % utilisation |
| PLACE_DENSITY | 0.60 | |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the clock tree too |
| CTS_BUF_DISTANCE | 100 um | buffers along the tree's root |
| HOLD_SLACK_MARGIN | 0.10 ns | hold repaired with margin at the fast corner |
| SETUP_SLACK_MARGIN | 0.05 ns | |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3, Metal2 to Metal5 | |
| FILL_CELLS | sg13g2_fill_1, _2, _4, _8 | decap cells break rule M1.b |
| NUM_CORES | 1 (pt_ctrl), 2 (pt_head) | three cores in all, as other benches run beside the flow |

The final report runs two scripts of the project. Before extraction, `flow/final_checks.tcl`
runs the router's rule check and the antenna check on the final design with its fill cells.
After extraction, `flow/final_timing.tcl` writes the worst setup and hold slack at each
corner, the clocks as the timer holds them, the constraints as the timer writes them back, and
the count, area and latches of the cells other than fill. Note that the router's rule check
reports thousands of shorts and minimum-area faults when it runs after OpenRCX on a design
that it finds clean before, so it runs first.

## 3. Constraints

Each design has its own constraints, `flow/pt_ctrl.sdc` and `flow/pt_head.sdc`. The items
that both share are listed below.

| item | value |
|---|---|
| clk | 10 ns (100 MHz) |
| derate | 0.95 early, 1.05 late, on cells and nets |
| inputs | driven by sg13g2_buf_4 |
| outputs | 10 fF load |
| rst_n | false path into its synchroniser |

rst_n is asserted asynchronously and released through the design's own synchroniser, whose
output is timed for recovery and removal in the clk domain.

### 3.1 pt_ctrl

The ports of pt_ctrl are constrained as listed below.

| port | constraint |
|---|---|
| start, range_hi, win_long, bias_on | 2 ns after clk |
| ring_en, bias_en, range, win_len, busy, clear_n, window, load | 2 ns before clk (load launched on the falling edge) |
| done | at most 2 ns to the first flop of its synchroniser, no hold check |

done is the heads' AND chain, which runs across the die between heads whose clocks are skewed
and which rises only during a drain. pt_ctrl samples it through two flops, so its path is
bounded (set_max_delay with the clock latency ignored) rather than timed against a clk edge.

### 3.2 pt_head

The clocks and ports of pt_head are constrained as listed below.

| item | constraint |
|---|---|
| tclk, rclk | 2.5 ns (400 MHz) each |
| clock groups | clk, tclk and rclk asynchronous to each other |
| clear_n, window, range, win_len (flops of pt_ctrl) | 2 ns after clk |
| load (a falling-edge flop of pt_ctrl) | 2 ns after the falling edge of clk |
| scan_en | 2 ns after clk |
| scan_in | 2 ns after the rising edge of clk (the host, at head 0) and 1 ns after the falling edge (the previous head's lock-up latch) |
| scan_out (a flop, to the host) | 2 ns before clk |
| scan_next (the lock-up latch, to the next head's scan flop) | 2 ns before clk |
| done_in to done_out, and the head's done flag to done_out | at most 2 ns, no hold check |

The clock groups leave every crossing between clk and the ring domains untimed. The window
and both ring reports pass two-flop synchronisers, and the counts are read by clk only after
both reports have fallen. clear_n, a flop of pt_ctrl, clears the ring domains asynchronously,
and it is released only while ring_en holds both rings stopped, so its recovery and removal
against tclk and rclk are not checked. Its use in the clk domain (the done flag's clear) is
timed as usual.

The lock-up latch (sg13g2_dllrq_1, open on clk low) launches scan_next on the falling edge of
clk, so the next head's scan flop sees it change half a period after its own rising edge. The
head takes load from a falling-edge flop of pt_ctrl, so that every head, whatever its clk skew
within half a period, loads its frame on the same rising edge. The head's done_out is one link
of the AND chain that pt_ctrl reads through two flops, so the link is bounded like pt_ctrl's
done input.

## 4. Results

The figures below come from the routed layouts with extracted parasitics, in the bench `flow`
of CI on a clean clone of commit 719f024 (`.ci/run`, which runs `signoff run
signoff/pertherm.toml`), with pt_ctrl's bias_on, bias_en and wake counter. The bench took 108 s
of wall time there, both designs side by side, on a machine whose 8 cores the other runs shared.
Route violations are summed over both designs, and each slack and the derate are the smaller of
the two designs'. The ring clock period is the longer of pt_head's two ring clocks, since
pt_ctrl has none.

| figure | value | limit | read from |
|---|---|---|---|
| route_violations | 0 | at most 0 | router's rule check (router and final design), antenna check of the final design, both designs |
| setup_slack_ns | 1.0717 | at least 0 | worst setup slack over both corners and both designs |
| hold_slack_ns | 0.1143 | at least 0 | worst hold slack over both corners and both designs |
| ring_clock_period_ns | 2.5 | at most 2.5 | report_clock_properties on pt_head's final design |
| derate_pct | 5 | at least 5 | the timer's write_sdc of both final designs |

OpenSTA has no command that reports a derate back, so derate_pct is read from the constraints
that the timer writes out of the final design, as the smallest of every early and late factor.
The bench also prints each design's own figures under its name (for example
`pt_head_setup_slack_ns`).

pt_head's RTL did not change with the bias enable, and its figures are those of CI on commit
7a4f0fe to the last digit. The worst figures in the table above are pt_head's.

The slack of each design at each corner is given below.

| design | corner | setup slack (ns) | hold slack (ns) |
|---|---|---|---|
| pt_ctrl | slow | 1.7182 | 0.2896 |
| pt_ctrl | fast | 1.8866 | 0.1211 |
| pt_head | slow | 1.0717 | 0.2720 |
| pt_head | fast | 1.7548 | 0.1143 |

The worst paths were listed in an earlier run of the bench (RTL of commit 6a95622, before load
came from a falling-edge flop), and not again for this one. There, pt_ctrl's worst setup slack
was the 2 ns bound on its done input, and its worst path timed against clk (to the output
win_len) had 7.04 ns at the slow corner. pt_head's worst setup paths lay in the ring counters'
carry stages at the slow corner (rclk, to the top stage). The worst hold paths of both designs
were the synchronisers' second stages at the fast corner.

The cells of each final design, fill cells aside, are given below (the same run).

| design | route violations | cells | area (um2) | flops | latches | clock tree cells | fill cells |
|---|---|---|---|---|---|---|---|
| pt_ctrl | 0 | 274 | 4467.1 | 47 | none | 11 | 571 |
| pt_head | 0 | 406 | 7346.5 | 89 | 1 (sg13g2_dllrq_1, scan_next) | 26 | 757 |

Timing repair found no setup or hold violation in either design. pt_ctrl's clock tree cells
are nine buffers and two dummy loads. The other buffers are one at every port but the clocks
(14 in pt_ctrl, 12 in pt_head) and those that repair_design added for Liberty's fanout limit of
8 (16 in pt_ctrl, 34 in pt_head).
