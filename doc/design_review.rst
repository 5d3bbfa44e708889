.. ------------------------------------------------------------------------------------------
.. design_review.rst   review findings, their fixes and their tests
.. ------------------------------------------------------------------------------------------

======================
Pertherm design review
======================

1. Findings
===========

The table below holds every finding of the review of the plan (R1 to R9), of the review of the
first cut (R10 to R15), of the second review of the plan (S1 and S2), of the review of the
next stage (R16 to R21), of the review of the circuits before the macro is drawn (R22 to R27)
and of the review of the chained scan path (C1 to C5). Severity is high where a locked row
fails without the fix, medium where a row's margin or a figure's meaning is at stake, and low
where only time or cost is. The last column names the bench, row or test that covers the
finding; figures are in the README's results table with their runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - One bias point can't give ff sensitivity, matching and low current at once.
     - high
     - Typical overdrive near 0.25 V; NMOS short and wide near weak inversion; the mirror's input
       leg copies the bias PMOS and is drawn interleaved with it; series stacks of short
       segments; threshold against length characterised first. The mirror's units, copy and
       PMOS diode and the ring's starvers at twice the first cut's area, at the same W/L, after
       the low range spread by 4.47 % on the extracted mirror (failure 24).
     - rows sensitivity, tring_mismatch_low and _high, idd_sampling_high; the device record
       (Device characterisation note); the mismatch split by cell (make mc-split).
   * - R2
     - Range ratio below 3.6 at fast-hot.
     - high
     - Each starver of the shared pair serves one edge of one inverter, so no output parks on its
       partner's starving node; the charge step was measured first (Stage note).
     - row range_ratio at every corner and at -40, 27 and 125 C
   * - R3
     - The frequency target lets either end of the ring rows fail.
     - high
     - Typical low range near 20 MHz; the extremes measured at slow_cold -40 C and fast_hot
       125 C.
     - rows tring_low_mhz and tring_high_mhz
   * - R4
     - Counters cleared with their clock stopped; frame loaded after the ring stops.
     - high
     - Asynchronous clear released before ring_en rises; frame loaded from still counters
       before ring_en drops.
     - logic bench (back-to-back conversions, reset in mid-window); bench restart
   * - R5
     - A pipelined carry drops counts at the window's closing edge.
     - high
     - Only the lowest stage is gated; the carry always lands before the domain reports
       closed; saturation judged on the completed value.
     - logic bench cases: window closing on a wrap, overflow
   * - R6
     - Bridges make Icarus count each ring edge twice.
     - high
     - Every bridge into pt_ctrl has in_low = in_high = vdd/2 and short delays; the decode fails
       on any unknown level.
     - rows function_typical and function_corners; tests/test_probe.py (a doubled count)
   * - R7
     - Calibration in one range, estimate judged in both.
     - high
     - Calibration counts in both ranges at 25 C and 100 C, 1.2 V; each range sets its own
       level, threshold-sum offset, reference level and reference mobility exponent
       (pertherm/estimator.py).
     - rows estimate_1v2 and estimate_supply (bench model, 10 samples at each corner, both
       ranges)
   * - R8
     - The reference ring's supply slope is not known well enough for 10 C at ff.
     - high
     - Reference inverters of the bias pair's device types and lengths; the estimator moves
       their threshold by half the stack's calibrated offset.
     - row estimate_supply at slow_cold and fast_hot (bench model); planted fault
       rcell_nmos_length (the reference inverters at another length, row model_agreement)
   * - R9
     - CI time of the model bench.
     - low
     - Sampled model runs fit from one .dc sweep and one ring point at 27 C; the six unfitted
       ring points only in unseeded runs.
     - CI wall time in the README, with the model bench's run times
   * - R10
     - The ring's sensitivity sits about 0.13 %/K below the starve current's own; fast_hot had
       0.310 %/K against 0.3.
     - high
     - Loss measured with an ideal-bias ring (Stage note, section 4); the bias PMOS segments and
       the input leg drawn in 0.3 um fingers raise the starve current's own slope (sensitivity
       attempt 1). The model writes each starved edge's swing against an opposing threshold
       V_x(T), quadratic in T (Model note, section 1).
     - row sensitivity on the schematic and on the extracted core (signoff/pertherm_core.toml);
       row model_agreement
   * - R11
     - The range ratio moves with temperature; at fast_hot the copy's cascode runs out of
       headroom.
     - medium
     - Headroom restored by a PMOS diode and starvers of four times the W/L (range ratio
       attempt 2); the bow that calibration can't remove is a project row.
     - project row ratio_bow (bench tratio), unmet at slow_cold and fast_hot and on
       signoff/pending
   * - R12
     - The frequency benches can't measure the slow end that the rows allow.
     - high
     - Each range is measured only inside its own EN segment, each window holds two periods at
       1 MHz, and a missing edge fails the run.
     - benches rings, tsense, tratio, tmc, corners
   * - R13
     - The whole-probe bench misses its time budget.
     - low
     - Clocked at 100 MHz; one high-range conversion in bench probe and the restart case in its
       own bench beside it; explicit maximum step.
     - CI wall time in the README, with each probe bench's time
   * - R14
     - An estimator fitted as a surface at typical can't follow a part to the other corners.
     - high
     - The estimator inverts the model's own equations with typical's shape coefficients; a
       part's calibration sets levels and the threshold-sum offset (Model note, section 4).
     - rows estimate_1v2 and estimate_supply at slow_cold and fast_hot over 10 samples
   * - R15
     - pt_ctrl's waits were sized at 50 MHz while the logic is timed for 100 MHz.
     - medium
     - Ring-off wait 128 cycles (1.28 us at 100 MHz, one lap of a 1 MHz ring) and settle wait
       256 cycles (2.56 us at 100 MHz).
     - bench restart at 100 MHz (row restart); logic bench
   * - S1
     - The estimate rows can't see model-form error, since the estimator inverts the model's own
       equations.
     - high
     - Unseeded model runs add the transistor-minus-model residual at six unfitted ring
       points, interpolated over temperature and supply, to the model's frequencies before
       counting; the estimator is unchanged.
     - row model_agreement; the unseeded model runs' estimate figures
   * - S2
     - A back-to-back start re-enables a slow ring with old edges still travelling.
     - high
     - pt_ctrl keeps ring_en low for at least 128 clk cycles before every rise, after reset too.
     - project row restart; logic bench
   * - R16
     - A wake from power-down leaves the mirror's replica loop at zero current, so the window
       opens with VBP near VDD.
     - high
     - Fixed: a start-up leg (pt_start) pulls VBP towards VBN while a detector sees the
       cascode gate T low and BIAS_EN high. pt_pdn pulls T to VSS in power-down, so every
       wake restarts through the leg, however short the power-down (design failure 41).
       pt_ctrl counts WAKE_CYCLES (64) from bias_en's rise, whatever raised it.
     - project row wake at every corner, from the BIAS_EN-low operating point and after 20 ns
       of power-down (bench wake, the third TCLK edge after EN printed beside it); the probe
       bench converts from power-down (rows function_typical, function_corners); logic bench
       cases on the wake
   * - R17
     - An area budget met by widening the bias cell's fingers undoes the fast_hot sensitivity
       fix.
     - medium
     - Open: the bias cell is not yet redrawn to its area budget. The finger width is to be
       chosen first (tsense at fast_hot at three widths), then the area met by folding.
       Simulation cost is already cut by joining the parallel fingers in the extracted netlist.
     - none yet: the tsense record at three widths and the core's sensitivity row on the
       redrawn cell
   * - R18
     - CI's runs add up to more than 8 cores can finish in 30 minutes.
     - medium
     - Covered: each transient ends once its window holds its periods, with windows sized from
       the corner's own frequency (rings, tratio, tmc, tsense), and the model's ring points
       pause where their last edge is due. The settle wait is 128 cycles (R15), the core's
       sign-off simulates the bias cell with its fingers joined, and the restart and startup
       runs end where their figures are taken. CI on a clean clone of e6f0d74 took 1281 s
       and about 124 run-minutes, against 3088 s and 306 run-minutes on ba6928a. With the
       chained scan path, 7a4f0fe took 1425 s and about 138 run-minutes on a machine that ran
       b2aacbb in 1384 s the same evening. With the tap, power-down and their rows, 719f024
       took 1740 s and about 179 run-minutes.
     - CI wall time in the README, with each bench's time
   * - R19
     - A lock-up latch at the end of a chain of heads moves scan_out's change onto the host's
       sampling point.
     - medium
     - Covered: each pt_head's lock-up latch (scan_next, open on clk low, clocked by the
       sending head) feeds only the next head's scan_in, and the chain's scan_out is the last
       head's flop, so hosts sample it on the falling clk edge as for a single probe.
     - logic bench case "clk skew, scan_out sampled on the falling clk edge (R19)" (row
       logic_bench; bench/logic/tb_pt_ctrl.sv, task skewed_scans): chains of one and four
       heads at 100 MHz, head clocks skewed both ways, every bit of scan_out sampled on the
       falling edge; the last head's latch, sampled there, must misread (a scratch copy with
       scan_out taken from that latch misread 836 bits)
   * - R20
     - The joint two-range calibration's t0 scale follows the range ratio's bend, not t0.
     - low
     - Covered: the accuracy record estimates every point with both calibrations from the same
       transistor points and prints each corner's joint t0 scale beside the model's t0. The
       joint form lowers fast_hot's worst errors but raises typical's and slow_cold's 1.2 V
       worst (t0 scale 1.483 at fast_hot where the corner's model fits 0.973), so each range
       keeps its own calibration (design failure 35).
     - the accuracy record (make accuracy, doc/accuracy.md) at three corners, both
       calibrations from the same transistor points
   * - R21
     - The transistor estimate rows read the model plus a residual, and overstate the error.
     - high
     - Covered: the bench accuracy reads nine ring points of both rings in both ranges on the
       extracted core at each corner, calibrates each corner's part from its own counts at
       25 C and 100 C, 1.2 V, and gives both transistor rows; the model bench keeps the
       residual reading as the printed figures err_1v2_residual_c and err_supply_residual_c.
       `make accuracy` reads 44 points a corner and three mismatch samples at fast_hot.
     - project rows estimate_1v2_transistor and estimate_supply_transistor (bench accuracy at
       three corners); the accuracy record
   * - R22
     - TCLK rests on a runt at slow_cold: the enable stage's output falls only to 0.45 to
       0.50 V against pt_buf's trip of 0.57 V, so a part a few sigma out loses counts with no
       flag.
     - high
     - Fixed: the ring is tapped at stage 2's output, which falls unstarved and rises only
       after the starved wave, so it swings fully; the dummy load moved to the enable stage's
       output and the ring's layout script draws both (DRC clean, LVS matched). Every stage
       keeps one equal load.
     - project rows tap_low_v (10 mismatch samples at slow_cold) and tap_low_v_corners
       (bench tap); rows sensitivity, tring_*, range_ratio, tring_mismatch_*, function_* on
       the redrawn ring; the drawn core's sign-off
   * - R23
     - Splitting only one mirror unit and the copy for the common centroid moves the range
       ratio to 4.76 at slow_cold, while LVS passes.
     - high
     - Open until the macro is drawn: the mirror is not redrawn yet. The four units, the copy
       and the ring's NMOS starvers are to be drawn at one finger width, the schematics
       changed to match first.
     - none yet: the rings bench at slow_cold on the redrawn extraction (signoff/pending,
       drawn_macro)
   * - R24
     - With the tap on stage 2, power-down walks the tapped node through pt_buf's trip, so
       the buffer draws current after every stop.
     - high
     - Fixed: the tap's buffer pt_tbuf is a NAND2 of the tap and BIAS_EN ahead of its output
       inverter, so with BIAS_EN low it holds its input stage off whatever the tap does; its
       input devices are pt_buf's, which the ring's dummies copy. bias_en falls only once
       ring_en has been low RING_OFF_MIN cycles, so the ring stops with the bias on.
     - the stops record (make stops, doc/stops.md): stops at twelve phases of one period at
       typical and slow_cold, pt_tbuf's current and TCLK 1 us and 100 us after bias_en falls;
       project rows idle_ua and idle_ua_fast_hot (bench idle, a transient after a stop)
   * - R25
     - The reference ring's planted fault edits only the schematic, so it can't be caught once
       pt_rcell is drawn.
     - medium
     - Open until pt_rcell is drawn: its planted fault is then to carry the same slip into its
       layout script, as the ring's layout fault does.
     - none yet: the fault run on the drawn cells (signoff/pending, drawn_macro)
   * - R26
     - The start-up leg's detector has about 40 mV of margin at ff, 1.14 V, 125 C, and a leg
       that leaks hot shifts the ring where calibration can't see it.
     - high
     - Fixed: the detector is a NOR of T and the inverted BIAS_EN with a long, narrow pull-up
       (0.3 um / 8 um against 2 um / 0.5 um), so it trips at 0.13 to 0.33 V over the corners,
       far below T's lowest level; the leg's source sits on VBN, so it rests 0.34 V below its
       source in operation (design failure 40), and T pulled low in power-down keeps every
       wake off the slow self-restart (design failure 41).
     - project rows startup_leg (the leg's current against the PMOS diode's, both ranges),
       startup_trip_margin and header_drop at every corner (bench leg); the same bench at the
       crossings (make crossings, doc/crossings.md); project row wake, both cases
   * - R27
     - Folding alone can't bring pt_bias to 1500 um2 or the macro to 4000 um2 while each PMOS
       segment has its own guard ring.
     - low
     - Open until the macro is drawn: one well and one guard ring a row, and the budget from
       a floor plan drawn first.
     - none yet: the printed areas of the drawn macro (signoff/pending, drawn_macro)
   * - C1
     - pt_ctrl's load reaches heads whose clk is skewed, so heads load their frames on
       different edges.
     - high
     - Fixed: load leaves pt_ctrl from a falling-edge flop, so every head skewed by less than
       half a period takes it on the same rising edge (design failure 39).
     - logic bench case "clk skew" (row logic_bench): chains of one and four heads, later
       heads late, early and alternately late by up to 4 ns at 100 MHz, every frame checked
   * - C2
     - A dead ring in one head stalls the chain's done or shows in another head's frame.
     - medium
     - Covered: the done chain is the AND of the heads' flags and pt_ctrl ends the drain by
       its time-out, and each head's timeout bit is its own done flag at load.
     - logic bench case "chain of four: dead ring in one head" (row logic_bench)
   * - C3
     - The done chain runs across the die through every head, so its arrival at pt_ctrl is
       not timed.
     - medium
     - Fixed: pt_ctrl takes done through two flops (pt_sync), and each head's done flag only
       rises during the drain, so the chain's output never pulses.
     - logic bench (every conversion of the chain of four, drain checked); flow of pt_ctrl
       and pt_head (rows flow_setup_slack and flow_hold_slack)
   * - C4
     - ngspice's temperature is global, so a two-probe transistor run holds both probes at
       one temperature and can't show that their frames come out in order.
     - medium
     - Fixed: head 1's devices are given +50 K after parsing (the PSP model's DTA on each MOS,
       dtemp on each capacitor and resistor), and the bench fails if head 1's temperature
       ring is not the faster.
     - chain bench (make chain, the chain record doc/chain.md): both frames decoded from one
       72-bit scan at typical, each within 1.5 LSB of its own rings
   * - C5
     - A reset during a scan leaves a head's scan flop or lock-up latch unknown.
     - medium
     - Covered: every head is reset asynchronously through its own reset synchroniser, and
       its lock-up latch follows its reset scan flop while clk is low.
     - logic bench case "reset during a scan (both chains)"; reset test (row logic_reset,
       bench/logic/tb_pt_ctrl_reset.sv: chain of four and pt_probe)
