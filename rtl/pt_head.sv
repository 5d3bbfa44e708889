`timescale 1ns/1ps
// ------------------------------------------------------------------------------------------
// pt_head.sv   one probe's counters, done flag and scan-out frame
// ------------------------------------------------------------------------------------------
module pt_head (
  input  logic clk,        // host clock, as at pt_ctrl (skew between heads allowed, see scan_next)
  input  logic rst_n,      // asynchronous reset, active low
  input  logic tclk,       // this probe's temperature ring clock
  input  logic rclk,       // this probe's reference ring clock
  input  logic clear_n,    // from pt_ctrl: clears the ring domains asynchronously, and the done
                           // flag on clk; released while ring_en holds the rings stopped
  input  logic window,     // from pt_ctrl: counting window, a clk-domain flop
  input  logic load,       // from pt_ctrl: one clk cycle, the frame loads from the still counters
  input  logic range,      // from pt_ctrl: latched range_hi, for the frame
  input  logic win_len,    // from pt_ctrl: latched win_long, for the frame
  input  logic done_in,    // AND of the done flags of the heads before this one
  output logic done_out,   // done_in AND this head's done flag
  input  logic scan_en,    // shift the frame on each clk edge
  input  logic scan_in,    // from the host (head 0) or the previous head's scan_next
  output logic scan_out,   // frame MSB, a flop: the chain's scan_out at the last head
  output logic scan_next   // frame MSB through a lock-up latch open on clk low: to the next head
);
  localparam int unsigned FRAME_BITS = 36;

  logic        rst_ni;            // clk-domain reset: asserted asynchronously, released on clk
  logic        ack_t, ack_r;      // ring-domain reports: the window seen open, not yet drained
  logic        ack_t_s, ack_r_s;  // the same, synchronised to clk
  logic        seen_t, seen_r;    // the report has been seen high since clear_n was released
  logic        done_q;            // both domains seen open, then closed with their last carries
  logic [15:0] count_t, count_r;
  logic        ovf_t, ovf_r;
  logic [FRAME_BITS-1:0] frame;

  // ---- Reset synchroniser ----
  pt_sync u_rst_sync (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(rst_ni));

  // ---- Ring domains ----
  pt_ring_counter u_cnt_t (.rclk(tclk), .clr_n(clear_n), .win(window),
                           .count(count_t), .ovf(ovf_t), .ack(ack_t));
  pt_ring_counter u_cnt_r (.rclk(rclk), .clr_n(clear_n), .win(window),
                           .count(count_r), .ovf(ovf_r), .ack(ack_r));

  pt_sync u_ack_t_sync (.clk(clk), .rst_n(rst_ni), .d(ack_t), .q(ack_t_s));
  pt_sync u_ack_r_sync (.clk(clk), .rst_n(rst_ni), .d(ack_r), .q(ack_r_s));

  // ---- Done flag ----
  // A flop, so that the AND chain of the heads' flags only ever rises during a drain and
  // pt_ctrl's two flops never see a glitch. A dead ring, or one that stopped with its window
  // flops high, never completes its report and leaves the flag low.
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      seen_t <= 1'b0;
      seen_r <= 1'b0;
      done_q <= 1'b0;
    end else if (!clear_n) begin
      seen_t <= 1'b0;
      seen_r <= 1'b0;
      done_q <= 1'b0;
    end else begin
      seen_t <= seen_t | ack_t_s;
      seen_r <= seen_r | ack_r_s;
      done_q <= seen_t & ~ack_t_s & seen_r & ~ack_r_s;
    end
  end

  assign done_out = done_in & done_q;

  // ---- Frame ----
  // {count_t, count_r, range_hi, win_long, overflow, timeout}; the timeout bit is this head's
  // own done flag, still low at load, so the frame names its own dead ring.
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni)
      frame <= '0;
    else if (load)
      frame <= {count_t, count_r, range, win_len, ovf_t | ovf_r, ~done_q};
    else if (scan_en)
      frame <= {frame[FRAME_BITS-2:0], scan_in};
  end

  assign scan_out = frame[FRAME_BITS-1];

  // ---- Lock-up latch (review R19) ----
  // Open on clk low: the bit for the next head changes half a cycle after this head's edge,
  // so the next head's flop holds against clk skew of up to half a period either way. The
  // chain's own scan_out is the last head's flop, never this latch, so the host's sampling
  // point stays that of a single probe.
  always_latch begin
    if (!clk) scan_next = scan_out;
  end
endmodule
