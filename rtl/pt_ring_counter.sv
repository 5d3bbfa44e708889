// ------------------------------------------------------------------------------------------
// pt_ring_counter.sv   16-bit ring counter with pipelined carry
// ------------------------------------------------------------------------------------------
`timescale 1ns/1ps
// The ring runs up to 400 MHz (2.5 ns at the kit's slow Liberty, 5 % derate), so the carry is
// pipelined in three stages: a 4-bit low stage counts while the synchronised window is high;
// its wrap is registered (cy0) and lands in a 6-bit middle stage on the next ring edge, whose
// wrap is registered again (cy1) and lands in the 6-bit top stage. Only the low stage is gated
// by the window; the registered carries always land, and ack stays high until they have
// (design review R5). A low-stage carry comes at most every 16 edges, so the two carries never
// meet. Saturation is judged on the completed value: a carry into an all-ones top stage sets
// ovf, which forces the reported count to 65535, and the top stage then holds.
//
// Every flop, the window synchroniser included, is cleared asynchronously by clr_n, which the
// clk domain asserts at start and on reset and releases while the ring is stopped (review R4).
module pt_ring_counter (
  input  logic        rclk,   // ring clock (tclk or rclk)
  input  logic        clr_n,  // asynchronous clear, active low, from a clk-domain flop
  input  logic        win,    // counting window, clk domain
  output logic [15:0] count,  // completed count, 65535 once saturated; read when ack is low
  output logic        ovf,    // the completed count passed 65535
  output logic        ack     // high from the window seen open until it is seen closed and the
                              // last carry has landed
);
  logic       win_q;  // window, two ring edges late
  logic [3:0] lo;     // low stage, gated by the window
  logic [5:0] mid;    // middle stage, fed only by cy0
  logic [5:0] top;    // top stage, fed only by cy1
  logic       cy0;    // registered carry out of the low stage
  logic       cy1;    // registered carry out of the middle stage

  pt_sync u_win_sync (.clk(rclk), .rst_n(clr_n), .d(win), .q(win_q));

  always_ff @(posedge rclk or negedge clr_n) begin
    if (!clr_n) begin
      lo  <= '0;
      mid <= '0;
      top <= '0;
      cy0 <= 1'b0;
      cy1 <= 1'b0;
      ovf <= 1'b0;
      ack <= 1'b0;
    end else begin
      if (win_q) lo <= lo + 4'd1;
      cy0 <= win_q & (&lo);
      if (cy0) mid <= mid + 6'd1;
      cy1 <= cy0 & (&mid);
      if (cy1) begin
        if (&top) ovf <= 1'b1;
        else      top <= top + 6'd1;
      end
      ack <= win_q | cy0 | cy1;
    end
  end

  assign count = ovf ? 16'hFFFF : {top, mid, lo};
endmodule
