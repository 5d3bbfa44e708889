`timescale 1ns/1ps
// tb_pt_ctrl: self-checking bench of the conversion control around a behavioural ring model.
//
// Ring model (for now; the real-number ring model replaces it later): each ring starts from
// ring_en's rise after a random fraction of its period (asynchronous to clk), then edges fall
// on t0 + n * T/2 (absolute times, so no rounding accumulates), and it stops when ring_en falls
// or when the bench kills it. The temperature ring runs at f_t_lo or f_t_hi by pt_ctrl's range
// output; the reference ring at f_r.
//
// Every conversion is recorded when busy rises (latched range and window, expected counts
// f * window from the model) and its frame is shifted out through scan_out when busy falls,
// with a known pattern on scan_in that must appear behind the 36 frame bits. A count passes
// within one edge of f * window; a saturated count must read 65535 with the overflow bit.
// Monitors: ring_en low for at least RING_OFF_MIN clk cycles before every rise; range steady
// while busy; ring_en only while busy; ring_en's high time; no unknown output after reset;
// no ring domain reporting closed with a carry still to land (R5), and coverage that windows
// did close at a low-stage and at a middle-stage wrap (these read pt_ring_counter's flops).
// Cases: back-to-back conversions with start held high (both ranges, both windows); start
// while busy; 1.0 and 1.5 MHz rings; windows closing at carries; 400 MHz at 50, 25 and 20 MHz
// clk (saturation); dead rings; a ring stopping in mid-window; reset in mid-window (R4).
// Ends with one line: "logic: failures = N checks = M".
module tb_pt_ctrl;
  localparam int RING_OFF_MIN = 128;  // review case S2: ring_en low before each rise
  localparam int SETTLE = 256;
  localparam int WIN_SHORT = 256;
  localparam int WIN_LONG = 4096;
  localparam int TIMEOUT = 1024;
  localparam int SCAN_EXTRA = 8;      // scan_in bits checked behind the frame

  // ---- DUT ----
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, win_long = 1'b0, range_hi = 1'b0;
  logic tclk = 1'b0, rclk = 1'b0, scan_en = 1'b0, scan_in = 1'b0;
  wire  ring_en, range, busy, scan_out;

  pt_ctrl dut (.clk(clk), .rst_n(rst_n), .start(start), .win_long(win_long),
               .range_hi(range_hi), .tclk(tclk), .rclk(rclk), .ring_en(ring_en),
               .range(range), .busy(busy), .scan_out(scan_out), .scan_en(scan_en),
               .scan_in(scan_in));

  // ---- Bookkeeping ----
  integer failures = 0, checks = 0;
  integer seed = 20240601;

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL t=%0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // ---- clk: period set by the test (50 MHz nominal) ----
  real clk_ns = 20.0;
  always #(clk_ns / 2.0) clk = ~clk;

  // ---- Ring model ----
  real f_t_lo = 21.3e6, f_t_hi = 83.7e6, f_r = 80.1e6;  // Hz
  bit  dead_t = 1'b0, dead_r = 1'b0;                     // a dead ring gives no edge

  function automatic real rand_frac();
    return ($random(seed) & 32'hFFFF) / 65536.0;
  endfunction

  always begin : ring_t_model
    real half, t0;
    integer n;
    tclk = 1'b0;
    wait (ring_en === 1'b1);
    half = 0.5e9 / (range ? f_t_hi : f_t_lo);
    t0 = $realtime + 2.0 * half * rand_frac();
    n = 0;
    while (ring_en === 1'b1 && !dead_t) begin
      #(t0 + n * half - $realtime);
      if (ring_en === 1'b1 && !dead_t) tclk = ~tclk;
      n = n + 1;
    end
    tclk = 1'b0;
    wait (ring_en !== 1'b1);
  end

  always begin : ring_r_model
    real half, t0;
    integer n;
    rclk = 1'b0;
    wait (ring_en === 1'b1);
    half = 0.5e9 / f_r;
    t0 = $realtime + 2.0 * half * rand_frac();
    n = 0;
    while (ring_en === 1'b1 && !dead_r) begin
      #(t0 + n * half - $realtime);
      if (ring_en === 1'b1 && !dead_r) rclk = ~rclk;
      n = n + 1;
    end
    rclk = 1'b0;
    wait (ring_en !== 1'b1);
  end

  // ---- Monitor: ring_en low time before every rise (clk cycles) ----
  integer off_cycles = 0, on_cycles = 0, rises = 0, min_off = 1 << 30;
  always @(posedge clk) begin
    if (ring_en === 1'b0) off_cycles = off_cycles + 1;
    if (ring_en === 1'b1) on_cycles = on_cycles + 1;
  end
  always @(negedge ring_en) off_cycles = 0;
  always @(posedge ring_en) begin
    rises = rises + 1;
    on_cycles = 0;
    if (off_cycles < min_off) min_off = off_cycles;
    check(off_cycles >= RING_OFF_MIN,
          $sformatf("ring_en rise %0d after only %0d clk cycles low (min %0d)",
                    rises, off_cycles, RING_OFF_MIN));
  end

  // ---- Monitor: conversion records ----
  // Expected count modes: 0 = f * window within one edge, 1 = exactly 0, 2 = not judged.
  integer exp_t_mode = 0, exp_r_mode = 0;   // set by the test before a start
  bit     exp_timeout = 1'b0;
  bit     aborted = 1'b0;                   // a reset hit this conversion
  bit     cur_range, cur_wl, cur_to;
  integer cur_t_mode, cur_r_mode, cur_len;
  real    cur_e_t, cur_e_r;
  integer conversions = 0, frames_checked = 0;
  bit     range_moved = 1'b0;

  bit     cur_valid = 1'b0;               // a conversion is recorded and its frame not yet read

  always @(posedge busy) begin
    // busy rose on a clk edge: range and the window input were latched on it; read them
    // 1 ns later, clear of that edge's updates
    #1;
    cur_valid  = 1'b1;
    cur_range  = range;
    cur_wl     = win_long;
    cur_len    = win_long ? WIN_LONG : WIN_SHORT;
    cur_e_t    = (range ? f_t_hi : f_t_lo) * cur_len * clk_ns * 1e-9;
    cur_e_r    = f_r * cur_len * clk_ns * 1e-9;
    cur_t_mode = exp_t_mode;
    cur_r_mode = exp_r_mode;
    cur_to     = exp_timeout;
    aborted    = 1'b0;
    range_moved = 1'b0;
    conversions = conversions + 1;
  end

  // range steady while busy; ring_en only while busy
  always @(negedge clk) begin
    if (busy === 1'b1 && range !== cur_range) range_moved = 1'b1;
    if (ring_en === 1'b1 && busy !== 1'b1) check(1'b0, "ring_en high while busy is low");
  end

  always @(negedge rst_n) aborted = 1'b1;

  // ---- Frame scan and check, started when busy falls ----
  bit scanning = 1'b0;

  task automatic check_count(input string name, input integer mode, input real e,
                             input integer got);
    case (mode)
      0: begin
        if (e - 1.0 > 65535.0)
          check(got == 65535, $sformatf("%s = %0d, expected saturation at 65535 (model %0.2f)",
                                        name, got, e));
        else if (e + 1.0 < 65535.0)
          check(got >= e - 1.0 && got <= e + 1.0,
                $sformatf("%s = %0d, expected %0.2f +- 1", name, got, e));
        else
          check(got == 65535 || (got >= e - 1.0 && got <= e + 1.0),
                $sformatf("%s = %0d near saturation, model %0.2f", name, got, e));
      end
      1: check(got == 0, $sformatf("%s = %0d, expected 0 (dead ring)", name, got));
      default: ;
    endcase
  endtask

  function automatic integer ovf_expect(input integer mode, input real e);
    // 1 = must overflow, 0 = must not, 2 = either (within one edge of 65536)
    if (mode != 0) return 0;
    if (e - 1.0 >= 65536.0) return 1;
    if (e + 1.0 < 65536.0) return 0;
    return 2;
  endfunction

  always @(negedge busy) begin : scan_check
    bit     c_range, c_wl, c_to;
    integer c_t_mode, c_r_mode, c_len, i, got_t, got_r, ov_t, ov_r, ov_exp;
    real    c_e_t, c_e_r;
    bit [35:0] f;
    bit [SCAN_EXTRA-1:0] pat, behind;
    if (cur_valid && !aborted && busy === 1'b0) begin
      cur_valid = 1'b0;
      c_range = cur_range; c_wl = cur_wl; c_to = cur_to; c_len = cur_len;
      c_t_mode = cur_t_mode; c_r_mode = cur_r_mode; c_e_t = cur_e_t; c_e_r = cur_e_r;
      check(!range_moved, "range output moved while busy");
      // ring_en's high time: settle + window + the drain (or the full time-out)
      check(on_cycles >= SETTLE + c_len && on_cycles <= SETTLE + c_len + TIMEOUT + 8,
            $sformatf("ring_en high for %0d clk cycles (window %0d)", on_cycles, c_len));
      if (c_to)
        check(on_cycles >= SETTLE + c_len + TIMEOUT,
              $sformatf("timed-out conversion ended after %0d cycles, before the time-out",
                        on_cycles));
      scanning = 1'b1;
      pat = SCAN_EXTRA'($random(seed));
      @(negedge clk);
      scan_en = 1'b1;
      for (i = 0; i < 36 + SCAN_EXTRA; i = i + 1) begin
        // scan_out is sampled half a cycle after each shifting edge (before the first one,
        // it shows the frame's MSB); scan_in is set for the next edge
        if (i < 36) f[35 - i] = scan_out;
        else        behind[SCAN_EXTRA - 1 - (i - 36)] = scan_out;
        scan_in = (i < SCAN_EXTRA) ? pat[SCAN_EXTRA - 1 - i] : 1'b0;
        if (i < 36 + SCAN_EXTRA - 1) @(negedge clk);
      end
      @(negedge clk);
      scan_en = 1'b0;
      scan_in = 1'b0;
      scanning = 1'b0;
      frames_checked = frames_checked + 1;

      got_t = f[35:20];
      got_r = f[19:4];
      $display({"frame %0d: count_t=%0d (model %0.2f) count_r=%0d (model %0.2f) ",
                "range=%0b win_long=%0b overflow=%0b timeout=%0b"},
               frames_checked, got_t, c_e_t, got_r, c_e_r, f[3], f[2], f[1], f[0]);
      check_count("count_t", c_t_mode, c_e_t, got_t);
      check_count("count_r", c_r_mode, c_e_r, got_r);
      check(f[3] == c_range, $sformatf("frame range bit %0b, latched %0b", f[3], c_range));
      check(f[2] == c_wl, $sformatf("frame win_long bit %0b, latched %0b", f[2], c_wl));
      check(f[0] == c_to, $sformatf("frame timeout bit %0b, expected %0b", f[0], c_to));
      ov_t = ovf_expect(c_t_mode, c_e_t);
      ov_r = ovf_expect(c_r_mode, c_e_r);
      if (ov_t == 1 || ov_r == 1)      ov_exp = 1;
      else if (ov_t == 2 || ov_r == 2) ov_exp = 2;
      else                             ov_exp = 0;
      if (ov_exp != 2)
        check(f[1] == ov_exp[0], $sformatf("frame overflow bit %0b, expected %0d", f[1], ov_exp));
      else
        check(f[1] == 1'b0 || got_t == 65535 || got_r == 65535,
              "overflow bit set without a saturated count");
      check(behind == pat, $sformatf("scan_in behind the frame: got %b, drove %b", behind, pat));
    end
  end

  // ---- R5 coverage: a registered carry landing after the window has closed in the ring
  // domain, out of the low stage (cy0) and out of the middle stage (cy1) ----
  integer wrap_hits_t = 0, wrap_hits_r = 0, wrap1_hits_t = 0, wrap1_hits_r = 0;
  always @(posedge tclk) begin
    if (dut.u_cnt_t.cy0 === 1'b1 && dut.u_cnt_t.win_q === 1'b0) wrap_hits_t = wrap_hits_t + 1;
    if (dut.u_cnt_t.cy1 === 1'b1 && dut.u_cnt_t.win_q === 1'b0) wrap1_hits_t = wrap1_hits_t + 1;
  end
  always @(posedge rclk) begin
    if (dut.u_cnt_r.cy0 === 1'b1 && dut.u_cnt_r.win_q === 1'b0) wrap_hits_r = wrap_hits_r + 1;
    if (dut.u_cnt_r.cy1 === 1'b1 && dut.u_cnt_r.win_q === 1'b0) wrap1_hits_r = wrap1_hits_r + 1;
  end

  // R5 invariant: a ring domain never reports closed (ack low) with a carry still to land;
  // read on each ring edge before that edge's updates
  integer early_closed = 0;
  always @(posedge tclk)
    if (dut.u_cnt_t.ack === 1'b0 && (dut.u_cnt_t.cy0 !== 1'b0 || dut.u_cnt_t.cy1 !== 1'b0))
      early_closed = early_closed + 1;
  always @(posedge rclk)
    if (dut.u_cnt_r.ack === 1'b0 && (dut.u_cnt_r.cy0 !== 1'b0 || dut.u_cnt_r.cy1 !== 1'b0))
      early_closed = early_closed + 1;

  // ---- Test helpers ----
  // Icarus 13's $isunknown reports 1 for a concatenation of known wires: reduce instead
  function automatic bit outputs_known();
    return (^{ring_en, range, busy, scan_out}) !== 1'bx;
  endfunction

  task automatic wait_idle(input integer max_cycles, input string what);
    integer n;
    n = 0;
    while ((busy !== 1'b0 || scanning) && n < max_cycles) begin
      @(negedge clk);
      n = n + 1;
    end
    check(busy === 1'b0 && !scanning, $sformatf("%s: busy did not clear in %0d cycles", what,
                                               max_cycles));
    repeat (2) @(negedge clk);
  endtask

  // one conversion started by a one-cycle start pulse
  task automatic convert(input bit rh, input bit wl, input string what);
    @(negedge clk);
    range_hi = rh;
    win_long = wl;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check(busy === 1'b1, $sformatf("%s: start not accepted", what));
    wait_idle(RING_OFF_MIN + 8 + SETTLE + WIN_LONG + TIMEOUT + 100, what);
  endtask

  task automatic set_clk(input real period_ns);
    @(negedge clk);
    clk_ns = period_ns;
    repeat (2) @(negedge clk);
  endtask

  // ---- Tests ----
  integer k;
  bit [1:0] seq [0:4];
  real base;

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("tb_pt_ctrl.vcd");
      $dumpvars(0, tb_pt_ctrl);
    end
    check(dut.RING_OFF_MIN == RING_OFF_MIN, "pt_ctrl's RING_OFF_MIN is not 128");

    // reset, then all outputs known
    repeat (5) @(negedge clk);
    check(outputs_known(), "unknown output during reset");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(outputs_known(), "unknown output after reset");
    check(busy === 1'b0 && ring_en === 1'b0, "busy or ring_en high after reset");

    // 1. back-to-back conversions, start held high across their ends, both ranges and windows
    $display("-- back-to-back, start held high");
    seq[0] = 2'b00; seq[1] = 2'b10; seq[2] = 2'b01; seq[3] = 2'b11; seq[4] = 2'b00;
    @(negedge clk);
    {range_hi, win_long} = seq[0];
    start = 1'b1;
    for (k = 1; k <= 4; k = k + 1) begin
      @(posedge busy);
      @(negedge clk);
      {range_hi, win_long} = seq[k];   // taken at the next start only
    end
    @(posedge busy);
    @(negedge clk);
    start = 1'b0;
    wait_idle(20000, "back-to-back");
    repeat (10) @(negedge clk);
    check(busy === 1'b0, "a conversion started with start low");

    // 2. start while busy is ignored
    $display("-- start while busy");
    @(negedge clk);
    range_hi = 1'b1; win_long = 1'b0; start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (300) @(negedge clk);
    range_hi = 1'b0; win_long = 1'b1; start = 1'b1;   // mid-conversion
    @(negedge clk);
    start = 1'b0;
    wait_idle(5000, "start while busy");
    repeat (10) @(negedge clk);
    check(busy === 1'b0, "start during busy queued another conversion");

    // 3. slow rings: the slow-cold floor and the locked window's minimum, short window
    $display("-- slow temperature ring");
    f_t_lo = 1.5e6;
    convert(1'b0, 1'b0, "1.5 MHz ring");
    f_t_lo = 1.0e6;
    convert(1'b0, 1'b0, "1.0 MHz ring");
    f_t_lo = 21.3e6;

    // 4. window closing at a stage's wrap (R5): 400 = 25 x 16 counts (low stage) and
    //    1024 = 16 x 64 counts (middle stage) in the short window, swept over +-0.8 counts
    $display("-- window closing at a carry (R5)");
    for (k = 0; k < 16; k = k + 1) begin
      base = ((k < 8) ? 400.0 : 1024.0) / (WIN_SHORT * clk_ns * 1e-9);
      f_t_lo = base * (1.0 + ((k % 8) - 4) * 0.2 / ((k < 8) ? 400.0 : 1024.0));
      f_r    = base * (1.0 + (3 - (k % 8)) * 0.2 / ((k < 8) ? 400.0 : 1024.0));
      convert(1'b0, 1'b0, "window at wrap");
    end
    $display("carries landing after the window closed: low stage t %0d r %0d, %s %0d r %0d",
             wrap_hits_t, wrap_hits_r, "middle stage t", wrap1_hits_t, wrap1_hits_r);
    check(wrap_hits_t > 0 && wrap_hits_r > 0,
          "no conversion closed its window at a low-stage wrap in both domains");
    check(wrap1_hits_t > 0 && wrap1_hits_r > 0,
          "no conversion closed its window at a middle-stage wrap in both domains");
    f_t_lo = 21.3e6;
    f_r = 80.1e6;

    // 5. fast ring and overflow
    $display("-- 400 MHz and overflow");
    f_t_hi = 400.0e6;
    convert(1'b1, 1'b1, "400 MHz, long window, 50 MHz clk");       // 32768
    set_clk(40.0);
    f_t_hi = 399.963e6;
    convert(1'b1, 1'b1, "400 MHz, long window, 25 MHz clk");       // 65530, no overflow
    set_clk(50.0);
    f_t_hi = 400.0e6;
    convert(1'b1, 1'b1, "400 MHz, long window, 20 MHz clk");       // 81920: saturates
    f_r = 400.0e6;
    convert(1'b0, 1'b1, "both rings past 65535");
    set_clk(20.0);
    f_t_hi = 83.7e6;
    f_r = 80.1e6;
    convert(1'b1, 1'b0, "after overflow");

    // 6. dead rings: the time-out ends the conversion
    $display("-- dead rings");
    dead_t = 1'b1; exp_t_mode = 1; exp_timeout = 1'b1;
    convert(1'b0, 1'b0, "dead temperature ring");
    dead_t = 1'b0; exp_t_mode = 0;
    dead_r = 1'b1; exp_r_mode = 1;
    convert(1'b1, 1'b0, "dead reference ring");
    dead_r = 1'b0; exp_r_mode = 0; exp_timeout = 1'b0;
    convert(1'b0, 1'b0, "after dead rings");

    // 7. a ring that stops in mid-window: its window flops stay high until the next clear
    $display("-- ring stopping in mid-window");
    exp_t_mode = 2; exp_timeout = 1'b1;
    @(negedge clk);
    range_hi = 1'b1; win_long = 1'b0; start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(posedge ring_en);
    repeat (SETTLE + 100) @(negedge clk);
    dead_t = 1'b1;
    wait_idle(SETTLE + WIN_SHORT + TIMEOUT + 100, "ring stopped in mid-window");
    dead_t = 1'b0; exp_t_mode = 0; exp_timeout = 1'b0;
    convert(1'b1, 1'b0, "after a ring stopped in mid-window");

    // 8. reset in mid-window (R4), then a clean conversion
    $display("-- reset in mid-window");
    @(negedge clk);
    range_hi = 1'b1; win_long = 1'b1; start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(posedge ring_en);
    repeat (SETTLE + 1000) @(negedge clk);
    check(dut.u_cnt_t.win_q === 1'b1 && dut.u_cnt_r.win_q === 1'b1,
          "ring-domain windows not open in mid-window");
    #7.3;
    rst_n = 1'b0;
    #0.5;
    check(busy === 1'b0 && ring_en === 1'b0 && range === 1'b0 && scan_out === 1'b0,
          "outputs not cleared at once by reset");
    check(dut.u_cnt_t.win_q === 1'b0 && dut.u_cnt_r.win_q === 1'b0 &&
          dut.u_cnt_t.u_win_sync.meta === 1'b0 && dut.u_cnt_r.u_win_sync.meta === 1'b0 &&
          dut.u_cnt_t.ack === 1'b0 && dut.u_cnt_r.ack === 1'b0,
          "ring-domain window flops still high after reset (R4)");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check(outputs_known(), "unknown output after reset");
    convert(1'b0, 1'b0, "after reset in mid-window");
    convert(1'b1, 1'b1, "after reset in mid-window, long");

    // summary
    repeat (20) @(negedge clk);
    check(early_closed == 0, $sformatf("%0d ring edges with ack low and a carry pending (R5)",
                                       early_closed));
    check(frames_checked == conversions - 1,
          $sformatf("%0d frames checked for %0d conversions (one aborted by reset)",
                    frames_checked, conversions));
    $display("conversions %0d, frames checked %0d, ring_en rises %0d, %s %0d clk cycles",
             conversions, frames_checked, rises, "shortest ring_en low time", min_off);
    $display("logic: failures = %0d checks = %0d", failures, checks);
    $finish;
  end

  // watchdog
  initial begin
    #50ms;
    $display("FAIL: watchdog");
    $display("logic: failures = %0d checks = %0d", failures + 1, checks + 1);
    $finish;
  end
endmodule
