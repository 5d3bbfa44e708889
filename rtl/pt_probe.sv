`timescale 1ns/1ps
// ------------------------------------------------------------------------------------------
// pt_probe.sv   the logic of one probe: pt_ctrl with one pt_head
// ------------------------------------------------------------------------------------------
module pt_probe (
  input  logic clk,       // 50 MHz nominal, timed for 100 MHz, from the host
  input  logic rst_n,     // asynchronous reset, active low
  input  logic start,     // level: a conversion starts on a clk edge with start high and busy low
  input  logic win_long,  // window: 0 = 256 clk cycles, 1 = 4096
  input  logic range_hi,  // bias range for the temperature ring, latched at start
  input  logic bias_on,   // hold the bias up between conversions
  input  logic tclk,      // temperature ring clock
  input  logic rclk,      // reference ring clock
  output logic ring_en,   // enable of both rings
  output logic bias_en,   // power-up of the bias cell and mirror
  output logic range,     // latched range_hi, steady while busy
  output logic busy,      // high from the accepted start until the frame is loaded
  output logic scan_out,  // frame MSB, a flop
  input  logic scan_en,   // shift the frame on each clk edge
  input  logic scan_in    // enters behind the frame
);
  logic clear_n, window, load, win_len, done;
  logic scan_next;  // the head's lock-up latch, unused at the end of a chain

  pt_ctrl u_ctrl (.clk(clk), .rst_n(rst_n), .start(start), .win_long(win_long),
                  .range_hi(range_hi), .bias_on(bias_on), .done(done), .ring_en(ring_en),
                  .bias_en(bias_en), .range(range), .win_len(win_len), .busy(busy),
                  .clear_n(clear_n), .window(window), .load(load));

  pt_head u_head (.clk(clk), .rst_n(rst_n), .tclk(tclk), .rclk(rclk), .clear_n(clear_n),
                  .window(window), .load(load), .range(range), .win_len(win_len),
                  .done_in(1'b1), .done_out(done), .scan_en(scan_en), .scan_in(scan_in),
                  .scan_out(scan_out), .scan_next(scan_next));
endmodule
