`timescale 1ns/1ps
// ------------------------------------------------------------------------------------------
// tb_pt_ctrl_reset.sv   every logic output known after reset
// ------------------------------------------------------------------------------------------
module tb_pt_ctrl_reset;
  localparam int N_HEADS = 4;
  localparam int N_CTRL  = 8;                   // pt_ctrl's outputs
  localparam int N_HEAD  = 3;                   // each pt_head's outputs
  localparam int N_PROBE = 5;                   // pt_probe's outputs
  localparam int N_OUT   = N_CTRL + N_HEADS * N_HEAD + N_PROBE;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, win_long = 1'b0, range_hi = 1'b0;
  logic scan_en = 1'b0, scan_in = 1'b0, bias_on = 1'b0;
  logic clk_run = 1'b0, rings_run = 1'b0;
  logic [N_HEADS:0] tclk = '0, rclk = '0;       // one pair a head, the last for pt_probe

  // ---- Chain of four: pt_ctrl and its heads ----
  wire ring_en, bias_en, range, win_len, busy, clear_n, window, load;
  wire [N_HEADS:0]   done_link, scan_link;
  wire [N_HEADS-1:0] head_scan_out;

  assign done_link[0] = 1'b1;
  assign scan_link[0] = scan_in;

  pt_ctrl u_ctrl (.clk(clk), .rst_n(rst_n), .start(start), .win_long(win_long),
                  .range_hi(range_hi), .bias_on(bias_on), .done(done_link[N_HEADS]),
                  .ring_en(ring_en), .bias_en(bias_en), .range(range), .win_len(win_len),
                  .busy(busy), .clear_n(clear_n), .window(window), .load(load));

  for (genvar k = 0; k < N_HEADS; k++) begin : node
    pt_head u_head (.clk(clk), .rst_n(rst_n), .tclk(tclk[k]), .rclk(rclk[k]),
                    .clear_n(clear_n), .window(window), .load(load), .range(range),
                    .win_len(win_len), .done_in(done_link[k]), .done_out(done_link[k+1]),
                    .scan_en(scan_en), .scan_in(scan_link[k]), .scan_out(head_scan_out[k]),
                    .scan_next(scan_link[k+1]));
  end

  // ---- Chain of one: pt_probe ----
  wire probe_ring_en, probe_bias_en, probe_range, probe_busy, probe_scan_out;

  pt_probe u_probe (.clk(clk), .rst_n(rst_n), .start(start), .win_long(win_long),
                    .range_hi(range_hi), .bias_on(bias_on), .tclk(tclk[N_HEADS]),
                    .rclk(rclk[N_HEADS]), .ring_en(probe_ring_en), .bias_en(probe_bias_en),
                    .range(probe_range), .busy(probe_busy), .scan_out(probe_scan_out),
                    .scan_en(scan_en), .scan_in(scan_in));

  // ---- Clocks ----
  always #10 if (clk_run) clk = ~clk;           // 50 MHz

  for (genvar k = 0; k <= N_HEADS; k++) begin : ring
    always #(6.1 + 0.3 * k) if (rings_run) tclk[k] = ~tclk[k];   // 82 MHz and below
    always #(6.3 + 0.2 * k) if (rings_run) rclk[k] = ~rclk[k];   // 79 MHz and below
  end

  // ---- Outputs ----
  wire [N_OUT-1:0] outputs = {ring_en, bias_en, range, win_len, busy, clear_n, window, load,
                              done_link[N_HEADS:1], head_scan_out, scan_link[N_HEADS:1],
                              probe_ring_en, probe_bias_en, probe_range, probe_busy,
                              probe_scan_out};

  function automatic string output_name(input integer i);
    string ctrl_names [0:N_CTRL-1];
    string probe_names [0:N_PROBE-1];
    integer j;
    ctrl_names  = '{"ring_en", "bias_en", "range", "win_len", "busy", "clear_n", "window",
                    "load"};
    probe_names = '{"pt_probe ring_en", "pt_probe bias_en", "pt_probe range", "pt_probe busy",
                    "pt_probe scan_out"};
    j = N_OUT - 1 - i;
    if (j < N_CTRL) return ctrl_names[j];
    j = j - N_CTRL;
    if (j < N_HEADS) return $sformatf("head %0d done_out", N_HEADS - 1 - j);
    j = j - N_HEADS;
    if (j < N_HEADS) return $sformatf("head %0d scan_out", N_HEADS - 1 - j);
    j = j - N_HEADS;
    if (j < N_HEADS) return $sformatf("head %0d scan_next", N_HEADS - 1 - j);
    return probe_names[j - N_HEADS];
  endfunction

  bit [N_OUT-1:0] unknown = '0;
  integer         looks = 0;

  task automatic look(input string when_);
    logic [N_OUT-1:0] o;
    o = outputs;
    looks = looks + 1;
    for (int i = 0; i < N_OUT; i++) begin
      if (o[i] !== 1'b0 && o[i] !== 1'b1) begin
        unknown[i] = 1'b1;
        $display("unknown output %s = %b %s", output_name(i), o[i], when_);
      end
    end
  endtask

  integer n, total;

  // The outputs are looked at before any clk edge (the reset acts asynchronously), during and
  // after reset with the inputs low, and through a conversion with every input high. The
  // figure is the number of outputs found unknown at any of those times.
  initial begin
    #1 rst_n = 1'b0;
    #1 look("1 ns after rst_n fell, before any clk edge");
    clk_run = 1'b1;
    repeat (5) @(negedge clk);
    look("during reset, clk running");
    rst_n = 1'b1;
    @(negedge clk) look("one cycle after release");
    repeat (4) @(negedge clk);
    look("five cycles after release");
    repeat (100) @(negedge clk);
    look("105 cycles after release, inputs low");

    // every input high, rings running: a conversion, shifting all along
    start = 1'b1; range_hi = 1'b1; win_long = 1'b1; scan_en = 1'b1; scan_in = 1'b1;
    bias_on = 1'b1;
    rings_run = 1'b1;
    n = 0;
    while ((busy !== 1'b1 || probe_busy !== 1'b1) && n < 10) begin
      @(negedge clk) look("after start with inputs high");
      n = n + 1;
    end
    start = 1'b0;
    n = 0;
    while ((busy === 1'b1 || probe_busy === 1'b1) && n < 8000) begin
      @(negedge clk);
      if (n % 64 == 0) look("during a conversion");
      n = n + 1;
    end
    repeat (N_HEADS * 36 + 4) @(negedge clk);
    look("after the conversion, all frame bits shifted out");
    total = 0;
    for (int i = 0; i < N_OUT; i++) total = total + unknown[i];
    $display("%0d outputs looked at %0d times; busy after the conversion = %b, pt_probe's %b",
             N_OUT, looks, busy, probe_busy);
    $display("logic: reset_unknown_outputs = %0d", total);
    $finish;
  end
endmodule
