`timescale 1ns/1ps
// ------------------------------------------------------------------------------------------
// tb_pt_ctrl.sv   a chain of probes around the ring model
// ------------------------------------------------------------------------------------------
module tb_pt_ctrl #(
  parameter PARAMS  = "model/params/typical.par",
  parameter N_HEADS = 1     // 1: pt_probe; more: pt_ctrl with its heads, wired as a chain
);
  // ---- Constants ----
  localparam int  RING_OFF_MIN = 128;     // review case S2: ring_en low before each rise
  localparam int  SETTLE       = 128;     // review R15: a lap of a 1 MHz ring at 100 MHz
  localparam int  WIN_SHORT    = 256;
  localparam int  WIN_LONG     = 4096;
  localparam int  TIMEOUT      = 1024;
  localparam int  FRAME_BITS   = 36;
  localparam int  CHAIN_BITS   = FRAME_BITS * N_HEADS;
  localparam int  SCAN_EXTRA   = 8;       // scan_in bits checked behind the frames
  localparam real VDD_MIN      = 1.14;
  localparam real VDD_NOM      = 1.2;
  localparam real VDD_MAX      = 1.26;
  localparam real TEMP_MIN     = -40.0;
  localparam real TEMP_NOM     = 27.0;
  localparam real TEMP_MAX     = 125.0;
  localparam int  WRAP_STEPS   = 8;       // conversions around each wrap, 0.2 counts apart
  localparam int  DEAD_T_HEAD  = N_HEADS / 2;
  localparam int  DEAD_R_HEAD  = (N_HEADS - 1) / 2;

  // ---- Host ----
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, win_long = 1'b0, range_hi = 1'b0;
  logic scan_en = 1'b0, scan_in = 1'b0, bias_on = 1'b0;

  // ---- Chain ----
  wire  ring_en, bias_en, range, busy, scan_out;
  wire  win_len, clear_n, window, load;
  wire  [N_HEADS-1:0]    clk_h, tclk, rclk, done_out, scan_next;
  wire  [CHAIN_BITS-1:0] frames;          // head k's frame in bits 36 k + 35 down to 36 k
  wire  [N_HEADS-1:0]    win_q_t, win_q_r, meta_t, meta_r, ack_t, ack_r;
  wire  [N_HEADS-1:0]    cy0_t, cy1_t, cy0_r, cy1_r;
  wire  [31:0]           dut_ring_off_min, dut_settle;
  wire  [31:0]           wake_cycles;     // pt_ctrl's WAKE_CYCLES, the bench's only source
  wire                   clk_ctrl;        // pt_ctrl's own clk

  // ---- Heads' operating points and clocks ----
  real    vdd_h     [0:N_HEADS-1];
  real    temp_h    [0:N_HEADS-1];
  real    f_t_now   [0:N_HEADS-1];
  real    f_r_now   [0:N_HEADS-1];
  integer skew_ps   [0:N_HEADS-1];        // each head's clk, a delayed copy of the host's
  logic   [N_HEADS-1:0] dead_t = '0, dead_r = '0;

  initial begin
    for (int k = 0; k < N_HEADS; k++) begin
      vdd_h[k]   = VDD_NOM;
      temp_h[k]  = TEMP_NOM;
      skew_ps[k] = 0;
    end
  end

  // The temperature ring's 1 MHz floor and the ring domain's 400 MHz lie outside what the
  // model gives over the operating range, so those cases switch head 0's tclk to a
  // behavioural source.
  logic tclk_beh = 1'b0;
  bit   beh_on   = 1'b0;
  real  f_beh    = 1.0e6;

  for (genvar k = 0; k < N_HEADS; k++) begin : head
    wire  tclk_model, rclk_model;
    logic clk_late = 1'b0;

    pt_analog_model #(.PARAMS(PARAMS)) model (
      .vdd(vdd_h[k]), .temp_c(temp_h[k]), .range(range), .en(ring_en), .bias_en(bias_en),
      .tclk(tclk_model), .rclk(rclk_model));

    always @(model.f_t_hz, model.f_r_hz) begin
      f_t_now[k] = model.f_t_hz;
      f_r_now[k] = model.f_r_hz;
    end

    if (k == 0) begin : beh
      assign tclk[k] = dead_t[k] ? 1'b0 : beh_on ? tclk_beh : tclk_model;
    end else begin : beh
      assign tclk[k] = dead_t[k] ? 1'b0 : tclk_model;
    end
    assign rclk[k] = dead_r[k] ? 1'b0 : rclk_model;

    always @(clk) clk_late <= #(skew_ps[k] / 1000.0) clk;
    assign clk_h[k] = (skew_ps[k] == 0) ? clk : clk_late;

    // bias_en reaches this head's model: asleep while it is low, awake when ring_en rises
    bit awake_wrong = 1'b0;

    always @(negedge clk_ctrl) begin
      if (bias_en === 1'b0 && model.awake !== 1'b0 && !awake_wrong)
        check(1'b0, $sformatf("head %0d's model awake with bias_en low", k));
      awake_wrong = (bias_en === 1'b0 && model.awake !== 1'b0);
    end

    always @(posedge ring_en)
      check(model.awake === 1'b1, $sformatf("head %0d's model asleep at ring_en's rise", k));
  end

  // ---- DUT ----
  if (N_HEADS == 1) begin : chain
    pt_probe dut (.clk(clk_h[0]), .rst_n(rst_n), .start(start), .win_long(win_long),
                  .range_hi(range_hi), .bias_on(bias_on), .tclk(tclk[0]), .rclk(rclk[0]),
                  .ring_en(ring_en), .bias_en(bias_en), .range(range), .busy(busy),
                  .scan_out(scan_out), .scan_en(scan_en), .scan_in(scan_in));

    assign win_len          = dut.win_len;
    assign clear_n          = dut.clear_n;
    assign window           = dut.window;
    assign load             = dut.load;
    assign done_out         = dut.done;
    assign scan_next        = dut.scan_next;
    assign dut_ring_off_min = dut.u_ctrl.RING_OFF_MIN;
    assign dut_settle       = dut.u_ctrl.SETTLE_CYCLES;
    assign wake_cycles      = dut.u_ctrl.WAKE_CYCLES;
    assign clk_ctrl         = clk_h[0];

    assign frames  = dut.u_head.frame;
    assign win_q_t = dut.u_head.u_cnt_t.win_q;
    assign win_q_r = dut.u_head.u_cnt_r.win_q;
    assign meta_t  = dut.u_head.u_cnt_t.u_win_sync.meta;
    assign meta_r  = dut.u_head.u_cnt_r.u_win_sync.meta;
    assign ack_t   = dut.u_head.u_cnt_t.ack;
    assign ack_r   = dut.u_head.u_cnt_r.ack;
    assign cy0_t   = dut.u_head.u_cnt_t.cy0;
    assign cy0_r   = dut.u_head.u_cnt_r.cy0;
    assign cy1_t   = dut.u_head.u_cnt_t.cy1;
    assign cy1_r   = dut.u_head.u_cnt_r.cy1;
  end else begin : chain
    wire [N_HEADS:0]   done_link, scan_link;
    wire [N_HEADS-1:0] head_scan_out;

    // pt_ctrl on the host's clk; head 0 takes scan_in and its done_in is tied high
    assign done_link[0] = 1'b1;
    assign scan_link[0] = scan_in;

    pt_ctrl u_ctrl (.clk(clk), .rst_n(rst_n), .start(start), .win_long(win_long),
                    .range_hi(range_hi), .bias_on(bias_on), .done(done_link[N_HEADS]),
                    .ring_en(ring_en), .bias_en(bias_en), .range(range), .win_len(win_len),
                    .busy(busy), .clear_n(clear_n), .window(window), .load(load));

    for (genvar k = 0; k < N_HEADS; k++) begin : node
      pt_head u_head (.clk(clk_h[k]), .rst_n(rst_n), .tclk(tclk[k]), .rclk(rclk[k]),
                      .clear_n(clear_n), .window(window), .load(load), .range(range),
                      .win_len(win_len), .done_in(done_link[k]), .done_out(done_link[k+1]),
                      .scan_en(scan_en), .scan_in(scan_link[k]),
                      .scan_out(head_scan_out[k]), .scan_next(scan_link[k+1]));

      assign done_out[k]  = done_link[k+1];
      assign scan_next[k] = scan_link[k+1];
      assign win_q_t[k]   = u_head.u_cnt_t.win_q;
      assign win_q_r[k]   = u_head.u_cnt_r.win_q;
      assign meta_t[k]    = u_head.u_cnt_t.u_win_sync.meta;
      assign meta_r[k]    = u_head.u_cnt_r.u_win_sync.meta;
      assign ack_t[k]     = u_head.u_cnt_t.ack;
      assign ack_r[k]     = u_head.u_cnt_r.ack;
      assign cy0_t[k]     = u_head.u_cnt_t.cy0;
      assign cy0_r[k]     = u_head.u_cnt_r.cy0;
      assign cy1_t[k]     = u_head.u_cnt_t.cy1;
      assign cy1_r[k]     = u_head.u_cnt_r.cy1;
      assign frames[FRAME_BITS*k +: FRAME_BITS] = u_head.frame;
    end

    assign scan_out         = head_scan_out[N_HEADS-1];
    assign dut_ring_off_min = u_ctrl.RING_OFF_MIN;
    assign dut_settle       = u_ctrl.SETTLE_CYCLES;
    assign wake_cycles      = u_ctrl.WAKE_CYCLES;
    assign clk_ctrl         = clk;
  end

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

  // ---- Model alone, for its bias wake ----
  logic   wm_en = 1'b0, wm_bias = 1'b0;
  real    wm_vdd = VDD_NOM, wm_temp = TEMP_NOM;
  wire    wm_tclk, wm_rclk;
  integer wm_t_edges = 0, wm_r_edges = 0;
  real    wm_t_first = -1.0, wm_r_first = -1.0;

  pt_analog_model #(.PARAMS(PARAMS)) wake_model (
    .vdd(wm_vdd), .temp_c(wm_temp), .range(1'b0), .en(wm_en), .bias_en(wm_bias),
    .tclk(wm_tclk), .rclk(wm_rclk));

  always @(posedge wm_tclk) begin
    if (wm_t_edges == 0) wm_t_first = $realtime;
    wm_t_edges = wm_t_edges + 1;
  end

  always @(posedge wm_rclk) begin
    if (wm_r_edges == 0) wm_r_first = $realtime;
    wm_r_edges = wm_r_edges + 1;
  end

  // ---- Host's sampling point ----
  // The host's flop takes the value held up to its clk edge: a change in the edge's own time
  // step is taken as coming after it, because no output follows its own clock edge at once.
  real  out_time = -1.0, latch_time = -1.0;
  logic out_held, out_now, latch_held, latch_now;

  always @(scan_out) begin
    if ($realtime != out_time) out_held = out_now;
    out_now  = scan_out;
    out_time = $realtime;
  end

  always @(scan_next[N_HEADS-1]) begin
    if ($realtime != latch_time) latch_held = latch_now;
    latch_now  = scan_next[N_HEADS-1];
    latch_time = $realtime;
  end

  function automatic logic sample_out();
    return ($realtime == out_time) ? out_held : out_now;
  endfunction

  function automatic logic sample_latch();
    return ($realtime == latch_time) ? latch_held : latch_now;
  endfunction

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

  // ---- Monitor: bias_en, edge by edge on pt_ctrl's clk ----
  // Each rising edge is read before its own updates. ring_en's low time is counted as
  // pt_ctrl counts it, from its fall or from reset release; bias_en's and busy's high times
  // from their rise. Each event's edge is kept for the cases.
  integer ctrl_edges   = 0;
  integer rst_edges    = 0;    // edges with rst_n high since it was low, up to 3
  integer off_edges    = 0;    // edges with ring_en low
  integer bias_edges   = 0;    // edges with bias_en high since its rise
  integer busy_edges   = 0;    // edges with busy high since its rise
  integer bias_rise_at = -1, bias_fall_at = -1, busy_rise_at = -1;
  integer ring_rise_at = -1, ring_fall_at = -1;
  integer bias_falls   = 0;
  logic   bias_expected = 1'b0;
  bit     bias_wrong    = 1'b0;

  // pt_ctrl's reset synchroniser lets its flops go on the third edge after rst_n's release
  always @(posedge clk_ctrl) begin
    ctrl_edges = ctrl_edges + 1;
    if (rst_n !== 1'b1)     rst_edges = 0;
    else if (rst_edges < 3) rst_edges = rst_edges + 1;
    if (rst_edges < 3 || ring_en === 1'b1) off_edges = 0;
    else                                   off_edges = off_edges + 1;
    if (bias_en === 1'b1) bias_edges = bias_edges + 1;
    if (busy === 1'b1)    busy_edges = busy_edges + 1;

    // bias rule: raised by bias_on, busy or a start; dropped once ring_en's low time is over
    if (rst_edges < 3)                                             bias_expected = 1'b0;
    else if (bias_on === 1'b1 || busy === 1'b1 || start === 1'b1) bias_expected = 1'b1;
    else if (off_edges >= RING_OFF_MIN)                           bias_expected = 1'b0;
    else                                                           bias_expected = bias_en;
  end

  // a wrong bias_en is reported where it starts, and counted once for each run of edges
  always @(negedge clk_ctrl) begin
    if (rst_n !== 1'b1) bias_expected = 1'b0;
    if (bias_en !== bias_expected && !bias_wrong)
      check(1'b0, $sformatf("bias_en %b, expected %b (bias_on %b, busy %b, ring_en low %0d %s)",
                            bias_en, bias_expected, bias_on, busy, off_edges, "edges"));
    bias_wrong = (bias_en !== bias_expected);
    if (ring_en === 1'b1 && bias_en !== 1'b1) check(1'b0, "ring_en high while bias_en is low");
  end

  always @(posedge bias_en) begin
    bias_edges   = 0;
    bias_rise_at = ctrl_edges;
  end

  always @(negedge bias_en) begin
    bias_fall_at = ctrl_edges;
    if (rst_n === 1'b1) begin
      bias_falls = bias_falls + 1;
      check(busy !== 1'b1 && bias_on !== 1'b1 && off_edges >= RING_OFF_MIN,
            $sformatf("bias_en fell with busy %b, bias_on %b, ring_en low %0d edges", busy,
                      bias_on, off_edges));
    end
  end

  always @(posedge busy) begin
    busy_edges   = 0;
    busy_rise_at = ctrl_edges;
  end

  always @(negedge ring_en) ring_fall_at = ctrl_edges;

  // ring_en rises two edges after the last of its waits: the start, ring_en's low time and
  // the wake, so it neither comes early nor waits for a wait already over
  always @(posedge ring_en) begin
    ring_rise_at = ctrl_edges;
    check(bias_en === 1'b1 && bias_edges >= wake_cycles,
          $sformatf("ring_en rose %0d edges after bias_en (wake %0d)", bias_edges, wake_cycles));
    check(busy_edges == 2 || off_edges == RING_OFF_MIN + 2 || bias_edges == wake_cycles + 2,
          $sformatf("ring_en rose late: %0d edges after busy, %0d after ring_en fell, %0d %s",
                    busy_edges, off_edges, bias_edges, "after bias_en rose"));
  end

  // ---- Monitor: conversion records ----
  // Count modes: 0 = f * window within one edge, 1 = exactly 0, 2 = not judged. A ring whose
  // model frequency is zero or less is dead: count 0 and the time-out.
  integer exp_t_mode  [0:N_HEADS-1];
  integer exp_r_mode  [0:N_HEADS-1];
  bit     exp_timeout [0:N_HEADS-1];

  initial begin
    for (int k = 0; k < N_HEADS; k++) begin
      exp_t_mode[k]  = 0;
      exp_r_mode[k]  = 0;
      exp_timeout[k] = 1'b0;
    end
  end

  task automatic expect_clean();
    for (int k = 0; k < N_HEADS; k++) begin
      exp_t_mode[k]  = 0;
      exp_r_mode[k]  = 0;
      exp_timeout[k] = 1'b0;
    end
  endtask

  bit     aborted = 1'b0;
  bit     cur_valid = 1'b0;
  bit     cur_range, cur_wl;
  integer cur_len;
  bit     cur_to     [0:N_HEADS-1];
  integer cur_t_mode [0:N_HEADS-1];
  integer cur_r_mode [0:N_HEADS-1];
  real    cur_f_t    [0:N_HEADS-1];
  real    cur_f_r    [0:N_HEADS-1];
  real    cur_e_t    [0:N_HEADS-1];
  real    cur_e_r    [0:N_HEADS-1];
  real    cur_vdd    [0:N_HEADS-1];
  real    cur_temp   [0:N_HEADS-1];
  integer conversions = 0, frames_checked = 0, cut_by_reset = 0, reads_by_case = 0;
  bit     range_moved = 1'b0, point_moved = 1'b0;

  // busy rises on a clk edge that latches range and the window; read them 1 ns later, clear
  // of that edge's updates and of the models' response to the new range
  always @(posedge busy) begin
    #1;
    cur_valid = 1'b1;
    cur_range = range;
    cur_wl    = win_long;
    cur_len   = win_long ? WIN_LONG : WIN_SHORT;
    for (int k = 0; k < N_HEADS; k++) begin
      cur_f_t[k]    = (beh_on && k == 0) ? f_beh : f_t_now[k];
      cur_f_r[k]    = f_r_now[k];
      cur_vdd[k]    = vdd_h[k];
      cur_temp[k]   = temp_h[k];
      cur_e_t[k]    = cur_f_t[k] * cur_len * clk_ns * 1e-9;
      cur_e_r[k]    = cur_f_r[k] * cur_len * clk_ns * 1e-9;
      cur_t_mode[k] = (cur_f_t[k] > 0.0) ? exp_t_mode[k] : 1;
      cur_r_mode[k] = (cur_f_r[k] > 0.0) ? exp_r_mode[k] : 1;
      cur_to[k]     = exp_timeout[k] || cur_f_t[k] <= 0.0 || cur_f_r[k] <= 0.0;
    end
    aborted     = 1'b0;
    range_moved = 1'b0;
    point_moved = 1'b0;
    conversions = conversions + 1;
  end

  // range, supplies and temperatures steady while busy; ring_en only while busy
  always @(negedge clk) begin
    if (busy === 1'b1 && range !== cur_range) range_moved = 1'b1;
    if (busy === 1'b1)
      for (int k = 0; k < N_HEADS; k++)
        if (vdd_h[k] != cur_vdd[k] || temp_h[k] != cur_temp[k]) point_moved = 1'b1;
    if (ring_en === 1'b1 && busy !== 1'b1) check(1'b0, "ring_en high while busy is low");
  end

  always @(negedge rst_n) aborted = 1'b1;

  // ---- Chain read ----
  // scan_out is sampled at each falling clk edge, half a cycle after each shifting edge
  // (before the first one, it shows the last head's frame MSB); scan_in is set for the next
  // edge. Every bit read must be the bit loaded, and the pattern driven on scan_in must follow
  // the chain's frames. Each bit is sampled at the host's falling edge and again at the last
  // head's, and the last head's lock-up latch is sampled at the same points: a chain whose
  // scan_out came through it would have read those bits.
  localparam int STREAM_BITS = CHAIN_BITS + SCAN_EXTRA;

  bit     scanning = 1'b0;
  integer latch_misreads [0:1] = '{0, 0};   // at the host's falling edge, at the last head's

  task automatic read_chain(output bit [CHAIN_BITS-1:0] got);
    bit [STREAM_BITS-1:0] expected, out_at [0:1], latch_at [0:1];
    bit [CHAIN_BITS-1:0]  loaded;
    bit [SCAN_EXTRA-1:0]  pat;
    integer bad [0:1];
    scanning = 1'b1;
    pat = SCAN_EXTRA'($random(seed));
    @(negedge clk);
    loaded  = frames;
    scan_en = 1'b1;
    for (int i = 0; i < STREAM_BITS; i++) begin
      out_at[0][STREAM_BITS - 1 - i]   = sample_out();
      latch_at[0][STREAM_BITS - 1 - i] = sample_latch();
      scan_in = (i < SCAN_EXTRA) ? pat[SCAN_EXTRA - 1 - i] : 1'b0;
      if (skew_ps[N_HEADS-1] != 0) @(negedge clk_h[N_HEADS-1]);
      out_at[1][STREAM_BITS - 1 - i]   = sample_out();
      latch_at[1][STREAM_BITS - 1 - i] = sample_latch();
      if (i < STREAM_BITS - 1) @(negedge clk);
    end
    @(negedge clk);
    scan_en  = 1'b0;
    scan_in  = 1'b0;
    scanning = 1'b0;

    expected = {loaded, pat};
    got      = out_at[0][STREAM_BITS-1 -: CHAIN_BITS];
    for (int p = 0; p < 2; p++) begin
      bad[p] = 0;
      for (int i = 0; i < STREAM_BITS; i++) begin
        if (out_at[p][i] !== expected[i]) bad[p] = bad[p] + 1;
        if (latch_at[p][i] !== expected[i]) latch_misreads[p] = latch_misreads[p] + 1;
      end
    end
    check(got === loaded, "bits read at the host's falling edge differ from the frames loaded");
    check(out_at[0][SCAN_EXTRA-1:0] === pat,
          $sformatf("scan_in behind the frames: got %b, drove %b", out_at[0][SCAN_EXTRA-1:0],
                    pat));
    check(bad[0] == 0 && bad[1] == 0,
          $sformatf("%0d and %0d of %0d bits misread at the host's and the last head's %s",
                    bad[0], bad[1], STREAM_BITS, "falling edge"));
  endtask

  // ---- Frame check, started when busy falls ----
  bit     c_range, c_wl, c_to_any;
  integer c_len;
  bit     c_to     [0:N_HEADS-1];
  integer c_t_mode [0:N_HEADS-1];
  integer c_r_mode [0:N_HEADS-1];
  real    c_f_t    [0:N_HEADS-1];
  real    c_f_r    [0:N_HEADS-1];
  real    c_e_t    [0:N_HEADS-1];
  real    c_e_r    [0:N_HEADS-1];
  real    c_vdd    [0:N_HEADS-1];
  real    c_temp   [0:N_HEADS-1];
  bit     read_by_case = 1'b0;   // the case reads this conversion's chain itself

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

  task automatic check_frame(input integer k, input bit [FRAME_BITS-1:0] f);
    integer got_t, got_r, ov_t, ov_r, ov_exp;
    string  what;
    got_t = f[35:20];
    got_r = f[19:4];
    what  = $sformatf("head %0d", k);
    $display({"frame %0d head %0d (%s, %0.4f V, %0.2f C, f_t %0.4f MHz, f_r %0.4f MHz): ",
              "count_t=%0d (expected %0.2f) count_r=%0d (expected %0.2f) ",
              "range=%0b win_long=%0b overflow=%0b timeout=%0b"},
             frames_checked, k, case_name, c_vdd[k], c_temp[k], c_f_t[k] / 1e6,
             c_f_r[k] / 1e6, got_t, c_e_t[k], got_r, c_e_r[k], f[3], f[2], f[1], f[0]);
    check_count({what, " count_t"}, c_t_mode[k], c_e_t[k], got_t);
    check_count({what, " count_r"}, c_r_mode[k], c_e_r[k], got_r);
    check(f[3] == c_range, $sformatf("%s: frame range bit %0b, latched %0b", what, f[3],
                                     c_range));
    check(f[2] == c_wl, $sformatf("%s: frame win_long bit %0b, latched %0b", what, f[2], c_wl));
    check(f[0] == c_to[k], $sformatf("%s: frame timeout bit %0b, expected %0b", what, f[0],
                                     c_to[k]));
    ov_t = ovf_expect(c_t_mode[k], c_e_t[k]);
    ov_r = ovf_expect(c_r_mode[k], c_e_r[k]);
    if (ov_t == 1 || ov_r == 1)      ov_exp = 1;
    else if (ov_t == 2 || ov_r == 2) ov_exp = 2;
    else                             ov_exp = 0;
    if (ov_exp != 2)
      check(f[1] == ov_exp[0], $sformatf("%s: frame overflow bit %0b, expected %0d", what,
                                         f[1], ov_exp));
    else
      check(f[1] == 1'b0 || got_t == 65535 || got_r == 65535,
            $sformatf("%s: overflow bit set without a saturated count", what));
  endtask

  always @(negedge busy) begin : scan_check
    bit [CHAIN_BITS-1:0] got;
    if (cur_valid && !aborted && busy === 1'b0 && read_by_case) begin
      cur_valid     = 1'b0;
      reads_by_case = reads_by_case + 1;
    end else if (cur_valid && !aborted && busy === 1'b0) begin
      cur_valid = 1'b0;
      c_range   = cur_range;
      c_wl      = cur_wl;
      c_len     = cur_len;
      c_to_any  = 1'b0;
      for (int k = 0; k < N_HEADS; k++) begin
        c_to[k]     = cur_to[k];
        c_t_mode[k] = cur_t_mode[k];
        c_r_mode[k] = cur_r_mode[k];
        c_f_t[k]    = cur_f_t[k];
        c_f_r[k]    = cur_f_r[k];
        c_e_t[k]    = cur_e_t[k];
        c_e_r[k]    = cur_e_r[k];
        c_vdd[k]    = cur_vdd[k];
        c_temp[k]   = cur_temp[k];
        c_to_any    = c_to_any | cur_to[k];
      end
      check(!range_moved, "range output moved while busy");
      check(!point_moved, "supply or temperature moved while busy");

      // ring_en's high time: settle + window + the drain (or the full time-out)
      check(on_cycles >= SETTLE + c_len && on_cycles <= SETTLE + c_len + TIMEOUT + 8,
            $sformatf("ring_en high for %0d clk cycles (window %0d)", on_cycles, c_len));
      if (c_to_any)
        check(on_cycles >= SETTLE + c_len + TIMEOUT,
              $sformatf("timed-out conversion ended after %0d cycles, before the time-out",
                        on_cycles));

      read_chain(got);
      frames_checked = frames_checked + 1;
      for (int k = N_HEADS - 1; k >= 0; k--)
        check_frame(k, got[FRAME_BITS*k +: FRAME_BITS]);
    end
  end

  // A new load must find the last read finished, start held high included
  always @(posedge load) check(!scanning, "frames loaded while the chain was being read");

  // ---- R5 coverage: a registered carry landing after the window has closed in the ring
  // domain, out of the low stage (cy0) and out of the middle stage (cy1) ----
  integer wrap_hits_t = 0, wrap_hits_r = 0, wrap1_hits_t = 0, wrap1_hits_r = 0;

  // R5 invariant: a ring domain never reports closed (ack low) with a carry still to land;
  // read on each ring edge before that edge's updates
  integer early_closed = 0;

  for (genvar k = 0; k < N_HEADS; k++) begin : carry_monitor
    always @(posedge tclk[k]) begin
      if (cy0_t[k] === 1'b1 && win_q_t[k] === 1'b0) wrap_hits_t = wrap_hits_t + 1;
      if (cy1_t[k] === 1'b1 && win_q_t[k] === 1'b0) wrap1_hits_t = wrap1_hits_t + 1;
      if (ack_t[k] === 1'b0 && (cy0_t[k] !== 1'b0 || cy1_t[k] !== 1'b0))
        early_closed = early_closed + 1;
    end

    always @(posedge rclk[k]) begin
      if (cy0_r[k] === 1'b1 && win_q_r[k] === 1'b0) wrap_hits_r = wrap_hits_r + 1;
      if (cy1_r[k] === 1'b1 && win_q_r[k] === 1'b0) wrap1_hits_r = wrap1_hits_r + 1;
      if (ack_r[k] === 1'b0 && (cy0_r[k] !== 1'b0 || cy1_r[k] !== 1'b0))
        early_closed = early_closed + 1;
    end
  end

  // ---- Operating points from the model's own equations ----
  function automatic real count_of(input bit temp_ring, input bit hi, input integer cycles,
                                   input real v, input real t);
    real f;
    f = temp_ring ? head[0].model.rings.temp_ring(v, t, hi) : head[0].model.rings.ref_ring(v, t);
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
    return (^{ring_en, bias_en, range, busy, scan_out, win_len, clear_n, window, load, done_out,
              scan_next}) !== 1'bx;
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

  // clk cycles from a start to the end of the chain's read, at most
  function automatic integer conversion_limit();
    return RING_OFF_MIN + wake_cycles + SETTLE + WIN_LONG + TIMEOUT + STREAM_BITS + 100;
  endfunction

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
    wait_idle(conversion_limit(), what);
  endtask

  // ring_en's rise, with the monitors' record of it
  task automatic wait_ring_rise();
    @(posedge ring_en);
    #1;
  endtask

  // a start pulse of one cycle, left to run
  task automatic pulse_start(input bit rh, input bit wl, input string what);
    case_name = what;
    range_hi  = rh;
    win_long  = wl;
    start     = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check(busy === 1'b1, $sformatf("%s: start not accepted", what));
  endtask

  // idle with bias_en low, ring_en's low time over and any read finished
  task automatic wait_bias_down(input string what);
    integer n;
    wait_idle(conversion_limit(), what);
    n = 0;
    while (bias_en !== 1'b0 && n < RING_OFF_MIN + 4) begin
      @(negedge clk);
      n = n + 1;
    end
    check(bias_en === 1'b0, $sformatf("%s: bias_en still high %0d cycles after busy fell", what,
                                      n));
    repeat (4) @(negedge clk);
  endtask

  // the clk half period is kept to whole picoseconds, the bench's resolution, so that the
  // window the counts are expected over is the window simulated
  task automatic set_clk(input real period_ns);
    @(negedge clk);
    clk_ns = 2.0 * $rtoi(period_ns * 500.0 + 0.5) / 1000.0;
    repeat (2) @(negedge clk);
    check(head[0].model.WAKE_NS <= wake_cycles * clk_ns,
          $sformatf("the model's wake of %0.0f ns outlasts pt_ctrl's %0d cycles at %0.1f MHz",
                    head[0].model.WAKE_NS, wake_cycles, 1.0e3 / clk_ns));
  endtask

  task automatic set_point(input real v, input real t);
    for (int k = 0; k < N_HEADS; k++) begin
      vdd_h[k]  = v;
      temp_h[k] = t;
    end
  endtask

  // Each head at its own point: 1.2 V from -40 to 125 C, or mixed supplies and temperatures
  task automatic set_spread(input integer which);
    real v [0:3], t [0:3];
    if (which == 0) begin
      v[0] = VDD_NOM; v[1] = VDD_NOM; v[2] = VDD_NOM; v[3] = VDD_NOM;
      t[0] = TEMP_MIN; t[1] = TEMP_NOM; t[2] = 85.0; t[3] = TEMP_MAX;
    end else begin
      v[0] = VDD_MIN; v[1] = VDD_MAX; v[2] = VDD_MIN; v[3] = VDD_MAX;
      t[0] = TEMP_MAX; t[1] = TEMP_MIN; t[2] = TEMP_NOM; t[3] = 85.0;
    end
    for (int k = 0; k < N_HEADS; k++) begin
      vdd_h[k]  = v[k % 4];
      temp_h[k] = t[k % 4];
    end
  endtask

  // the probe at the nominal point, a chain with its heads spread
  task automatic set_home();
    if (N_HEADS == 1) set_point(VDD_NOM, TEMP_NOM);
    else              set_spread(0);
  endtask

  // Skews change while the chain is idle and both copies of clk are low
  task automatic set_skew(input integer first_ps, input integer step_ps, input integer odd_ps);
    @(negedge clk);
    #(0.49 * clk_ns);
    for (int k = 0; k < N_HEADS; k++) skew_ps[k] = first_ps + k * step_ps + (k % 2) * odd_ps;
    repeat (2) @(negedge clk);
  endtask

  // ---- Cases ----
  string  section_name  = "";
  integer section_first = 0;

  // each case's checks, monitors' included, are counted under its name
  task automatic section(input string name);
    if (section_name != "")
      $display("   %0d checks: %s", checks - section_first, section_name);
    section_name  = name;
    section_first = checks;
    if (name != "") $display("-- %s", name);
  endtask

  task automatic back_to_back();
    bit [1:0] seq [0:4];
    integer   read_before;
    section("back-to-back, start held high");
    case_name = "back-to-back";
    set_home();
    read_before = frames_checked;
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
    check(frames_checked - read_before == 5,
          $sformatf("%0d of 5 back-to-back conversions read", frames_checked - read_before));
  endtask

  task automatic start_while_busy();
    section("start while busy");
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
    section("corners of the operating range");
    for (int k = 0; k < 4; k++) begin
      set_point((k % 2) ? VDD_MAX : VDD_MIN, (k / 2) ? TEMP_MAX : TEMP_MIN);
      convert(1'b0, 1'b0, "corner, low range");
      convert(1'b1, 1'b0, "corner, high range");
    end
    set_point(VDD_MAX, TEMP_MAX);
    convert(1'b1, 1'b1, "corner, high range, long window");
    set_point(VDD_NOM, TEMP_NOM);
  endtask

  task automatic heads_spread();
    section("each head at its own point");
    for (int s = 0; s < 2; s++) begin
      set_spread(s);
      convert(1'b0, 1'b0, "heads spread, low range");
      convert(1'b1, 1'b0, "heads spread, high range");
    end
    convert(1'b1, 1'b1, "heads spread, high range, long window");
    set_home();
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
    section("window closing at a carry (R5)");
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
    section("behavioural temperature ring: 1.0 and 1.5 MHz, 400 MHz");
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
    section("dead rings");
    dead_t[0] = 1'b1;
    exp_t_mode[0] = 1; exp_timeout[0] = 1'b1;
    convert(1'b0, 1'b0, "temperature ring held low");
    dead_t[0] = 1'b0;
    exp_t_mode[0] = 0;
    dead_r[0] = 1'b1;
    exp_r_mode[0] = 1;
    convert(1'b1, 1'b0, "reference ring held low");
    dead_r[0] = 1'b0;
    expect_clean();

    v = VDD_MIN;
    while (v > 0.0 && (head[0].model.rings.temp_ring(v, TEMP_NOM, 1'b0) > 0.0 ||
                       head[0].model.rings.temp_ring(v, TEMP_NOM, 1'b1) > 0.0 ||
                       head[0].model.rings.ref_ring(v, TEMP_NOM) > 0.0))
      v = v - 0.01;
    check(v > 0.0, "the model gives edges down to 0 V");
    $display("both rings without an edge at %0.2f V", v);
    set_point(v, TEMP_NOM);
    convert(1'b0, 1'b0, "supply with no ring edge");
    convert(1'b1, 1'b1, "supply with no ring edge, long window");
    set_point(VDD_NOM, TEMP_NOM);
    convert(1'b0, 1'b0, "after dead rings");
  endtask

  // One head's ring held low in a chain: that head's frame alone times out
  task automatic dead_ring_in_chain();
    section("dead ring in one head");
    set_home();
    dead_t[DEAD_T_HEAD] = 1'b1;
    exp_t_mode[DEAD_T_HEAD] = 1; exp_timeout[DEAD_T_HEAD] = 1'b1;
    convert(1'b0, 1'b0, $sformatf("head %0d's temperature ring held low", DEAD_T_HEAD));
    dead_t[DEAD_T_HEAD] = 1'b0;
    expect_clean();
    dead_r[DEAD_R_HEAD] = 1'b1;
    exp_r_mode[DEAD_R_HEAD] = 1; exp_timeout[DEAD_R_HEAD] = 1'b1;
    convert(1'b1, 1'b1, $sformatf("head %0d's reference ring held low, long window",
                                  DEAD_R_HEAD));
    dead_r[DEAD_R_HEAD] = 1'b0;
    expect_clean();
    convert(1'b0, 1'b0, "after a dead ring in one head");
  endtask

  // a ring that stops in mid-window: its window flops stay high until the next clear
  task automatic ring_stopping();
    section("ring stopping in mid-window");
    case_name = "temperature ring stopping in mid-window";
    exp_t_mode[0] = 2; exp_timeout[0] = 1'b1;
    @(negedge clk);
    range_hi = 1'b1; win_long = 1'b0; start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(posedge ring_en);
    repeat (SETTLE + 100) @(negedge clk);
    dead_t[0] = 1'b1;
    wait_idle(SETTLE + WIN_SHORT + TIMEOUT + 100, "ring stopped in mid-window");
    dead_t[0] = 1'b0;
    expect_clean();
    convert(1'b1, 1'b0, "after a ring stopped in mid-window");
  endtask

  // review case R4: reset in mid-window, then clean conversions
  task automatic reset_mid_window();
    section("reset in mid-window");
    case_name = "reset in mid-window";
    set_home();
    @(negedge clk);
    range_hi = 1'b1; win_long = 1'b1; start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(posedge ring_en);
    repeat (SETTLE + 1000) @(negedge clk);
    check(&{win_q_t, win_q_r} === 1'b1, "ring-domain windows not open in mid-window");
    #(0.37 * clk_ns);
    rst_n = 1'b0;
    cut_by_reset = cut_by_reset + 1;
    #0.5;
    check(busy === 1'b0 && ring_en === 1'b0 && bias_en === 1'b0 && range === 1'b0 &&
          scan_out === 1'b0 && {win_len, window, load, clear_n} === 4'b0 && done_out === '0,
          "outputs not cleared at once by reset");
    check({win_q_t, win_q_r, meta_t, meta_r, ack_t, ack_r} === '0,
          "ring-domain window flops still high after reset (R4)");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check(outputs_known(), "unknown output after reset");
    convert(1'b0, 1'b0, "after reset in mid-window");
    convert(1'b1, 1'b1, "after reset in mid-window, long");
  endtask

  // Reset two thirds into a read, with scan_en and scan_in held high through it: the chain
  // clears at once, and after the release a read gives every frame bit 0, then scan_in.
  task automatic reset_during_scan();
    bit [CHAIN_BITS-1:0] got;
    section("reset during a scan");
    set_home();
    read_by_case = 1'b1;
    convert(1'b1, 1'b0, "reset during a scan");
    read_by_case = 1'b0;
    @(negedge clk);
    scan_en = 1'b1;
    scan_in = 1'b1;
    repeat (CHAIN_BITS * 2 / 3) @(negedge clk);
    check(frames !== '0, "the chain holds no frame bit 1 before the reset");
    $display("reset after %0d of the chain's %0d bits, scan_en and scan_in high",
             CHAIN_BITS * 2 / 3, CHAIN_BITS);
    #(0.37 * clk_ns);
    rst_n = 1'b0;
    #0.5;
    check(outputs_known(), "unknown output at reset during a scan");
    check(busy === 1'b0 && ring_en === 1'b0 && bias_en === 1'b0 && scan_out === 1'b0 &&
          scan_next === '0 && done_out === '0 && frames === '0,
          "chain not cleared at once by reset during a scan");
    repeat (3) @(negedge clk);
    rst_n   = 1'b1;
    scan_in = 1'b0;
    repeat (4) @(negedge clk);
    check(outputs_known(), "unknown output after reset during a scan");
    check(frames === '0, "frame bits other than 0 shifted in after reset");
    read_chain(got);
    check(got === '0, "a frame bit other than 0 read after reset during a scan");
    convert(1'b0, 1'b0, "after reset during a scan");
    convert(1'b1, 1'b1, "after reset during a scan, long");
  endtask

  // Review R19: each head's clk a delayed copy of the host's, the host sampling scan_out at
  // its own falling edge and at the last head's. The last head's lock-up latch read at the same
  // points must misread bits, which a latch on scan_out itself would have passed on.
  task automatic skewed_chain(input integer first_ps, input integer step_ps,
                              input integer odd_ps, input string what);
    integer host_before, head_before;
    set_skew(first_ps, step_ps, odd_ps);
    $write("%s: head clk delays", what);
    for (int k = 0; k < N_HEADS; k++) $write(" %0d", skew_ps[k]);
    $display(" ps");
    host_before = latch_misreads[0];
    head_before = latch_misreads[1];
    set_home();
    convert(1'b0, 1'b0, what);
    convert(1'b1, 1'b0, what);
    set_spread(1);
    convert(1'b0, 1'b1, what);
    set_home();
    $display("%s: through the last head's lock-up latch, %0d bits misread at %s, %0d at %s",
             what, latch_misreads[0] - host_before, "the host's falling edge",
             latch_misreads[1] - head_before, "the last head's");
    check(latch_misreads[0] > host_before && latch_misreads[1] > head_before,
          $sformatf("%s: the last head's latch read every bit right, so R19 is not shown",
                    what));
  endtask

  task automatic skewed_scans();
    section("clk skew, scan_out sampled on the falling clk edge (R19)");
    if (N_HEADS == 1) begin
      skewed_chain(0,    0,     0,    "probe on the host's clk");
      skewed_chain(4000, 0,     0,    "probe 4 ns late");
    end else begin
      skewed_chain(0,    0,     0,    "heads on the host's clk");
      skewed_chain(400,  1200,  0,    "later heads late");
      skewed_chain(4000, -1200, 0,    "later heads early");
      skewed_chain(0,    0,     4000, "odd heads 4 ns late");
    end
    set_skew(0, 0, 0);
  endtask

  // ---- Cases: the bias ----
  task automatic clear_wake_model_edges();
    wm_t_edges = 0;
    wm_r_edges = 0;
    wm_t_first = -1.0;
    wm_r_first = -1.0;
  endtask

  function automatic bit within_ps(input real a, input real b);
    return a - b < 0.001 && b - a < 0.001;
  endfunction

  // The model alone: no edge with the bias down or within its wake, the first edge half a
  // period after the wake (or after en, once awake), none from a pulse shorter than the wake
  task automatic model_wake();
    real wake, half_t, half_r, t0;
    section("model: the bias wake");
    case_name = "model: the bias wake";
    wake   = wake_model.WAKE_NS;
    half_t = 0.5e9 / wake_model.f_t_hz;
    half_r = 0.5e9 / wake_model.f_r_hz;

    clear_wake_model_edges();
    wm_en = 1'b1;
    #(3.0 * wake);
    check(wm_t_edges == 0 && wm_r_edges == 0,
          $sformatf("model: %0d and %0d ring edges with bias_en low", wm_t_edges, wm_r_edges));

    clear_wake_model_edges();
    t0      = $realtime;
    wm_bias = 1'b1;
    #(wake + 4.0 * (half_t > half_r ? half_t : half_r));
    check(wm_t_edges > 0 && within_ps(wm_t_first, t0 + wake + half_t),
          $sformatf("model: first tclk edge %0.3f ns after bias_en, expected %0.3f",
                    wm_t_first - t0, wake + half_t));
    check(wm_r_edges > 0 && within_ps(wm_r_first, t0 + wake + half_r),
          $sformatf("model: first rclk edge %0.3f ns after bias_en, expected %0.3f",
                    wm_r_first - t0, wake + half_r));

    wm_bias = 1'b0;
    clear_wake_model_edges();
    #(3.0 * wake);
    check(wm_t_edges == 0 && wm_r_edges == 0, "model: ring edges after bias_en fell");

    wm_bias = 1'b1;
    #(0.9 * wake);
    wm_bias = 1'b0;
    #(3.0 * wake);
    check(wm_t_edges == 0 && wm_r_edges == 0,
          "model: ring edges from a bias_en pulse shorter than the wake");

    wm_en   = 1'b0;
    wm_bias = 1'b1;
    #(1.5 * wake);
    clear_wake_model_edges();
    t0    = $realtime;
    wm_en = 1'b1;
    #(4.0 * (half_t > half_r ? half_t : half_r));
    check(wm_t_edges > 0 && within_ps(wm_t_first, t0 + half_t) &&
          wm_r_edges > 0 && within_ps(wm_r_first, t0 + half_r),
          "model: awake rings not started half a period after en");
    wm_en   = 1'b0;
    wm_bias = 1'b0;
  endtask

  // the edges from ring_en's fall to bias_en's, bias_en having fallen
  task automatic check_bias_fall(input string what);
    integer n;
    n = 0;
    while (bias_en !== 1'b0 && n < RING_OFF_MIN + 8) begin
      @(negedge clk);
      n = n + 1;
    end
    check(bias_en === 1'b0 && bias_fall_at - ring_fall_at == RING_OFF_MIN,
          $sformatf("%s: bias_en fell %0d cycles after ring_en (%0d)", what,
                    bias_fall_at - ring_fall_at, RING_OFF_MIN));
  endtask

  // bias_on low: every conversion wakes the bias, which falls after ring_en's low time
  task automatic wake_each_conversion();
    bit [1:0] seq [0:2];
    integer   read_before;
    section("a wake before every conversion, bias_on low");
    set_home();
    bias_on     = 1'b0;
    read_before = frames_checked;
    seq[0] = 2'b00; seq[1] = 2'b10; seq[2] = 2'b11;
    for (int k = 0; k < 3; k++) begin
      wait_bias_down("wake before every conversion");
      @(negedge clk);
      pulse_start(seq[k][1], seq[k][0], "wake before every conversion");
      check(bias_rise_at == busy_rise_at, "bias_en did not rise with the accepted start");
      wait_ring_rise();
      check(ring_rise_at - bias_rise_at >= wake_cycles,
            $sformatf("ring_en rose %0d cycles after bias_en (wake %0d)",
                      ring_rise_at - bias_rise_at, wake_cycles));
      @(negedge ring_en);
      check_bias_fall("wake before every conversion");
      $display("wake: ring_en rose %0d cycles after bias_en, bias_en fell %0d after ring_en",
               ring_rise_at - bias_rise_at, bias_fall_at - ring_fall_at);
    end
    wait_idle(1000, "wake before every conversion");
    check(frames_checked - read_before == 3,
          $sformatf("%0d of 3 conversions with a wake read", frames_checked - read_before));
  endtask

  // bias_on raised while idle: the first conversion waits out the rest of the wake, the
  // next ones back to back only ring_en's low time, and a start long after nothing at all
  task automatic bias_held_back_to_back();
    bit [1:0] seq [0:3];
    integer   read_before, falls_before, last_edge;
    section("bias_on held high, conversions back to back");
    set_home();
    read_before = frames_checked;
    wait_bias_down("bias_on held");
    @(negedge clk);
    bias_on = 1'b1;
    @(negedge clk);
    check(bias_en === 1'b1, "bias_en did not follow bias_on while idle");
    falls_before = bias_falls;
    repeat (wake_cycles / 2) @(negedge clk);

    case_name = "bias_on held, back to back";
    seq[0] = 2'b00; seq[1] = 2'b10; seq[2] = 2'b01; seq[3] = 2'b00;
    {range_hi, win_long} = seq[0];
    start = 1'b1;
    wait_ring_rise();
    check(ring_rise_at - bias_rise_at == wake_cycles + 2,
          $sformatf("first conversion: ring_en rose %0d cycles after bias_en, %0d after %s",
                    ring_rise_at - bias_rise_at, ring_rise_at - busy_rise_at, "the start"));
    $display("bias_on %0d cycles before the start: ring_en rose %0d cycles after the start",
             busy_rise_at - bias_rise_at, ring_rise_at - busy_rise_at);
    for (int k = 1; k < 4; k++) begin
      @(negedge clk);
      {range_hi, win_long} = seq[k];
      wait_ring_rise();
      check(ring_rise_at - ring_fall_at == RING_OFF_MIN + 2,
            $sformatf("conversion %0d back to back: ring_en rose %0d cycles after its fall", k,
                      ring_rise_at - ring_fall_at));
    end
    @(negedge clk);
    start = 1'b0;
    wait_idle(20000, "bias_on held, back to back");

    repeat (RING_OFF_MIN + 20) @(negedge clk);
    check(bias_en === 1'b1, "bias_en fell while idle with bias_on high");
    pulse_start(1'b1, 1'b0, "bias_on held, settled");
    wait_ring_rise();
    check(ring_rise_at - busy_rise_at == 2,
          $sformatf("settled: ring_en rose %0d cycles after the start", ring_rise_at -
                    busy_rise_at));
    $display("bias settled: ring_en rose %0d cycles after the start",
             ring_rise_at - busy_rise_at);
    wait_idle(5000, "bias_on held, settled");
    check(bias_falls == falls_before,
          $sformatf("bias_en fell %0d times with bias_on high", bias_falls - falls_before));
    check(frames_checked - read_before == 5,
          $sformatf("%0d of 5 conversions with bias_on high read", frames_checked - read_before));

    // released long after the last conversion: bias_en falls on the next edge
    repeat (RING_OFF_MIN) @(negedge clk);
    last_edge = ctrl_edges;
    bias_on   = 1'b0;
    @(negedge clk);
    check(bias_en === 1'b0 && bias_fall_at == last_edge + 1,
          "bias_en did not fall on the first edge after bias_on, the ring-off time over");
  endtask

  // bias_on dropped in mid-window and in the wake: busy holds the bias up to the end
  task automatic bias_dropped_in_conversion();
    integer falls_before;
    section("bias_on dropped in mid-conversion");
    set_home();
    wait_bias_down("bias_on dropped");
    @(negedge clk);
    bias_on = 1'b1;
    repeat (wake_cycles + 8) @(negedge clk);
    falls_before = bias_falls;
    pulse_start(1'b1, 1'b0, "bias_on dropped in mid-window");
    @(posedge window);
    repeat (WIN_SHORT / 2) @(negedge clk);
    bias_on = 1'b0;
    while (busy !== 1'b0) @(negedge clk);
    check(bias_falls == falls_before, "bias_en fell in the conversion after bias_on dropped");
    check_bias_fall("bias_on dropped in mid-window");

    wait_bias_down("bias_on dropped in the wake");
    @(negedge clk);
    bias_on = 1'b1;
    repeat (20) @(negedge clk);
    pulse_start(1'b0, 1'b0, "bias_on dropped in the wake");
    repeat (20) @(negedge clk);
    bias_on = 1'b0;
    wait_ring_rise();
    check(ring_rise_at - bias_rise_at == wake_cycles + 2,
          $sformatf("ring_en rose %0d cycles after bias_en, bias_on dropped in the wake",
                    ring_rise_at - bias_rise_at));
    @(negedge ring_en);
    check_bias_fall("bias_on dropped in the wake");
    wait_idle(1000, "bias_on dropped");
  endtask

  // A start in ring_en's low time finds the bias up and waits no wake, a start on the edge
  // at which bias_en would fall keeps it up, and a start one edge later waits a whole wake
  task automatic start_in_ring_off();
    integer read_before, falls_before;
    section("start during the ring-off wait");
    set_home();
    read_before = frames_checked;
    wait_bias_down("start during the ring-off wait");
    @(negedge clk);
    pulse_start(1'b0, 1'b0, "before a start in the ring-off wait");
    falls_before = bias_falls;

    @(negedge ring_en);
    repeat (RING_OFF_MIN / 2) @(negedge clk);
    pulse_start(1'b1, 1'b0, "start during the ring-off wait");
    wait_ring_rise();
    check(bias_falls == falls_before && ring_rise_at - ring_fall_at == RING_OFF_MIN + 2,
          $sformatf("start in the ring-off wait: %0d bias_en falls, ring_en %0d cycles off",
                    bias_falls - falls_before, ring_rise_at - ring_fall_at));
    $display("start %0d cycles into the ring-off wait: ring_en low %0d cycles, no wake",
             busy_rise_at - ring_fall_at, ring_rise_at - ring_fall_at);

    @(negedge ring_en);
    repeat (RING_OFF_MIN) @(negedge clk);
    pulse_start(1'b0, 1'b1, "start on bias_en's falling edge");
    check(busy_rise_at - ring_fall_at == RING_OFF_MIN,
          $sformatf("start taken %0d edges after ring_en fell, not on bias_en's falling edge",
                    busy_rise_at - ring_fall_at));
    wait_ring_rise();
    check(bias_falls == falls_before && ring_rise_at - ring_fall_at == RING_OFF_MIN + 2,
          $sformatf("start on bias_en's falling edge: %0d bias_en falls, ring_en %0d cycles off",
                    bias_falls - falls_before, ring_rise_at - ring_fall_at));
    $display("start %0d cycles after ring_en fell: bias_en kept, ring_en low %0d cycles",
             busy_rise_at - ring_fall_at, ring_rise_at - ring_fall_at);

    @(negedge ring_en);
    repeat (RING_OFF_MIN + 1) @(negedge clk);
    pulse_start(1'b1, 1'b0, "start one edge after bias_en's fall");
    check(bias_falls == falls_before + 1 && bias_fall_at - ring_fall_at == RING_OFF_MIN &&
          bias_rise_at == busy_rise_at && bias_rise_at - bias_fall_at == 1,
          "start one edge late: bias_en not low for exactly one cycle before the start");
    wait_ring_rise();
    check(ring_rise_at - bias_rise_at == wake_cycles + 2,
          $sformatf("start one edge late: ring_en rose %0d cycles after bias_en",
                    ring_rise_at - bias_rise_at));
    $display("start %0d cycles after ring_en fell: bias_en low %0d cycle, ring_en %0d %s",
             busy_rise_at - ring_fall_at, bias_rise_at - bias_fall_at,
             ring_rise_at - bias_rise_at, "cycles after bias_en");
    wait_idle(1000, "start during the ring-off wait");
    check(frames_checked - read_before == 4,
          $sformatf("%0d of 4 conversions read", frames_checked - read_before));
  endtask

  // reset in the wake with bias_on low, then with bias_on held high through the reset
  task automatic reset_during_wake();
    section("reset during the wake");
    case_name = "reset during the wake";
    set_home();
    wait_bias_down("reset during the wake");
    @(negedge clk);
    pulse_start(1'b1, 1'b1, "reset during the wake");
    repeat (wake_cycles / 2) @(negedge clk);
    check(bias_en === 1'b1 && busy === 1'b1 && ring_en === 1'b0 && clear_n === 1'b0,
          "not in the wake at the reset");
    #(0.37 * clk_ns);
    rst_n = 1'b0;
    cut_by_reset = cut_by_reset + 1;
    #0.5;
    check(bias_en === 1'b0 && ring_en === 1'b0 && busy === 1'b0 && clear_n === 1'b0 &&
          load === 1'b0 && window === 1'b0, "outputs not cleared at once by reset in the wake");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (RING_OFF_MIN + 8) @(negedge clk);
    check(outputs_known() && bias_en === 1'b0 && busy === 1'b0,
          "bias_en or busy high after reset in the wake, bias_on low");
    convert(1'b0, 1'b0, "after reset in the wake");
    convert(1'b1, 1'b1, "after reset in the wake, long");

    wait_bias_down("reset with bias_on high");
    @(negedge clk);
    bias_on = 1'b1;
    repeat (wake_cycles / 2) @(negedge clk);
    #(0.37 * clk_ns);
    rst_n = 1'b0;
    #0.5;
    check(bias_en === 1'b0, "bias_en not cleared at once by reset, bias_on high");
    repeat (3) @(negedge clk);
    check(bias_en === 1'b0, "bias_en high during reset, bias_on high");
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check(bias_en === 1'b1, "bias_en not raised by bias_on after reset");
    pulse_start(1'b0, 1'b0, "bias_on held through a reset");
    wait_ring_rise();
    // the wake restarts with bias_en after the reset; the ring-off time, counted from the
    // reset's release, may be the later wait (the ring_en monitor holds the exact edge)
    check(ring_rise_at - bias_rise_at >= wake_cycles + 2,
          $sformatf("after reset: ring_en rose %0d cycles after bias_en, within its wake",
                    ring_rise_at - bias_rise_at));
    wait_idle(1000, "bias_on held through a reset");
    bias_on = 1'b0;
  endtask

  task automatic run_pass(input real period_ns);
    set_clk(period_ns);
    section("");
    $display("== clk %0.1f MHz", 1.0e3 / clk_ns);
    back_to_back();
    start_while_busy();
    wake_each_conversion();
    bias_held_back_to_back();
    bias_dropped_in_conversion();
    start_in_ring_off();
    if (N_HEADS == 1) begin
      operating_corners();
      windows_at_wraps();
      behavioural_rings();
      dead_rings();
      ring_stopping();
    end else begin
      heads_spread();
      dead_ring_in_chain();
    end
    reset_mid_window();
    reset_during_wake();
    reset_during_scan();
  endtask

  // The slow clk is set from the model's fastest high-range point, so that the long window
  // passes 65535 counts whatever the fitted parameters.
  task automatic overflow_at_slow_clk(input real period_ns);
    real f_t, f_r, f_max;
    section("");
    $display("== slow clk: overflow at the long window");
    section("overflow at a slow clk");
    set_point(VDD_MAX, TEMP_MAX);
    f_t   = head[0].model.rings.temp_ring(VDD_MAX, TEMP_MAX, 1'b1);
    f_r   = head[0].model.rings.ref_ring(VDD_MAX, TEMP_MAX);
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
      $dumpfile($sformatf("tb_pt_ctrl_%0d.vcd", N_HEADS));
      $dumpvars(0, tb_pt_ctrl);
    end
    if (N_HEADS == 1) $display("chain of 1 head (pt_probe)");
    else              $display("chain of %0d heads", N_HEADS);
    #0;
    section("parameters, reset, outputs known");
    check(dut_ring_off_min == RING_OFF_MIN, "pt_ctrl's RING_OFF_MIN is not 128");
    check(dut_settle == SETTLE, "pt_ctrl's SETTLE_CYCLES is not 128");
    check(wake_cycles > 0, "pt_ctrl's WAKE_CYCLES is 0");
    $display("wake: pt_ctrl %0d clk cycles (%0.2f us at 100 MHz), the model %0.0f ns",
             wake_cycles, wake_cycles * 0.01, head[0].model.WAKE_NS);

    // reset, then all outputs known
    repeat (5) @(negedge clk);
    check(outputs_known(), "unknown output during reset");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(outputs_known(), "unknown output after reset");
    check(busy === 1'b0 && ring_en === 1'b0 && bias_en === 1'b0,
          "busy, ring_en or bias_en high after reset");
    $display("model at %0.2f V, %0.1f C: f_t %0.3f MHz low, %0.3f MHz high, f_r %0.3f MHz",
             VDD_NOM, TEMP_NOM, head[0].model.rings.temp_ring(VDD_NOM, TEMP_NOM, 1'b0) / 1e6,
             head[0].model.rings.temp_ring(VDD_NOM, TEMP_NOM, 1'b1) / 1e6,
             head[0].model.rings.ref_ring(VDD_NOM, TEMP_NOM) / 1e6);

    if (N_HEADS == 1) model_wake();
    run_pass(10.0);
    skewed_scans();
    run_pass(20.0);
    if (N_HEADS == 1) overflow_at_slow_clk(20.0);

    // summary
    section("summary: R5 invariant, every conversion read");
    repeat (20) @(negedge clk);
    check(early_closed == 0, $sformatf("%0d ring edges with ack low and a carry pending (R5)",
                                       early_closed));
    check(frames_checked == conversions - cut_by_reset - reads_by_case,
          $sformatf("%0d frames checked for %0d conversions, %0d cut by reset, %0d read by %s",
                    frames_checked, conversions, cut_by_reset, reads_by_case, "the case"));
    section("");
    $display("conversions %0d, chains read %0d, ring_en rises %0d, %s %0d clk cycles",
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
