`timescale 1ns/1fs
// ------------------------------------------------------------------------------------------
// pt_ring_osc.sv   ring clock from a real-valued frequency
// ------------------------------------------------------------------------------------------
// Edges are placed on absolute times, each half period after the last at the frequency of that
// moment, so no rounding of the simulator's time step accumulates over a long window.
module pt_ring_osc (
  input  logic en,      // the ring runs while high, and stops low
  input  real  f_hz,    // frequency; zero or less is a dead ring
  output logic clk
);
  real t_next;

  initial clk = 1'b0;

  always begin
    clk = 1'b0;
    wait (en === 1'b1);
    t_next = $realtime;
    while (en === 1'b1) begin
      if (f_hz > 0.0) begin
        t_next = t_next + 0.5e9 / f_hz;
        #(t_next - $realtime);
        if (en === 1'b1) clk = ~clk;
      end else begin
        @(f_hz, en);
        t_next = $realtime;
      end
    end
  end
endmodule
