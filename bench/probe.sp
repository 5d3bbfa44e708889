* probe: the whole Pertherm probe, three conversions, frames decoded from scan_out
* pt_analog in transistors; pt_ctrl (rtl/) in Icarus through d_cosim, compiled by `make netlist`
* into build/rtl/pt_ctrl.vvp. Three conversions with the short window (256 clk cycles, 5.12 us),
* start held high from 0.2 us to 25 us so that each follows the last back to back:
*   1. low range;
*   2. low range again: pt_ctrl restarts the ring with the shortest gap it allows (issue 4,
*      case 2: old edges must not still travel in a slow ring when it is re-enabled);
*   3. high range (range_hi rises at 14 us, while conversion 2 runs; latched at the next start).
* A conversion takes about 9.3 us at typical and up to about 11 us where the slowest ring
* drains its counter (slow_cold, low range). Each frame is shifted out after its conversion and
* before the next ends (11.5, 22.5 and 33.5 us) and decoded by pertherm/probe.py, which holds
* each count against the ring's frequency times the window, both measured in this run
* (figures count_err_lsb, restart_err_lsb, frame_flag_errors) and checks that each frame was
* read after its own conversion ended.
* Review R6: every adc_bridge into pt_ctrl has in_low = in_high = vdd/2 and 10 ps delays, so
* no input is ever unknown; an unknown output reaches scan_out as vdd/2 and fails the decode.
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice
vdd  vdd 0 {vdd}

* ---- the host: clock and control through a real source impedance with real edges ----
* clk 50 MHz, rising edges at 10 ns + k x 20 ns; the host changes its inputs on falling edges
vclk   clk_s 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk   clk_s clk 50
xcclk  clk 0 cparasitic c=10f
vrst   rst_s 0 pwl(0 0 100n 0 100.2n {vdd})
rrst   rst_s rst_n 1k
vstart start_s 0 pwl(0 0 200n 0 200.2n {vdd} 25u {vdd} 25.0002u 0)
rstart start_s start 1k
vrh    rh_s 0 pwl(0 0 14u 0 14.0002u {vdd})
rrh    rh_s range_hi 1k
rwl    win_long 0 1k
vsen   sen_s 0 pwl(0 0 11.5u 0 11.5002u {vdd} 12.3u {vdd} 12.3002u 0
+ 22.5u 0 22.5002u {vdd} 23.3u {vdd} 23.3002u 0 33.5u 0 33.5002u {vdd} 34.3u {vdd} 34.3002u 0)
rsen   sen_s scan_en 1k
rsin   scan_in 0 1k

* ---- pt_ctrl in Icarus ----
abrin [clk rst_n start win_long range_hi tclk rclk scan_en scan_in]
+ [d_clk d_rst_n d_start d_win_long d_range_hi d_tclk d_rclk d_scan_en d_scan_in] adcb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* Inputs in pt_ctrl's port order, then its outputs. The path is relative to the run's folder
* (build/signoff/CONFIG/spec/probe/RUN, six levels down): ngspice lowercases a path given here.
adut [d_clk d_rst_n d_start d_win_long d_range_hi d_tclk d_rclk d_scan_en d_scan_in]
+ [d_ring_en d_range d_busy d_scan_out] ptctrl
.model ptctrl d_cosim simulation="ivlng" sim_args=["../../../../../../build/rtl/pt_ctrl.vvp"]
abrout [d_ring_en d_range d_busy d_scan_out] [en_d range_d busy scan_out] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
* ring_en and range reach the analog blocks through the kit's buf_2, as the logic drives them
xben   ring_en en_d    vdd 0 sg13g2_buf_2
xbrg   range range_d vdd 0 sg13g2_buf_2
xcen   ring_en 0 cparasitic c=10f
xcrg   range 0 cparasitic c=10f

* ---- the analog probe; each ring clock loaded by its counter's clock net ----
xdut vdd 0 range ring_en tclk rclk pt_analog
xct  tclk 0 cparasitic c=20f
xcr  rclk 0 cparasitic c=20f

.control
set filetype=binary
save v(clk) v(tclk) v(rclk) v(ring_en) v(scan_en) v(scan_out) v(busy)
tran 0.1n 34.4u
write probe.raw v(clk) v(tclk) v(rclk) v(ring_en) v(scan_en) v(scan_out) v(busy)
.endc
.end
