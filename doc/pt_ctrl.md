# pt_ctrl: conversion control

Synthesisable SystemVerilog for sg13g2_stdcell: `rtl/pt_ctrl.sv` (top), `rtl/pt_ring_counter.sv`
(one per ring), `rtl/pt_sync.sv` (two-flop synchroniser). Benches: `bench/logic/tb_pt_ctrl.sv`
(self-checking, on the real-number ring model) and `bench/logic/tb_pt_ctrl_reset.sv` (reset
test), compiled and run by `bench/logic/run_logic.py` as the sign-off bench `logic`.

## Ports

| port | dir | meaning |
|---|---|---|
| clk | in | host clock, 50 MHz nominal, timed for 100 MHz |
| rst_n | in | reset, active low: asserted asynchronously, released through two flops |
| start | in | level: a conversion starts on a rising clk edge with start high and busy low |
| win_long | in | window: 0 = 256 clk cycles, 1 = 4096; latched at start |
| range_hi | in | bias range of the temperature ring; latched at start |
| tclk, rclk | in | temperature and reference ring clocks |
| ring_en | out | enable of both rings |
| range | out | latched range_hi, steady while busy |
| busy | out | high from the accepted start until ring_en has dropped |
| scan_out | out | the frame register's MSB (a flop output) |
| scan_en | in | shift the frame on each rising clk edge |
| scan_in | in | enters the frame's LSB (for a chained path) |

## Sequence (clk cycles)

1. Idle, start high: busy rises; range_hi and win_long are latched; the ring domains' clear is
   asserted (both counters, their carries, flags and window synchronisers, asynchronously: with
   the rings stopped a synchronous clear would never act).
2. The clear is held until ring_en has been low for `RING_OFF_MIN` = 128 cycles (counted from
   ring_en's fall, or from reset release), then released; ring_en rises on the next edge. The
   ring domains are thus released while their rings are stopped, and ring_en is low for at
   least 128 cycles before every rise, the first after reset and back-to-back starts included
   (by construction 130). A ring at the 1 MHz floor laps in about 1 us; 128 cycles are 1.28 us
   at 100 MHz, the fastest clk the logic is timed for, and 2.56 us at 50 MHz.
3. `SETTLE_CYCLES` = 128 cycles (1.28 us at 100 MHz, 2.56 us at 50 MHz) with the rings
   running and the window shut. A start long after the last conversion finds ring_en's low
   time already counted, so range changes and ring_en rises about three cycles apart, and this
   wait alone must hold the mirror's settling after a range change and the ring's first laps.
   It is sized for one lap of a ring at the 1 MHz floor (1 us), with margin; the mirror at
   slow_cold settles well inside it (section "Settle wait" below).
4. The window is open for exactly 256 or 4096 cycles (a clk-domain flop).
5. Drain: each ring domain reports (ack) from the time it sees the window open until it has
   seen it closed and its last registered carry has landed; pt_ctrl waits, through a two-flop
   synchroniser per ring, for each report to have risen and fallen again. After
   `TIMEOUT_CYCLES` = 1024 cycles (10.24 us at 100 MHz) without both, the timeout bit is set (dead ring,
   or a ring that stopped in mid-window).
6. The frame loads from the counters, which are still by then.
7. ring_en and busy drop together on the next edge. With start still high, the next conversion
   is accepted on the edge after and goes on with step 1.

Short-window conversion at 100 MHz with live rings: about 130 + 1 + 128 + 256 + 5 to 10 + 2
cycles, about 5.2 us from start to the end of busy, with 128 more cycles of ring_en low before
the next rise. start is ignored while busy; range and win_long changes while busy wait for the
next start.

## Settle wait

The settle wait must hold at least one lap of a ring at the 1 MHz floor (about 1 us) and the
mirror's settling after a range change at slow_cold, at the 100 MHz clk that the logic is
timed for. The mirror's settling was measured by the bench `settle` (bench/settle.sp, `signoff
sim signoff/pertherm.toml settle --corner slow_cold`), on the extracted bias cell (fingers
joined), mirror and ring with the schematic buffers and reference ring. RANGE changes with EN
low and EN rises 30 ns later, as pt_ctrl sequences a start long after the last conversion.
Each lap of the temperature ring is held against the mean of its last four laps before 8 us,
and each lap's mean of VBN against the same laps' mean. The results are given below.

| range change | ring laps within 0.5 % | VBN lap means within 1 % of the step | first lap | final frequency |
|---|---|---|---|---|
| low to high | 0.115 us after EN | from the first lap (0.019 us) | -0.58 % | 10.34 MHz |
| high to low | from the first lap (0.049 us) | from the first lap (0.049 us) | -0.45 % | 2.684 MHz |

At a 0.1 ns step, successive laps of the same ring differ by up to 0.4 %, which sets the 0.5 %
band. The mirror thus settles within about 0.12 us of EN, so one lap of a 1 MHz ring sets the
wait. 128 cycles (1.28 us at 100 MHz) hold that lap with 28 % to spare.

## Counters

Each ring drives its own `pt_ring_counter`: the window passes a two-flop synchroniser clocked
by the ring, so both window edges see the same delay and a count is off by at most one edge.
The carry is pipelined (review R5): a 4-bit low stage counts while the synchronised window is
high; its wrap is registered and lands in a 6-bit middle stage one ring edge later, whose wrap
is registered again and lands in a 6-bit top stage. Only the low stage is gated by the
window; carries always land, and ack falls one ring edge after the last one. Saturation is
judged on the completed value: a carry into an all-ones top stage sets the counter's overflow,
and the reported count is then 65535. overflow in the frame is the OR of both counters.

## Frame and scan

36 bits, shifted MSB first: `{count_t[15:0], count_r[15:0], range_hi, win_long, overflow,
timeout}` (bit 35 = count_t[15], bit 0 = timeout). The frame loads one edge before busy falls;
a load wins over a shift on the same edge.

scan_out is frame bit 35, so it shows count_t[15] as soon as the frame is loaded, and with it
when scan_en rises. Each rising clk edge that samples scan_en high shifts by one: the first
such edge (the first rising edge after scan_en goes high, when the host drives scan_en on a
falling edge) moves bit 34 to scan_out. Sample scan_out before each rising edge (e.g. on the
falling edge, or 5 ns before the rising one): sample n (n = 0 before the first shift) is frame
bit 35 - n, for n = 0 to 35; sample 36 + j is the scan_in value taken at shifting edge j + 1.
The frame is not restored by shifting: read it once, or chain it back through scan_in.

## Bench around the ring model

The self-checking bench drives pt_ctrl from `pt_analog_model`, the real-number model of
pt_analog. ring_en enables both model rings, range selects the temperature ring's bias range,
and the model's tclk and rclk clock the counters. Each case sets the model's supply and
temperature. A ring's expected count is its model frequency at the start of the conversion
times the window (cycles times the clk period), met within one edge. A count past 65535 must
read 65535 with the overflow bit set, and a ring that the model gives no edge must read 0 with
the timeout bit set. Every frame is shifted out with a known pattern behind it on scan_in,
which must follow the 36 frame bits.

Monitors run through every case: ring_en is low for at least 128 cycles before each rise,
range, supply and temperature stay steady while busy, ring_en is high only while busy and for
settle, window and drain (or the full time-out), and no ring domain reports closed with a
carry still to land (R5).

The cases are listed in the table below. Every case but the overflow runs at a 100 MHz clk,
the clock that the flow times, and again at 50 MHz.

| case | conditions | shows |
|---|---|---|
| back-to-back | start held high over five conversions, both ranges and both windows, 1.2 V, 27 C | range and window taken at each start |
| start while busy | a second start in mid-conversion | start ignored while busy |
| operating range | 1.14 and 1.26 V at -40 and 125 C, both ranges; the long window at 1.26 V, 125 C | counts over the model's range |
| window at a wrap | eight conversions whose model count steps from -0.8 to +0.6 around a multiple of 16 (low stage) and of 1024 (middle stage), each ring | R5: the registered carry lands; coverage that a carry landed after the window closed, both stages, both domains |
| dead rings | each model ring output held low; a supply at which neither model ring gives an edge | count 0, timeout bit |
| ring stopping | the temperature ring's output held low in mid-window | timeout bit, next conversion clean |
| reset in mid-window | reset 1000 cycles into a long window | R4: ring domains cleared at once |
| overflow | slow clk set from the model's fastest high-range point (1.26 V, 125 C) so that the faster ring counts 65530, then each ring 81920 | saturation and the overflow bit |
| behavioural ring | tclk from a behavioural source at 1.0, 1.5 and 400 MHz | the floor and the ring domain's top rate, which the model does not reach |

The wrap cases' operating points and the overflow case's clk are solved during the run from
the model's own equations (the wrap points along the operating range's temperature and supply
axes and its diagonals), so the cases follow the parameter file. A wrap that the operating
range can't reach fails a check. The fitted `model/params/typical.par` is the default.
Another file can be given with `--params` or the environment variable `PT_PARAMS`.

With the fitted `model/params/typical.par` of commit 50a19c1 (`make model`) and the settle
wait at 128 cycles, `python3 bench/logic/run_logic.py` printed `failures = 0` (1697 checks) and
`reset_unknown_outputs = 0` in about 6 s. These figures come from the model. The planted fault
`tests/faults/carry_gated_by_window.patch` lets the window gate the middle stage's carry, and
the same bench on a patched copy failed 38 checks.

## Timing assumptions

- start, range_hi, win_long, scan_en and scan_in are synchronous to clk (set on the falling
  edge by the bench). tclk and rclk are asynchronous to clk and to each other.
- clk: the long window at 400 MHz counts 16384 at 100 MHz and 32768 at 50 MHz, so a 400 MHz
  ring saturates only for clk at or below 25 MHz. The rings of the operating range saturate
  the long window only at a clk of a few MHz (the bench's overflow case).
- Ring frequency: a ring must give its report within the time-out, counted from the window's
  close. It sees the window two or three edges after it opens and reports closed at most six
  edges after it shuts (three through the synchroniser and ack, up to two carries, one of
  margin), so rings above about 0.3 MHz (at 50 MHz clk) never time out. The locked floor is
  1 MHz, and the bench runs 1.0 and 1.5 MHz cleanly at 100 and 50 MHz clk.
- Ring domain: 2.5 ns (400 MHz) at the kit's slow Liberty with a 5 % derate. A pre-layout
  check in scratch (Yosys and ABC onto sg13g2_stdcell_slow_1p08V_125C, OpenSTA with ideal
  clocks, no wires, `set_timing_derate -late 1.05`) gave 1.0 ns of setup slack on both ring
  clocks and 6 ns on clk at 10 ns; the flow's routed result is what counts.
- Cross-domain paths are false paths: the window into each ring domain and ack back to clk go
  through two flops; the counts are read by clk only after both acks have fallen (still
  data); the ring domains' asynchronous clear comes from one clk-domain flop and is released
  only with the rings stopped (ring_en low).
- In ngspice (d_cosim with Icarus) every input bridge has in_low = in_high = vdd/2 and short
  delays: an input between two distinct thresholds is x, and 0 to x and x to 1 are both rising
  edges (review R6). The d_cosim shim sets every input to 0 at time 0, so rst_n starts
  asserted.
