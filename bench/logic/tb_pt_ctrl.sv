`timescale 1ns/1ps
// ------------------------------------------------------------------------------------------
// tb_pt_ctrl.sv   conversion control around the ring model
// ------------------------------------------------------------------------------------------
module tb_pt_ctrl #(
  parameter PARAMS = "model/params/typical.par"
);
  // ---- Constants ----
  localparam int  RING_OFF_MIN = 128;     // review case S2: ring_en low before each rise
  localparam int  SETTLE       = 128;     // review R15: a lap of a 1 MHz ring at 100 MHz
  localparam int  WIN_SHORT    = 256;
  localparam int  WIN_LONG     = 4096;
  localparam int  TIMEOUT      = 1024;
  localparam int  SCAN_EXTRA   = 8;       // scan_in bits checked behind the frame
  localparam real VDD_MIN      = 1.14;
  localparam real VDD_NOM      = 1.2;
  localparam real VDD_MAX      = 1.26;
  localparam real TEMP_MIN     = -40.0;
  localparam real TEMP_NOM     = 27.0;
  localparam real TEMP_MAX     = 125.0;
  localparam int  WRAP_STEPS   = 8;       // conversions around each wrap, 0.2 counts apart

  // ---- DUT and ring model ----
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, win_long = 1'b0, range_hi = 1'b0;
  logic scan_en = 1'b0, scan_in = 1'b0;
  real  vdd = VDD_NOM, temp_c = TEMP_NOM;
  wire  ring_en, range, busy, scan_out;
  wire  tclk_model, rclk_model, tclk, rclk;

  pt_analog_model #(.PARAMS(PARAMS)) model (
    .vdd(vdd), .temp_c(temp_c), .range(range), .en(ring_en),
    .tclk(tclk_model), .rclk(rclk_model));

  // The temperature ring's 1 MHz floor and the ring domain's 400 MHz lie outside what the
  // model gives over the operating range, so those cases switch tclk to a behavioural source.
  logic tclk_beh = 1'b0;
  bit   beh_on   = 1'b0;
  real  f_beh    = 1.0e6;

  assign tclk = beh_on ? tclk_beh : tclk_model;
  assign rclk = rclk_model;

  pt_ctrl dut (.clk(clk), .rst_n(rst_n), .start(start), .win_long(win_long),
               .range_hi(range_hi), .tclk(tclk), .rclk(rclk), .ring_en(ring_en),
               .range(range), .busy(busy), .scan_out(scan_out), .scan_en(scan_en),
               .scan_in(scan_in));

  // ---- Bookkeeping ----
  integer failures = 0, checks = 0;
  integer seed     = 20240601;
  string  case_name = "reset";

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL t=%0.3f us (%s): %s", $realtime / 1000.0, case_name, what);
    end
  endtask

  // ---- clk ----
  real clk_ns = 10.0;
  always #(clk_ns / 2.0) clk = ~clk;

  // ---- Behavioural temperature ring ----
  function automatic real rand_frac();
    return ($random(seed) & 32'hFFFF) / 65536.0;
  endfunction

  always begin : behavioural_ring
    real    half, t0;
    integer n;
    tclk_beh = 1'b0;
    wait (ring_en === 1'b1 && beh_on);
    half = 0.5e9 / f_beh;
    t0   = $realtime + 2.0 * half * rand_frac();
    n    = 0;
    while (ring_en === 1'b1) begin
      #(t0 + n * half - $realtime);
      if (ring_en === 1'b1) tclk_beh = ~tclk_beh;
      n = n + 1;
    end
    tclk_beh = 1'b0;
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
    rises     = rises + 1;
    on_cycles = 0;
    if (off_cycles < min_off) min_off = off_cycles;
    check(off_cycles >= RING_OFF_MIN,
          $sformatf("ring_en rise %0d after only %0d clk cycles low (min %0d)",
                    rises, off_cycles, RING_OFF_MIN));
  end

  // ---- Monitor: conversion records ----
  // Count modes: 0 = f * window within one edge, 1 = exactly 0, 2 = not judged. A ring whose
  // model frequency is zero or less is dead: count 0 and the time-out.
  integer exp_t_mode = 0, exp_r_mode = 0;
  bit     exp_timeout = 1'b0;
  bit     aborted = 1'b0;
  bit     cur_valid = 1'b0;
  bit     cur_range, cur_wl, cur_to;
  integer cur_t_mode, cur_r_mode, cur_len;
  real    cur_f_t, cur_f_r, cur_e_t, cur_e_r, cur_vdd, cur_temp;
  integer conversions = 0, frames_checked = 0, resets_mid_window = 0;
  bit     range_moved = 1'b0, point_moved = 1'b0;

  // busy rises on a clk edge that latches range and the window; read them 1 ns later, clear
  // of that edge's updates and of the model's response to the new range
  always @(posedge busy) begin
    #1;
    cur_valid   = 1'b1;
    cur_range   = range;
    cur_wl      = win_long;
    cur_len     = win_long ? WIN_LONG : WIN_SHORT;
    cur_f_t     = beh_on ? f_beh : model.rings.f_t_hz;
    cur_f_r     = model.rings.f_r_hz;
    cur_vdd     = vdd;
    cur_temp    = temp_c;
    cur_e_t     = cur_f_t * cur_len * clk_ns * 1e-9;
    cur_e_r     = cur_f_r * cur_len * clk_ns * 1e-9;
    cur_t_mode  = (cur_f_t > 0.0) ? exp_t_mode : 1;
    cur_r_mode  = (cur_f_r > 0.0) ? exp_r_mode : 1;
    cur_to      = exp_timeout || cur_f_t <= 0.0 || cur_f_r <= 0.0;
    aborted     = 1'b0;
    range_moved = 1'b0;
    point_moved = 1'b0;
    conversions = conversions + 1;
  end

  // range, supply and temperature steady while busy; ring_en only while busy
  always @(negedge clk) begin
    if (busy === 1'b1 && range !== cur_range) range_moved = 1'b1;
    if (busy === 1'b1 && (vdd != cur_vdd || temp_c != cur_temp)) point_moved = 1'b1;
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

  // 1 = must overflow, 0 = must not, 2 = either (within one edge of 65536)
  function automatic integer ovf_expect(input integer mode, input real e);
    if (mode != 0) return 0;
    if (e - 1.0 >= 65536.0) return 1;
    if (e + 1.0 < 65536.0) return 0;
    return 2;
  endfunction

  always @(negedge busy) begin : scan_check
    bit     c_range, c_wl, c_to;
    integer c_t_mode, c_r_mode, c_len, i, got_t, got_r, ov_t, ov_r, ov_exp;
    real    c_e_t, c_e_r, c_f_t, c_f_r, c_vdd, c_temp;
    bit [35:0] f;
    bit [SCAN_EXTRA-1:0] pat, behind;
    if (cur_valid && !aborted && busy === 1'b0) begin
      cur_valid = 1'b0;
      c_range  = cur_range;  c_wl     = cur_wl;     c_to  = cur_to;   c_len = cur_len;
      c_t_mode = cur_t_mode; c_r_mode = cur_r_mode; c_e_t = cur_e_t;  c_e_r = cur_e_r;
      c_f_t    = cur_f_t;    c_f_r    = cur_f_r;    c_vdd = cur_vdd;  c_temp = cur_temp;
      check(!range_moved, "range output moved while busy");
      check(!point_moved, "supply or temperature moved while busy");

      // ring_en's high time: settle + window + the drain (or the full time-out)
      check(on_cycles >= SETTLE + c_len && on_cycles <= SETTLE + c_len + TIMEOUT + 8,
            $sformatf("ring_en high for %0d clk cycles (window %0d)", on_cycles, c_len));
      if (c_to)
        check(on_cycles >= SETTLE + c_len + TIMEOUT,
              $sformatf("timed-out conversion ended after %0d cycles, before the time-out",
                        on_cycles));

      // scan_out is sampled half a cycle after each shifting edge (before the first one, it
      // shows the frame's MSB); scan_in is set for the next edge
      scanning = 1'b1;
      pat = SCAN_EXTRA'($random(seed));
      @(negedge clk);
      scan_en = 1'b1;
      for (i = 0; i < 36 + SCAN_EXTRA; i = i + 1) begin
        if (i < 36) f[35 - i] = scan_out;
        else        behind[SCAN_EXTRA - 1 - (i - 36)] = scan_out;
        scan_in = (i < SCAN_EXTRA) ? pat[SCAN_EXTRA - 1 - i] : 1'b0;
        if (i < 36 + SCAN_EXTRA - 1) @(negedge clk);
      end
      @(negedge clk);
      scan_en  = 1'b0;
      scan_in  = 1'b0;
      scanning = 1'b0;
      frames_checked = frames_checked + 1;

      got_t = f[35:20];
      got_r = f[19:4];
      $display({"frame %0d (%s, %0.4f V, %0.2f C, f_t %0.4f MHz, f_r %0.4f MHz): ",
                "count_t=%0d (expected %0.2f) count_r=%0d (expected %0.2f) ",
                "range=%0b win_long=%0b overflow=%0b timeout=%0b"},
               frames_checked, case_name, c_vdd, c_temp, c_f_t / 1e6, c_f_r / 1e6,
               got_t, c_e_t, got_r, c_e_r, f[3], f[2], f[1], f[0]);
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

  // ---- Operating points from the model's own equations ----
  function automatic real count_of(input bit temp_ring, input bit hi, input integer cycles,
                                   input real v, input real t);
    real f;
    f = temp_ring ? model.rings.temp_ring(v, t, hi) : model.rings.ref_ring(v, t);
    return f * cycles * clk_ns * 1e-9;
  endfunction

  // segments of the operating range: temperature at 1.2 V, supply at 27 C, both diagonals
  task automatic point_on(input integer seg, input real s, output real v, output real t);
    case (seg)
      0:       begin v = VDD_NOM;                          t = TEMP_MIN + s * (TEMP_MAX - TEMP_MIN); end
      1:       begin v = VDD_MIN + s * (VDD_MAX - VDD_MIN); t = TEMP_NOM;                            end
      2:       begin v = VDD_MIN + s * (VDD_MAX - VDD_MIN); t = TEMP_MIN + s * (TEMP_MAX - TEMP_MIN); end
      default: begin v = VDD_MIN + s * (VDD_MAX - VDD_MIN); t = TEMP_MAX - s * (TEMP_MAX - TEMP_MIN); end
    endcase
  endtask

  // The first segment whose counts pass a multiple of the modulus with a count to spare at
  // each end; the target is the multiple nearest the count at the segment's middle.
  task automatic find_wrap(input bit temp_ring, input bit hi, input integer cycles,
                           input integer modulus, output integer seg, output real target);
    real    v, t, c0, c1, cm, lo_c, hi_c;
    integer k, k_lo, k_hi;
    seg    = -1;
    target = 0.0;
    for (int g = 0; g < 4 && seg < 0; g++) begin
      point_on(g, 0.0, v, t);  c0 = count_of(temp_ring, hi, cycles, v, t);
      point_on(g, 1.0, v, t);  c1 = count_of(temp_ring, hi, cycles, v, t);
      point_on(g, 0.5, v, t);  cm = count_of(temp_ring, hi, cycles, v, t);
      lo_c = ((c0 < c1) ? c0 : c1) + 1.0;
      hi_c = ((c0 < c1) ? c1 : c0) - 1.0;
      k_lo = $rtoi($ceil(lo_c / modulus));
      k_hi = $rtoi($floor(hi_c / modulus));
      if (k_lo < 1) k_lo = 1;
      if (k_lo <= k_hi) begin
        k = $rtoi($floor(cm / modulus + 0.5));
        if (k < k_lo) k = k_lo;
        if (k > k_hi) k = k_hi;
        seg    = g;
        target = k * modulus;
      end
    end
  endtask

  // bisection along the segment for the point whose count is the target
  task automatic solve_point(input bit temp_ring, input bit hi, input integer cycles,
                       input integer seg, input real target, output real v, output real t,
                       output bit ok);
    real s_lo, s_hi, s, c_lo, c;
    s_lo = 0.0;
    s_hi = 1.0;
    point_on(seg, s_lo, v, t);
    c_lo = count_of(temp_ring, hi, cycles, v, t) - target;
    repeat (60) begin
      s = 0.5 * (s_lo + s_hi);
      point_on(seg, s, v, t);
      c = count_of(temp_ring, hi, cycles, v, t) - target;
      if ((c < 0.0) == (c_lo < 0.0)) begin
        s_lo = s;
        c_lo = c;
      end else begin
        s_hi = s;
      end
    end
    c  = count_of(temp_ring, hi, cycles, v, t) - target;
    ok = c > -0.01 && c < 0.01;
  endtask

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
    case_name = what;
    @(negedge clk);
    range_hi = rh;
    win_long = wl;
    start    = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check(busy === 1'b1, $sformatf("%s: start not accepted", what));
    wait_idle(RING_OFF_MIN + 8 + SETTLE + WIN_LONG + TIMEOUT + 100, what);
  endtask

  // the clk half period is kept to whole picoseconds, the bench's resolution, so that the
  // window the counts are expected over is the window simulated
  task automatic set_clk(input real period_ns);
    @(negedge clk);
    clk_ns = 2.0 * $rtoi(period_ns * 500.0 + 0.5) / 1000.0;
    repeat (2) @(negedge clk);
  endtask

  task automatic set_point(input real v, input real t);
    vdd    = v;
    temp_c = t;
  endtask

  // ---- Cases ----
  task automatic back_to_back();
    bit [1:0] seq [0:4];
    $display("-- back-to-back, start held high");
    case_name = "back-to-back";
    set_point(VDD_NOM, TEMP_NOM);
    seq[0] = 2'b00; seq[1] = 2'b10; seq[2] = 2'b01; seq[3] = 2'b11; seq[4] = 2'b00;
    @(negedge clk);
    {range_hi, win_long} = seq[0];
    start = 1'b1;
    for (int k = 1; k <= 4; k++) begin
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
  endtask

  task automatic start_while_busy();
    $display("-- start while busy");
    case_name = "start while busy";
    @(negedge clk);
    range_hi = 1'b1; win_long = 1'b0; start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (300) @(negedge clk);
    range_hi = 1'b0; win_long = 1'b1; start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait_idle(5000, "start while busy");
    repeat (10) @(negedge clk);
    check(busy === 1'b0, "start during busy queued another conversion");
  endtask

  task automatic operating_corners();
    $display("-- corners of the operating range");
    for (int k = 0; k < 4; k++) begin
      set_point((k % 2) ? VDD_MAX : VDD_MIN, (k / 2) ? TEMP_MAX : TEMP_MIN);
      convert(1'b0, 1'b0, "corner, low range");
      convert(1'b1, 1'b0, "corner, high range");
    end
    set_point(VDD_MAX, TEMP_MAX);
    convert(1'b1, 1'b1, "corner, high range, long window");
    set_point(VDD_NOM, TEMP_NOM);
  endtask

  // Conversions whose model count steps through -0.8 to +0.6 around a stage's wrap: with the
  // ring's phase fixed by ring_en, one of them closes its window on the wrap itself.
  task automatic window_at_wrap(input bit temp_ring, input bit hi, input bit wl,
                                input integer modulus, input string what);
    integer seg, cycles;
    real    target, v, t;
    bit     ok;
    cycles = wl ? WIN_LONG : WIN_SHORT;
    find_wrap(temp_ring, hi, cycles, modulus, seg, target);
    check(seg >= 0, $sformatf("%s: no multiple of %0d within the operating range", what,
                              modulus));
    if (seg >= 0) begin
      $display("%s: count %0.0f on segment %0d", what, target, seg);
      for (int k = 0; k < WRAP_STEPS; k++) begin
        solve_point(temp_ring, hi, cycles, seg, target + (k - 4) * 0.2, v, t, ok);
        check(ok, $sformatf("%s: no operating point for count %0.1f", what,
                            target + (k - 4) * 0.2));
        set_point(v, t);
        convert(hi, wl, what);
      end
    end
    set_point(VDD_NOM, TEMP_NOM);
  endtask

  task automatic windows_at_wraps();
    $display("-- window closing at a carry (R5)");
    wrap_hits_t = 0; wrap_hits_r = 0; wrap1_hits_t = 0; wrap1_hits_r = 0;
    window_at_wrap(1'b1, 1'b0, 1'b0, 16,   "temperature ring, low-stage wrap");
    window_at_wrap(1'b0, 1'b0, 1'b0, 16,   "reference ring, low-stage wrap");
    window_at_wrap(1'b1, 1'b1, 1'b1, 1024, "temperature ring, middle-stage wrap");
    window_at_wrap(1'b0, 1'b0, 1'b1, 1024, "reference ring, middle-stage wrap");
    $display("carries landing after the window closed: low stage t %0d r %0d, %s %0d r %0d",
             wrap_hits_t, wrap_hits_r, "middle stage t", wrap1_hits_t, wrap1_hits_r);
    check(wrap_hits_t > 0 && wrap_hits_r > 0,
          "no conversion closed its window at a low-stage wrap in both domains");
    check(wrap1_hits_t > 0 && wrap1_hits_r > 0,
          "no conversion closed its window at a middle-stage wrap in both domains");
  endtask

  task automatic behavioural_rings();
    $display("-- behavioural temperature ring: 1.0 and 1.5 MHz, 400 MHz");
    beh_on = 1'b1;
    f_beh  = 1.5e6;
    convert(1'b0, 1'b0, "behavioural 1.5 MHz");
    f_beh  = 1.0e6;
    convert(1'b0, 1'b0, "behavioural 1.0 MHz");
    f_beh  = 400.0e6;
    convert(1'b1, 1'b1, "behavioural 400 MHz, long window");
    beh_on = 1'b0;
    convert(1'b0, 1'b0, "model after the behavioural ring");
  endtask

  // the supply with no edge from either ring: searched down from the operating range
  task automatic dead_rings();
    real v;
    $display("-- dead rings");
    force tclk_model = 1'b0;
    exp_t_mode = 1; exp_timeout = 1'b1;
    convert(1'b0, 1'b0, "temperature ring held low");
    release tclk_model;
    exp_t_mode = 0;
    force rclk_model = 1'b0;
    exp_r_mode = 1;
    convert(1'b1, 1'b0, "reference ring held low");
    release rclk_model;
    exp_r_mode = 0; exp_timeout = 1'b0;

    v = VDD_MIN;
    while (v > 0.0 && (model.rings.temp_ring(v, TEMP_NOM, 1'b0) > 0.0 ||
                       model.rings.temp_ring(v, TEMP_NOM, 1'b1) > 0.0 ||
                       model.rings.ref_ring(v, TEMP_NOM) > 0.0))
      v = v - 0.01;
    check(v > 0.0, "the model gives edges down to 0 V");
    $display("both rings without an edge at %0.2f V", v);
    set_point(v, TEMP_NOM);
    convert(1'b0, 1'b0, "supply with no ring edge");
    convert(1'b1, 1'b1, "supply with no ring edge, long window");
    set_point(VDD_NOM, TEMP_NOM);
    convert(1'b0, 1'b0, "after dead rings");
  endtask

  // a ring that stops in mid-window: its window flops stay high until the next clear
  task automatic ring_stopping();
    $display("-- ring stopping in mid-window");
    case_name = "temperature ring stopping in mid-window";
    exp_t_mode = 2; exp_timeout = 1'b1;
    @(negedge clk);
    range_hi = 1'b1; win_long = 1'b0; start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(posedge ring_en);
    repeat (SETTLE + 100) @(negedge clk);
    force tclk_model = 1'b0;
    wait_idle(SETTLE + WIN_SHORT + TIMEOUT + 100, "ring stopped in mid-window");
    release tclk_model;
    exp_t_mode = 0; exp_timeout = 1'b0;
    convert(1'b1, 1'b0, "after a ring stopped in mid-window");
  endtask

  // review case R4: reset in mid-window, then clean conversions
  task automatic reset_mid_window();
    $display("-- reset in mid-window");
    case_name = "reset in mid-window";
    @(negedge clk);
    range_hi = 1'b1; win_long = 1'b1; start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(posedge ring_en);
    repeat (SETTLE + 1000) @(negedge clk);
    check(dut.u_cnt_t.win_q === 1'b1 && dut.u_cnt_r.win_q === 1'b1,
          "ring-domain windows not open in mid-window");
    #(0.37 * clk_ns);
    rst_n = 1'b0;
    resets_mid_window = resets_mid_window + 1;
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
  endtask

  task automatic run_pass(input real period_ns);
    set_clk(period_ns);
    $display("== clk %0.1f MHz", 1.0e3 / clk_ns);
    back_to_back();
    start_while_busy();
    operating_corners();
    windows_at_wraps();
    behavioural_rings();
    dead_rings();
    ring_stopping();
    reset_mid_window();
  endtask

  // The slow clk is set from the model's fastest high-range point, so that the long window
  // passes 65535 counts whatever the fitted parameters.
  task automatic overflow_at_slow_clk(input real period_ns);
    real f_t, f_r, f_max;
    $display("== slow clk: overflow at the long window");
    set_point(VDD_MAX, TEMP_MAX);
    f_t   = model.rings.temp_ring(vdd, temp_c, 1'b1);
    f_r   = model.rings.ref_ring(vdd, temp_c);
    f_max = (f_t > f_r) ? f_t : f_r;
    set_clk(65530.0e9 / (WIN_LONG * f_max));
    $display("clk %0.4f MHz: faster ring counts 65530", 1.0e3 / clk_ns);
    convert(1'b1, 1'b1, "faster ring just below 65535");
    set_clk(81920.0e9 / (WIN_LONG * f_t));
    $display("clk %0.4f MHz: temperature ring counts 81920", 1.0e3 / clk_ns);
    convert(1'b1, 1'b1, "temperature ring past 65535");
    set_clk(81920.0e9 / (WIN_LONG * f_r));
    $display("clk %0.4f MHz: reference ring counts 81920", 1.0e3 / clk_ns);
    convert(1'b0, 1'b1, "reference ring past 65535, low range");
    set_clk(period_ns);
    set_point(VDD_NOM, TEMP_NOM);
    convert(1'b1, 1'b0, "after overflow");
  endtask

  // ---- Sequence ----
  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("tb_pt_ctrl.vcd");
      $dumpvars(0, tb_pt_ctrl);
    end
    check(dut.RING_OFF_MIN == RING_OFF_MIN, "pt_ctrl's RING_OFF_MIN is not 128");
    check(dut.SETTLE_CYCLES == SETTLE, "pt_ctrl's SETTLE_CYCLES is not 128");

    // reset, then all outputs known
    repeat (5) @(negedge clk);
    check(outputs_known(), "unknown output during reset");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(outputs_known(), "unknown output after reset");
    check(busy === 1'b0 && ring_en === 1'b0, "busy or ring_en high after reset");
    $display("model at %0.2f V, %0.1f C: f_t %0.3f MHz low, %0.3f MHz high, f_r %0.3f MHz",
             vdd, temp_c, model.rings.temp_ring(vdd, temp_c, 1'b0) / 1e6,
             model.rings.temp_ring(vdd, temp_c, 1'b1) / 1e6,
             model.rings.ref_ring(vdd, temp_c) / 1e6);

    run_pass(10.0);
    run_pass(20.0);
    overflow_at_slow_clk(20.0);

    // summary
    repeat (20) @(negedge clk);
    check(early_closed == 0, $sformatf("%0d ring edges with ack low and a carry pending (R5)",
                                       early_closed));
    check(frames_checked == conversions - resets_mid_window,
          $sformatf("%0d frames checked for %0d conversions, %0d of them cut by reset",
                    frames_checked, conversions, resets_mid_window));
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
