`timescale 1ns/1fs
// ------------------------------------------------------------------------------------------
// tb_model_counts.sv   ring counts of the model over the long window
// ------------------------------------------------------------------------------------------
// Each point of +points=FILE ("temp vdd range res_t res_r") starts both rings, waits a seeded
// random time so that the window falls at a random phase of either ring, and counts rising
// edges over +window_ns. res_t and res_r scale the model's frequencies by (1 + res) before the
// oscillators: the transistor-minus-model residual where the bench has one, else zero.
module tb_model_counts;
  real  vdd = 1.2, temp_c = 27.0, res_t = 0.0, res_r = 0.0;
  logic range = 1'b0, en = 1'b0, counting = 1'b0;
  real  f_t_hz, f_r_hz, f_t_run, f_r_run;
  wire  tclk, rclk;
  integer n_t, n_r;

  pt_ring_model rings (.vdd(vdd), .temp_c(temp_c), .range(range), .f_t_hz(f_t_hz),
                       .f_r_hz(f_r_hz));

  always @(f_t_hz, res_t) f_t_run = f_t_hz * (1.0 + res_t);
  always @(f_r_hz, res_r) f_r_run = f_r_hz * (1.0 + res_r);

  pt_ring_osc temp_ring (.en(en), .f_hz(f_t_run), .clk(tclk));
  pt_ring_osc ref_ring  (.en(en), .f_hz(f_r_run), .clk(rclk));

  always @(posedge tclk) if (counting) n_t = n_t + 1;
  always @(posedge rclk) if (counting) n_r = n_r + 1;

  initial begin
    string  points_file;
    integer fd, got, seed, range_in, points;
    real    window_ns, temp_in, vdd_in, res_t_in, res_r_in;
    reg [8*160-1:0] line;

    if (!$value$plusargs("points=%s", points_file)) $fatal(1, "tb_model_counts: no +points");
    if (!$value$plusargs("window_ns=%f", window_ns)) $fatal(1, "tb_model_counts: no +window_ns");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "tb_model_counts: no +seed");
    fd = $fopen(points_file, "r");
    if (fd == 0) $fatal(1, "tb_model_counts: no points file %0s", points_file);
    points = 0;
    #1;

    while (!$feof(fd)) begin
      got = $fgets(line, fd);
      if (got > 0 && $sscanf(line, "%f %f %d %f %f", temp_in, vdd_in, range_in, res_t_in,
                             res_r_in) == 5) begin
        temp_c = temp_in;
        vdd    = vdd_in;
        range  = range_in[0];
        res_t  = res_t_in;
        res_r  = res_r_in;
        #1;
        en = 1'b1;
        #(100.0 + 1000.0 * (($random(seed) & 32'hFFFF) / 65536.0));
        n_t = 0;
        n_r = 0;
        counting = 1'b1;
        #(window_ns);
        counting = 1'b0;
        en = 1'b0;
        #10;
        $display("count %0.3f %0.4f %0d %0d %0d", temp_c, vdd, range, n_t, n_r);
        points = points + 1;
      end
    end
    $fclose(fd);
    $display("points %0d", points);
    $finish;
  end
endmodule
