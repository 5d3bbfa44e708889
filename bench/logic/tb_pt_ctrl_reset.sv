`timescale 1ns/1ps
// ------------------------------------------------------------------------------------------
// tb_pt_ctrl_reset.sv   pt_ctrl's outputs known after reset
// ------------------------------------------------------------------------------------------
module tb_pt_ctrl_reset;
  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, win_long = 1'b0, range_hi = 1'b0;
  logic tclk = 1'b0, rclk = 1'b0, scan_en = 1'b0, scan_in = 1'b0;
  logic clk_run = 1'b0, rings_run = 1'b0;
  wire  ring_en, range, busy, scan_out;

  pt_ctrl dut (.clk(clk), .rst_n(rst_n), .start(start), .win_long(win_long),
               .range_hi(range_hi), .tclk(tclk), .rclk(rclk), .ring_en(ring_en),
               .range(range), .busy(busy), .scan_out(scan_out), .scan_en(scan_en),
               .scan_in(scan_in));

  always #10 if (clk_run) clk = ~clk;           // 50 MHz
  always #6.1 if (rings_run) tclk = ~tclk;      // 82 MHz
  always #6.3 if (rings_run) rclk = ~rclk;      // 79 MHz

  bit [3:0] unknown = '0;   // ring_en, range, busy, scan_out
  integer   looks = 0;

  task automatic look(input string when_);
    logic [3:0] o;
    o = {ring_en, range, busy, scan_out};
    looks = looks + 1;
    for (int i = 0; i < 4; i++) begin
      if (o[i] !== 1'b0 && o[i] !== 1'b1) begin
        unknown[i] = 1'b1;
        $display("unknown output %s = %b %s", i == 3 ? "ring_en" : i == 2 ? "range" :
                 i == 1 ? "busy" : "scan_out", o[i], when_);
      end
    end
  endtask

  integer n;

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
    rings_run = 1'b1;
    n = 0;
    while (busy !== 1'b1 && n < 10) begin
      @(negedge clk) look("after start with inputs high");
      n = n + 1;
    end
    start = 1'b0;
    n = 0;
    while (busy === 1'b1 && n < 8000) begin
      @(negedge clk);
      if (n % 64 == 0) look("during a conversion");
      n = n + 1;
    end
    repeat (40) @(negedge clk);
    look("after the conversion, all frame bits shifted out");
    $display("looked %0d times; busy after the conversion = %b", looks, busy);
    $display("logic: reset_unknown_outputs = %0d", unknown[0] + unknown[1] + unknown[2] +
             unknown[3]);
    $finish;
  end
endmodule
