# pt_ctrl: place and route

## 1. Flow

The conversion control (`rtl/pt_ctrl.sv`, `rtl/pt_ring_counter.sv` and `rtl/pt_sync.sv`, top
module `pt_ctrl`) is taken from RTL to a routed layout by the kit's stock OpenROAD-flow-scripts
in `$FLOW_HOME`, on the platform ihp-sg13g2 with sg13g2_stdcell. Yosys reads the SystemVerilog
through the flow's slang front end. `flow/run.tcl` runs the flow's own Makefile with
`flow/config.mk` and then reads the figures from the flow's reports. It works in
`$SIGNOFF_DIR/flow` when run by signoff (bench `flow` in `signoff/pertherm.toml`) and in
`build/flow` when run by `make flow`. The run folder is emptied first, and no file of the flow
is copied into the project.

The flow repairs and times the design at two corners, slow (sg13g2_stdcell_slow_1p08V_125C)
and fast (sg13g2_stdcell_fast_1p32V_m40C), and the final timing uses the parasitics that
OpenRCX extracts from the routed layout.

## 2. Settings

The flow's settings that differ from the platform's defaults are listed below.

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ABC_CLOCK_PERIOD_IN_PS | 2500 | ABC aims at the ring domain, the tightest clock |
| CORNERS | slow fast | repair and timing at both extremes |
| DIE_AREA | 0 0 180 180 um | the power ring needs a core of 100 um or more, 20 um inside the die |
| CORE_AREA | 20.16 22.68 159.84 158.76 um | on the site grid (0.48 um by 3.78 um), 56 % utilisation |
| PLACE_DENSITY | 0.60 | |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the clock tree too |
| CTS_BUF_DISTANCE | 100 um | buffers along the tree's root |
| HOLD_SLACK_MARGIN | 0.10 ns | hold repaired with margin at the fast corner |
| SETUP_SLACK_MARGIN | 0.05 ns | |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3, Metal2 to Metal5 | |
| FILL_CELLS | sg13g2_fill_1, _2, _4, _8 | decap cells break rule M1.b |
| NUM_CORES | 3 | |

The final report runs two scripts of the project. Before extraction, `flow/final_checks.tcl`
runs the router's rule check and the antenna check on the final design with its fill cells.
After extraction, `flow/final_timing.tcl` writes the worst setup and hold slack at each
corner, the clocks as the timer holds them, and the constraints as the timer writes them back.
Note that the router's rule check reports thousands of shorts and minimum-area faults when it
runs after OpenRCX on a design that it finds clean before, so it runs first.

## 3. Constraints

The constraints in `flow/pt_ctrl.sdc` are listed below.

| item | value |
|---|---|
| clk | 10 ns (100 MHz) |
| tclk, rclk | 2.5 ns (400 MHz) each |
| clock groups | clk, tclk and rclk asynchronous to each other |
| derate | 0.95 early, 1.05 late, on cells and nets |
| inputs (start, range_hi, win_long, scan_en, scan_in) | 2 ns after clk, driven by sg13g2_buf_4 |
| outputs (ring_en, range, busy, scan_out) | 2 ns before clk, 10 fF load |
| rst_n | false path into its synchroniser |

The clock groups leave every crossing between clk and the ring domains untimed. The window
and both ring reports pass two-flop synchronisers, and the counts are read by clk only after
both reports have fallen. The ring domains' asynchronous clear is a clk-domain flop, and it is
released only while ring_en holds both rings stopped, so its recovery and removal against
tclk and rclk are not checked. rst_n is asserted asynchronously and released through its own
synchroniser, whose output is timed for recovery and removal in the clk domain.

## 4. Results

The figures below come from the routed layout with extracted parasitics, in the flow bench of
CI on a clean clone of commit e6f0d74 (`signoff run signoff/pertherm.toml`). The bench took 75 s
of wall time there, with other runs sharing the 8 cores.

| figure | value | limit | read from |
|---|---|---|---|
| route_violations | 0 | at most 0 | router's rule check (router and final design), antenna check of the final design |
| setup_slack_ns | 0.9515 | at least 0 | worst setup slack over both corners |
| hold_slack_ns | 0.1016 | at least 0 | worst hold slack over both corners |
| ring_clock_period_ns | 2.5 | at most 2.5 | report_clock_properties on the final design |
| derate_pct | 5 | at least 5 | the timer's write_sdc of the final design |

OpenSTA has no command that reports a derate back, so derate_pct is read from the constraints
that the timer writes out of the final design, as the smallest of every early and late factor.

The slack at each corner of the same run is given below.

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| slow | 0.9515 | 0.2576 |
| fast | 1.8890 | 0.1016 |

In the flow run of commit 8af91b5, before the settle wait went to 128 cycles, the worst setup
paths lay in the ring counters at the slow corner, the worst hold paths were the synchronisers'
second stages at the fast corner, and the design held 123 flops and 591 cells (27 clock buffers
and 50 repair buffers among them), besides 959 fill cells.
