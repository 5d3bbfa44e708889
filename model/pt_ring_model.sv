`timescale 1ns/1fs
// ------------------------------------------------------------------------------------------
// pt_ring_model.sv   ring frequencies from supply and temperature
// ------------------------------------------------------------------------------------------
// Parameters come from a fitted parameter file (model/params/CORNER.par, or the model bench's
// own fit), named by PARAMS or by the plusarg +pt_params=FILE; a missing file or key stops the
// simulation, because a model with default values would look plausible and be wrong.
module pt_ring_model #(
  parameter PARAMS = "model/params/typical.par"
) (
  input  real  vdd,      // supply, V
  input  real  temp_c,   // junction temperature, C
  input  logic range,    // 1 = high range
  output real  f_t_hz,   // temperature ring
  output real  f_r_hz    // reference ring
);
  // ---- Constants ----
  localparam real K_B    = 1.380649e-23;
  localparam real Q_E    = 1.602176634e-19;
  localparam real T0_K   = 300.15;       // 27 C, the fit's reference temperature
  localparam real V0     = 1.2;          // nominal supply
  localparam real N_INV  = 11.0;         // inversions a lap: five pt_tcell and pt_tnand

  // ---- Fitted parameters ----
  // stack current in the low range, EKV form
  real is0_a, is_tc, n_slope, vsum0_v, vsum_tc_v_k, vsum_tc2_v_k2, starve_v;
  // range ratio of the mirror
  real ratio0, ratio_tc_k, ratio_tc2_k2, ratio_v, ratio_v2;
  // starved edge: charge per volt of swing, the opposing threshold, the unstarved part
  real c_eff_f, vx0_v, vx_tc_v_k, vx_tc2_v_k2, t0_s;
  // reference ring, alpha-power inverters into a fixed MIM load
  real r_k, r_mu, r_alpha, vtr0_v, vtr_tc_v_k, r_tc2_k2, r_tv_k_v;

  bit loaded = 1'b0;

  // ---- Parameter file ----
  task automatic load(input string path);
    integer fd, got, n_keys;
    reg [8*160-1:0] line;
    reg [8*32-1:0]  key;
    real value;
    n_keys = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "pt_ring_model: no parameter file %0s", path);
    while (!$feof(fd)) begin
      got = $fgets(line, fd);
      if (got > 0 && $sscanf(line, "%s = %f", key, value) == 2) begin
        n_keys = n_keys + 1;
        case (key)
          "is0_a":         is0_a         = value;
          "is_tc":         is_tc         = value;
          "n_slope":       n_slope       = value;
          "vsum0_v":       vsum0_v       = value;
          "vsum_tc_v_k":   vsum_tc_v_k   = value;
          "vsum_tc2_v_k2": vsum_tc2_v_k2 = value;
          "starve_v":      starve_v      = value;
          "ratio0":        ratio0        = value;
          "ratio_tc_k":    ratio_tc_k    = value;
          "ratio_tc2_k2":  ratio_tc2_k2  = value;
          "ratio_v":       ratio_v       = value;
          "ratio_v2":      ratio_v2      = value;
          "c_eff_f":       c_eff_f       = value;
          "vx0_v":         vx0_v         = value;
          "vx_tc_v_k":     vx_tc_v_k     = value;
          "vx_tc2_v_k2":   vx_tc2_v_k2   = value;
          "t0_s":          t0_s          = value;
          "r_k":           r_k           = value;
          "r_mu":          r_mu          = value;
          "r_alpha":       r_alpha       = value;
          "vtr0_v":        vtr0_v        = value;
          "vtr_tc_v_k":    vtr_tc_v_k    = value;
          "r_tc2_k2":      r_tc2_k2      = value;
          "r_tv_k_v":      r_tv_k_v      = value;
          default: $fatal(1, "pt_ring_model: unknown key %0s in %0s", key, path);
        endcase
      end
    end
    $fclose(fd);
    if (n_keys != 24) $fatal(1, "pt_ring_model: %0d of 24 keys in %0s", n_keys, path);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("pt_params=%s", path)) path = PARAMS;
    load(path);
    loaded = 1'b1;
  end

  // ---- Equations ----
  // Reference ring: f_r = K (T/T0)^-mu (V - V_tr(T))^alpha / V
  //                      x (1 + c2 (T - T0)^2 + c_tv (T - T0) (V - V0))
  function automatic real ref_ring(input real v, input real t);
    real tk, vtr;
    tk  = t + 273.15;
    vtr = vtr0_v + vtr_tc_v_k * (t - 27.0);
    if (v <= vtr) return 0.0;
    return r_k * (tk / T0_K) ** (-r_mu) * (v - vtr) ** r_alpha / v
           * (1.0 + r_tc2_k2 * (t - 27.0) ** 2 + r_tv_k_v * (t - 27.0) * (v - V0));
  endfunction

  // Low-range starve current: I = I_S(T) ln^2(1 + exp((V - V_sum(T)) / (2 n U_T)))
  function automatic real stack_current(input real v, input real t);
    real tk, ut, vsum, x;
    tk   = t + 273.15;
    ut   = K_B * tk / Q_E;
    vsum = vsum0_v + vsum_tc_v_k * (t - 27.0) + vsum_tc2_v_k2 * (t - 27.0) ** 2;
    x    = $ln(1.0 + $exp((v - vsum) / (2.0 * n_slope * ut)));
    return is0_a * (tk / T0_K) ** is_tc * x * x;
  endfunction

  // Range ratio k(T, V) of the mirror
  function automatic real range_ratio(input real v, input real t);
    return ratio0 * (1.0 + ratio_tc_k * (t - 27.0) + ratio_tc2_k2 * (t - 27.0) ** 2
                     + ratio_v * (v - V0) + ratio_v2 * (v - V0) ** 2);
  endfunction

  // Temperature ring: f_t = 1 / (N (C (V - V_x(T)) / (k I (1 + s (V - V0))) + t0 f_r0 / f_r))
  // Each starved edge swings until the opposing unstarved device lets go at V_x(T); the ring's
  // starvers see a drain voltage that moves with the supply unlike the fit's probes (s); the
  // unstarved part is gate delay, so it scales like the reference ring's inverters.
  function automatic real temp_ring(input real v, input real t, input logic hi);
    real current, swing, t_unstarved, fr;
    current = stack_current(v, t) * (1.0 + starve_v * (v - V0)) * (hi ? range_ratio(v, t) : 1.0);
    swing   = v - (vx0_v + vx_tc_v_k * (t - 27.0) + vx_tc2_v_k2 * (t - 27.0) ** 2);
    fr      = ref_ring(v, t);
    if (current <= 0.0 || swing <= 0.0 || fr <= 0.0) return 0.0;
    t_unstarved = t0_s * ref_ring(V0, 27.0) / fr;
    return 1.0 / (N_INV * (c_eff_f * swing / current + t_unstarved));
  endfunction

  always @(vdd, temp_c, range, loaded) begin
    if (loaded) begin
      f_t_hz = temp_ring(vdd, temp_c, range);
      f_r_hz = ref_ring(vdd, temp_c);
    end else begin
      f_t_hz = 0.0;
      f_r_hz = 0.0;
    end
  end
endmodule
