`timescale 1ns/1fs
// ------------------------------------------------------------------------------------------
// pt_analog_model.sv   real-number model of pt_analog
// ------------------------------------------------------------------------------------------
// Both rings start on EN's rise, the first edge half a period later, and stop with EN low;
// the temperature ring follows RANGE at once (the mirror's settling is not modelled). With
// BIAS_EN low the rings give no edge, and after its rise none for WAKE_NS: a ring enabled in
// that time starts at its end.
module pt_analog_model #(
  parameter      PARAMS  = "model/params/typical.par",
  parameter real WAKE_NS = 330.0   // the wake bench's slowest: slow_cold, after 20 ns of power-down
) (
  input  real  vdd,
  input  real  temp_c,
  input  logic range,
  input  logic en,
  input  logic bias_en,
  output logic tclk,
  output logic rclk
);
  real  f_t_hz, f_r_hz;
  logic awake, run;

  pt_ring_model #(.PARAMS(PARAMS)) rings (
    .vdd(vdd), .temp_c(temp_c), .range(range), .f_t_hz(f_t_hz), .f_r_hz(f_r_hz));

  // ---- Bias wake ----
  // An inertial rise delay: a bias_en pulse shorter than WAKE_NS never wakes the bias, and
  // a fall stops the rings at once.
  assign #(WAKE_NS, 0.0) awake = (bias_en === 1'b1);
  assign run = (en === 1'b1) && awake;

  pt_ring_osc temp_ring (.en(run), .f_hz(f_t_hz), .clk(tclk));
  pt_ring_osc ref_ring  (.en(run), .f_hz(f_r_hz), .clk(rclk));
endmodule
