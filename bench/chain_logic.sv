`timescale 1ns/1ps
// ------------------------------------------------------------------------------------------
// chain_logic.sv   pt_ctrl with two pt_head, for the chain bench
// ------------------------------------------------------------------------------------------
// Scalar ports only: d_cosim's Icarus bridge is driven bit by bit, as for pt_probe.
module chain_logic (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic win_long,
  input  logic range_hi,
  input  logic bias_on,
  input  logic tclk0,     // head 0's rings
  input  logic rclk0,
  input  logic tclk1,     // head 1's rings
  input  logic rclk1,
  output logic ring_en,   // to both pt_analog
  output logic bias_en,   // to both pt_analog
  output logic range,     // to both pt_analog
  output logic busy,
  output logic scan_out,  // head 1's frame MSB, a flop
  input  logic scan_en,
  input  logic scan_in    // into head 0
);
  logic clear_n, window, load, win_len;
  logic done_0, done_1;
  logic scan_0_to_1;      // head 0's lock-up latch into head 1
  logic scan_next_1;      // head 1's lock-up latch, unused at the end of the chain
  logic scan_out_0;       // head 0's flop, unused: head 1 takes the latched bit

  // ---- Controller ----
  pt_ctrl u_ctrl (.clk(clk), .rst_n(rst_n), .start(start), .win_long(win_long),
                  .range_hi(range_hi), .bias_on(bias_on), .done(done_1), .ring_en(ring_en),
                  .bias_en(bias_en), .range(range), .win_len(win_len), .busy(busy),
                  .clear_n(clear_n), .window(window), .load(load));

  // ---- Head 0: takes the host's scan_in ----
  pt_head u_head_0 (.clk(clk), .rst_n(rst_n), .tclk(tclk0), .rclk(rclk0), .clear_n(clear_n),
                    .window(window), .load(load), .range(range), .win_len(win_len),
                    .done_in(1'b1), .done_out(done_0), .scan_en(scan_en), .scan_in(scan_in),
                    .scan_out(scan_out_0), .scan_next(scan_0_to_1));

  // ---- Head 1: drives the host's scan_out and the chain's done ----
  pt_head u_head_1 (.clk(clk), .rst_n(rst_n), .tclk(tclk1), .rclk(rclk1), .clear_n(clear_n),
                    .window(window), .load(load), .range(range), .win_len(win_len),
                    .done_in(done_0), .done_out(done_1), .scan_en(scan_en),
                    .scan_in(scan_0_to_1), .scan_out(scan_out), .scan_next(scan_next_1));
endmodule
