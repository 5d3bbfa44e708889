`timescale 1ns/1fs
// ------------------------------------------------------------------------------------------
// tb_model_points.sv   model frequencies at fixed points, for the tests
// ------------------------------------------------------------------------------------------
module tb_model_points;
  real  vdd = 1.2, temp_c = 27.0;
  logic range = 1'b0;
  real  f_t_hz, f_r_hz;

  pt_ring_model rings (.vdd(vdd), .temp_c(temp_c), .range(range), .f_t_hz(f_t_hz),
                       .f_r_hz(f_r_hz));

  task automatic show(input real t, input real v, input logic hi);
    temp_c = t;
    vdd    = v;
    range  = hi;
    #1;
    $display("point %0.3f %0.4f %0d %0.12e %0.12e", temp_c, vdd, range, f_t_hz, f_r_hz);
  endtask

  initial begin
    #1;
    show(-40.0, 1.14, 1'b0);
    show(27.0,  1.20, 1'b0);
    show(27.0,  1.20, 1'b1);
    show(125.0, 1.26, 1'b1);
    show(60.0,  1.17, 1'b0);
    $finish;
  end
endmodule
