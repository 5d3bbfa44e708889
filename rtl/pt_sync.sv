// ------------------------------------------------------------------------------------------
// pt_sync.sv   two-flop synchroniser with asynchronous clear
// ------------------------------------------------------------------------------------------
`timescale 1ns/1ps
// Used for the window into each ring domain, for each ring's report back into clk, and (with
// d tied high) as the reset synchroniser of the clk domain.
module pt_sync (
  input  logic clk,
  input  logic rst_n,  // asynchronous clear, active low
  input  logic d,      // from another domain
  output logic q       // d two clk edges later
);
  logic meta;  // first flop: may go metastable, read only by the second

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= 1'b0;
      q    <= 1'b0;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule
