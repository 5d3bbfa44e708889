`timescale 1ns/1fs
// ------------------------------------------------------------------------------------------
// pt_analog_model.sv   real-number model of pt_analog
// ------------------------------------------------------------------------------------------
// Both rings start on EN's rise, the first edge half a period later, and stop with EN low;
// the temperature ring follows RANGE at once (the mirror's settling is not modelled).
module pt_analog_model #(
  parameter PARAMS = "model/params/typical.par"
) (
  input  real  vdd,
  input  real  temp_c,
  input  logic range,
  input  logic en,
  output logic tclk,
  output logic rclk
);
  real f_t_hz, f_r_hz;

  pt_ring_model #(.PARAMS(PARAMS)) rings (
    .vdd(vdd), .temp_c(temp_c), .range(range), .f_t_hz(f_t_hz), .f_r_hz(f_r_hz));

  pt_ring_osc temp_ring (.en(en), .f_hz(f_t_hz), .clk(tclk));
  pt_ring_osc ref_ring  (.en(en), .f_hz(f_r_hz), .clk(rclk));
endmodule
