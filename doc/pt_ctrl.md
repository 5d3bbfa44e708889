# pt_ctrl and pt_head: conversion control

Synthesisable SystemVerilog for sg13g2_stdcell. The conversion control is split in two, so that
several probes can be read by one controller over one scan chain, as MultiProbe chains its
probes (The paper on MultiProbe, section III):

| module | one per | holds |
|---|---|---|
| `rtl/pt_ctrl.sv` | chain | the sequence (start, bias wake, ring-off time, settle, window, drain with time-out, load), ring_en, bias_en, range, busy |
| `rtl/pt_head.sv` | probe, beside its pt_analog | both ring counters (`rtl/pt_ring_counter.sv`) with their window synchronisers, the probe's 36-bit frame, its done flag and the lock-up latch to the next head |
| `rtl/pt_probe.sv` | single probe | pt_ctrl with one pt_head, with the port list of a single probe |

`rtl/pt_sync.sv` is the two-flop synchroniser that both use. One probe is pt_ctrl with one
pt_head (pt_probe), and its frame and timing are those of the single probe. Benches:
`bench/logic/` (self-checking, on the real-number ring model, chains of one and four heads, and
the reset test), compiled and run by `bench/logic/run_logic.py` as the sign-off bench `logic`.

## Ports

The ports of pt_ctrl are listed below.

| port | dir | meaning |
|---|---|---|
| clk | in | host clock, 50 MHz nominal, timed for 100 MHz |
| rst_n | in | reset, active low: asserted asynchronously, released through two flops |
| start | in | level: a conversion starts on a rising clk edge with start high and busy low |
| win_long | in | window: 0 = 256 clk cycles, 1 = 4096; latched at start |
| range_hi | in | bias range of the temperature ring; latched at start |
| bias_on | in | holds bias_en high, also while idle (section "Bias enable") |
| done | in | the chain's done, the last head's done_out; taken through two flops |
| ring_en | out | enable of both rings of every probe |
| bias_en | out | a flop, low after reset: powers the bias cell and mirror of every probe |
| range | out | latched range_hi, steady while busy, to every pt_analog and pt_head |
| win_len | out | latched win_long, to every pt_head for its frame |
| busy | out | high from the accepted start until ring_en has dropped |
| clear_n | out | a flop: clears every head's ring domains asynchronously and its done flag on clk |
| window | out | a flop: the counting window, to every head's ring-domain synchronisers |
| load | out | a flop, high for one clk cycle: every head loads its frame |

The ports of pt_head are listed below.

| port | dir | meaning |
|---|---|---|
| clk, rst_n | in | as at pt_ctrl; each head has its own reset synchroniser |
| tclk, rclk | in | this probe's temperature and reference ring clocks |
| clear_n, window, load, range, win_len | in | from pt_ctrl |
| done_in | in | the done of the heads before this one (tied high at head 0) |
| done_out | out | done_in AND this head's done flag |
| scan_en | in | shift the frame on each rising clk edge |
| scan_in | in | from the host (head 0) or the previous head's scan_next |
| scan_out | out | the frame register's MSB (a flop output); the chain's scan_out at the last head |
| scan_next | out | scan_out through a lock-up latch open on clk low, to the next head's scan_in |

pt_probe has the ports clk, rst_n, start, win_long, range_hi, bias_on, tclk, rclk, ring_en,
bias_en, range, busy, scan_out, scan_en and scan_in, in that order, with the meanings above.
The probe benches bridge them to ngspice by position (d_cosim), so the order must not change.
The chain bench's `bench/chain_logic.sv` (pt_ctrl with two pt_head) has clk, rst_n, start,
win_long, range_hi, bias_on, tclk0, rclk0, tclk1, rclk1, ring_en, bias_en, range, busy,
scan_out, scan_en and scan_in.

## Sequence (clk cycles)

1. Idle, start high: busy rises; range_hi and win_long are latched; clear_n falls; bias_en
   rises on the same edge unless it is already high. clear_n clears the ring domains of every
   head (both counters, their carries, flags and window synchronisers) asynchronously, because
   with the rings stopped a synchronous clear would never act, and the done flag on clk.
2. The clear is held until two waits are over, then released, and ring_en rises on the next
   edge. ring_en must have been low for `RING_OFF_MIN` = 128 cycles (counted from its fall, or
   from reset release), and bias_en must have been high for `WAKE_CYCLES` = 64 cycles, the
   wake of the bias cell and mirror. Each wait has its own saturating counter, which runs
   whatever started it, so a wait already over adds nothing. ring_en rises two edges after the
   later of the two ends: 66 cycles after bias_en's rise when the bias wakes for the
   conversion, 130 cycles after ring_en's fall for a start in the ring-off wait, and two cycles
   after the start when both are over. The ring domains are thus released while their rings
   are stopped, and ring_en is low for at least 128 cycles before every rise, the first after
   reset and back-to-back starts included.
3. `SETTLE_CYCLES` = 128 cycles (1.28 us at 100 MHz, 2.56 us at 50 MHz) with the rings
   running and the window shut. A start long after the last conversion with bias_on high finds
   both waits already over, so range changes and ring_en rises two cycles apart, and this wait
   alone must hold the mirror's settling after a range change and the ring's first laps.
   It is sized for one lap of a ring at the 1 MHz floor (1 us), with margin; the mirror at
   slow_cold settles well inside it (section "Settle wait" below).
4. The window is open for exactly 256 or 4096 cycles (a clk-domain flop).
5. Drain: each ring domain reports (ack) from the time it sees the window open until it has
   seen it closed and its last registered carry has landed. Each head takes both reports
   through a two-flop synchroniser per ring, and its done flag (a flop) rises once both have
   risen and fallen again. pt_ctrl waits for the chain's done, the AND of every head's flag,
   through two flops. After `TIMEOUT_CYCLES` = 1024 cycles (10.24 us at 100 MHz) without it,
   the frames load anyway, and every head whose flag is still low (a dead ring, or a ring
   that stopped in mid-window) sets its own frame's timeout bit.
6. load is high for one cycle, and every head's frame loads from its counters, which are
   still by then.
7. ring_en and busy drop together on the next edge. With start still high, the next conversion
   is accepted on the edge after and goes on with step 1.

The drain of step 5 therefore lasts about two periods of the slower ring, for its window
synchroniser and last carries, plus about six clk cycles. It is 8 to 13 cycles only with both
rings near 80 MHz at a 100 MHz clk. Slower rings make it longer, so busy marks the end of a
conversion. With such rings a short-window conversion at 100 MHz takes about 66 + 1 + 128 +
256 + 8 to 13 + 2 cycles from start to the end of busy (about 4.7 us) when the bias wakes for
it, about 130 + 1 + 128 + 256 + 8 to 13 + 2 (5.3 us) for a start in the ring-off wait, and
about 2 + 1 + 128 + 256 + 8 to 13 + 2 (4.0 us) with bias_on held high since long before the
start. start is ignored while busy; range and win_long changes while busy wait for the next
start.

The waits counted in clk cycles are listed below. Each is shortest at 100 MHz, the fastest clk
that the logic is timed for, and must hold what it waits for there.

| wait | cycles | at 100 MHz | at 50 MHz | must hold |
|---|---|---|---|---|
| RING_OFF_MIN | 128 | 1.28 us | 2.56 us | one lap of a ring at the 1 MHz floor (1 us) |
| WAKE_CYCLES | 64 | 0.64 us | 1.28 us | the wake of the bias cell and mirror: 0.33 us at worst on transistors (wake bench, slow_cold, after 20 ns of power-down), 330 ns in the ring model |
| SETTLE_CYCLES | 128 | 1.28 us | 2.56 us | one lap at the floor, and the mirror's settling after a range change (0.12 us) |
| TIMEOUT_CYCLES | 1024 | 10.24 us | 20.48 us | the last six edges of a ring at the floor after the window (6 us) |

WAKE_CYCLES is set in one place, the localparam in `rtl/pt_ctrl.sv`. The logic bench and the
model chain's bench read it from pt_ctrl, and the logic bench fails if the ring model's wake
(the parameter WAKE_NS of `model/pt_analog_model.sv`) outlasts it at any clk that it runs.

## Bias enable

bias_en powers the bias cell and mirror of every probe. While it is low they draw no current
and the temperature ring gives no edge. It is a flop, low after reset, and its rules are listed
below, from the highest priority down.

| condition on a clk edge | bias_en after it |
|---|---|
| reset | low, at once |
| bias_on or busy high, or a start accepted on this edge | high |
| ring_en's low time reaches RING_OFF_MIN on this edge, or has reached it | low |
| otherwise | unchanged |

bias_en therefore falls exactly 128 cycles after ring_en's fall when bias_on is low, on the
same edge as the ring-off counter completes, and on the first edge that samples bias_on low
if ring_en's low time is already over. A start taken on the edge at which bias_en would fall
keeps it high with no low cycle, and the wake counter keeps its count, so a start during the
ring-off wait after a conversion finds the bias awake and waits only for ring_en's low time. A
start one edge later finds it low for one cycle and waits a whole wake.

bias_on raises bias_en also while idle, on the first edge that samples it high, and holds it. A host
can thus run conversions back to back with no wake between them. The first conversion after
bias_on rises waits only the rest of the wake, and a start after the wake waits for nothing.
ring_en is high only while busy, and busy holds bias_en, so ring_en is never high while
bias_en is low. Reset clears bias_en with the rest of pt_ctrl, whatever bias_on is, and a
bias raised after the release waits a whole wake.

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

## Chained scan path

Several probes share one pt_ctrl. Each probe's pt_head sits beside its pt_analog, and the
heads are wired as below (N heads, numbered 0 to N-1).

| signal | from, to |
|---|---|
| clk, rst_n | host to pt_ctrl and every head |
| ring_en, bias_en, range | pt_ctrl to every pt_analog; range also to every head |
| clear_n, window, load, win_len | pt_ctrl to every head |
| done | head 0's done_in tied high; head k's done_out to head k+1's done_in; head N-1's done_out to pt_ctrl's done |
| scan_en | host to every head |
| scan chain | host scan_in to head 0's scan_in; head k's scan_next to head k+1's scan_in; head N-1's scan_out to the host |

A chain of N heads shifts N x 36 bits. Head N-1, nearest the host's scan_out, comes first:
sample n (n = 0 before the first shift) is bit 35 - (n mod 36) of head N-1 - floor(n / 36),
for n = 0 to 36 N - 1, and sample 36 N + j is the scan_in value taken at shifting edge j + 1.
Every head's frame is loaded on the same edge and names its own head's range, window,
overflow and timeout. load leaves pt_ctrl from a falling-edge flop, so a head whose clk is
skewed by up to half a period either way still takes it on that edge, and never on the edge
before or after (design failure 39).

Between two heads the bit passes a lock-up latch open on clk low (scan_next), clocked by the
sending head's clk. The next head's flop therefore sees the bit change half a cycle after the
sending head's edge, so a clk skew of up to about 4 ns either way at 100 MHz breaks neither
hold nor setup. The host's scan_out is the last head's flop, with no latch (review R19): a
latch there would change scan_out just after each falling edge, the host's sampling point,
and its valid window would no longer be that of a single probe. The host samples scan_out as
above, on the falling edge or 5 ns before the rising one at 100 MHz, measured at the last
head's clk.

The done chain is a combinational AND of the heads' done flags, each a flop that only rises
during the drain, so the chain's output rises once and never pulses. pt_ctrl takes it through
two flops, so the chain's length across the die and the heads' clk skew are not timed. The drain
takes three cycles more than a single probe without a head would (the head's done flop and
pt_ctrl's two flops).

The ring model and the estimator read a chain's frames as a host would (pertherm/model_chain.py,
bench/model/tb_model_chain.sv). Four model probes at 1.2 V share one pt_ctrl in Icarus at a
50 MHz clk with the long window. Each head is calibrated from its own frames at 25 C and 100 C
in both ranges, and then the heads are read at -40, 27, 85 and 125 C and in the reverse order.
In `python3 -m pertherm.model_chain` on commit f1f3402 (model, typical parameters) the worst
estimate error was 0.09 C over both ranges and both orders, and every frame came out in head
order. The bench holds bias_on low, so the bias wakes for every conversion, and on the tree of
the change that added bias_en the run printed the same estimates to the last digit as on its
parent commit 80c9711. Every head runs the typical part's model, because the model's parameter
file is shared by every instance, so the run shows each head's frame and calibration path but
no spread between parts. The tests (tests/test_model_chain.py) run it and hold it to the model
rows' 5 C.

On transistors, two pt_analog with their own pt_head share one pt_ctrl in the chain bench
(`make chain`, the chain record doc/chain.md). In its run at typical on a fresh clone of commit
a0bb4d8 (bias cell, mirror and temperature ring extracted, logic in Icarus at 100 MHz, bias_on
low so that both probes woke for the conversion), head 1 ran 50 K above head 0, and both frames
were decoded from one 72-bit scan sampled on the falling clk edge. The counts were within
0.51 LSB of each probe's own rings (the function rows allow 1.5 LSB), no flag bit was wrong,
and the four bits behind them were scan_in's.

## Bench around the ring model

The self-checking bench is compiled twice, for a chain of one head (pt_probe) and for a chain of
four (pt_ctrl with four pt_head, wired as in section "Chained scan path"). Each head is driven
by its own `pt_analog_model`, the real-number model of pt_analog, at its own supply and
temperature, and its clk can be a delayed copy of the host's. bias_en reaches every model, whose
rings give no edge while it is low or for the model's wake after its rise (WAKE_NS, 330 ns, the
wake bench's slowest). ring_en enables the model rings, range selects the temperature rings'
bias range, and each model's tclk and rclk clock its head's counters. A ring's expected count is
its model frequency at the start of the conversion times the window (cycles times the clk
period), met within one edge. A count past 65535 must read 65535 with the overflow bit set, and
a ring that the model gives no edge must read 0 with the timeout bit set. Every chain is shifted
out after every conversion, with a known pattern behind it on scan_in, which must follow the N x
36 frame bits.

Monitors run through every case: ring_en is low for at least 128 cycles before each rise,
range, supply and temperature stay steady while busy, ring_en is high only while busy and for
settle, window and drain (or the full time-out), and no ring domain reports closed with a
carry still to land (R5). On pt_ctrl's own clk, bias_en is held to the rules of section "Bias
enable" on every edge. ring_en is never high while bias_en is low, and at each of its rises
bias_en has been high for at least WAKE_CYCLES cycles and ring_en rises exactly two edges after
the last of its waits ends (the start, its low time, the wake), so no wait already over delays
it. Every head's model is asleep while bias_en is low and awake at each rise of ring_en. The
bench reads WAKE_CYCLES from pt_ctrl, and fails if the model's wake outlasts it at the clk
that it runs.

The cases are listed in the table below, for the chain of one unless a chain is named. Every
case but the overflow and the clk skew runs at a 100 MHz clk, the clock that the flow times,
and again at 50 MHz. The clk skew runs at 100 MHz only, where half a period is shortest.

| case | conditions | shows |
|---|---|---|
| back-to-back | start held high over five conversions, both ranges and both windows, 1.2 V, 27 C | range and window taken at each start |
| start while busy | a second start in mid-conversion | start ignored while busy |
| wake before every conversion (both chains) | bias_on low, three conversions (both ranges, both windows), each started with bias_en low | bias_en rises with the start, ring_en 66 cycles later (at least WAKE_CYCLES), counts correct, bias_en falls exactly 128 cycles after ring_en |
| bias_on held (both chains) | bias_on raised while idle, start held high 129 cycles later over four conversions, then a start long after, then bias_on released | the first conversion waits only the rest of the wake, the others only ring_en's low time (130), the last none (ring_en 2 cycles after the start); bias_en never falls until bias_on is released, then on the first edge that samples it low; counts correct |
| bias_on dropped (both chains) | bias_on dropped in mid-window, and in the wake 20 cycles after a start | the conversion completes and its counts are correct, bias_en falls 128 cycles after ring_en; the wake is counted from bias_en's rise |
| start in the ring-off wait (both chains) | starts 64 and 128 cycles after ring_en's fall (the latter on the edge at which bias_en would fall), then 129 | no fall of bias_en and no wake for the first two (ring_en low 130 cycles); bias_en low for one cycle and a whole wake for the third; counts correct |
| reset during the wake (both chains) | reset half way through the wake of a long-window start; then bias_on held high through a reset | bias_en, ring_en, busy and clear_n low at once, bias_en low after release, clean conversions after; with bias_on high, bias_en low through reset and a whole wake after |
| model wake (chain of one) | a separate pt_analog_model at 1.2 V, 27 C: en high with the bias down, the bias raised, dropped, pulsed for 0.9 of the wake, and en raised after the wake | no edge without the bias or from the pulse; the first edge half a period after the wake (within 1 ps), or after en once awake |
| operating range | 1.14 and 1.26 V at -40 and 125 C, both ranges; the long window at 1.26 V, 125 C | counts over the model's range |
| window at a wrap | eight conversions whose model count steps from -0.8 to +0.6 around a multiple of 16 (low stage) and of 1024 (middle stage), each ring | R5: the registered carry lands; coverage that a carry landed after the window closed, both stages, both domains |
| dead rings | each model ring output held low; a supply at which neither model ring gives an edge | count 0, timeout bit |
| ring stopping | the temperature ring's output held low in mid-window | timeout bit, next conversion clean |
| reset in mid-window | reset 1000 cycles into a long window | R4: ring domains cleared at once |
| overflow | slow clk set from the model's fastest high-range point (1.26 V, 125 C) so that the faster ring counts 65530, then each ring 81920 | saturation and the overflow bit |
| behavioural ring | tclk from a behavioural source at 1.0, 1.5 and 400 MHz | the floor and the ring domain's top rate, which the model does not reach |
| chain of four: back-to-back, start while busy, reset in mid-window | as for the chain of one, the chain read between conversions | every frame of every head, each head against its own model counts |
| chain of four: heads at their own points | the four heads spread over supply and temperature, both ranges | each frame names its own head's counts |
| chain of four: dead ring in one head | head 2's tclk, then head 1's rclk, held low | only that head's frame has count 0 and the timeout bit, the others are intact; the conversion ends by the time-out |
| reset during a scan (both chains) | rst_n asserted two thirds into a read, scan_en and scan_in high | outputs known at once, a read of all zeros and the pattern, clean conversions after |
| clk skew (both chains) | each head's clk delayed: 0, the single head 4 ns late; in the chain of four later heads late (0.4 to 4 ns), later heads early (4 to 0.4 ns), alternate heads 4 ns late | R19: every bit of scan_out read at the host's falling edge and at the last head's; the last head's lock-up latch, sampled at the same points, must misread |

The wrap cases' operating points and the overflow case's clk are solved during the run from
the model's own equations (the wrap points along the operating range's temperature and supply
axes and its diagonals), so the cases follow the parameter file. A wrap that the operating
range can't reach fails a check. The fitted `model/params/typical.par` is the default.
Another file can be given with `--params` or the environment variable `PT_PARAMS`.

With the fitted `model/params/typical.par` of commit 50a19c1 (`make model`), `signoff sim
signoff/pertherm.toml logic` on the tree of the change that added bias_en, with WAKE_CYCLES at
64 and WAKE_NS at 330 ns, gave `failures = 0` (6930 checks, 3438 on the chain of one and 3492 on
the chain of four) and `reset_unknown_outputs = 0` in about 8 s, the three benches running side
by side. These figures come from the model. In the clk skew cases the last head's lock-up latch,
sampled where the host samples scan_out, misread 48 to 162 bits in every skew profile while
scan_out read every bit. Before that change the bench made 3928 checks (commit b0d669c). With
pt_probe's scan_out taken from its latch instead, the bench failed 836 checks, and with the
lock-up latches removed, 75 on the chain of four (both on the bench of commit b0d669c). On the
bias, scratch copies of the change, with WAKE_CYCLES still at a first 256 and WAKE_NS at 1000
ns, failed as follows (not kept): bias_en falling one edge late failed 104 checks, a start that
does not hold bias_en on its own edge 121, bias_on ignored 64, ring_en not waiting for the wake
48, a wake count not cleared with bias_en low 49, every model's bias_en tied high 309, a model
with no wake 3, and a model wake of 3000 ns 171. The planted fault
`tests/faults/carry_gated_by_window.patch` lets the window gate the middle stage's carry, and
the bench of that change on a patched copy failed 44 checks (38 on the chain of one, 6 on the
chain of four), as before.

The reset test (`bench/logic/tb_pt_ctrl_reset.sv`) holds a chain of four heads and a pt_probe.
It looks at pt_ctrl's eight outputs, every head's done_out, scan_out and scan_next, and
pt_probe's five outputs (25 in all, both bias_en among them), before the first clk edge,
during and after reset, and through a conversion with every input high (bias_on included),
and counts each output found unknown. scan_next, a latch
with no reset, follows scan_out from the first low phase of clk.

## Timing assumptions

- start, range_hi, win_long, bias_on, scan_en and scan_in are synchronous to clk (set on the falling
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
