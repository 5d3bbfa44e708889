* ------------------------------------------------------------------------------------------
* probe_host.spice   host, the probe's logic by d_cosim and the analog probe
* ------------------------------------------------------------------------------------------
* Shared by the probe and restart decks, which add start, range_hi, bias_on and scan_en.
.include bench/host.spice

* ---- pt_probe (pt_ctrl with one pt_head) in Icarus ----
* The d_cosim path is relative to the run's folder (build/signoff/CONFIG/spec/BENCH/RUN,
* six levels down); ngspice lowercases a path given here.
abrin  [clk rst_n start win_long range_hi bias_on tclk rclk scan_en scan_in]
+      [d_clk d_rst_n d_start d_win_long d_range_hi d_bias_on d_tclk d_rclk d_scan_en d_scan_in]
+      adcb
adut   [d_clk d_rst_n d_start d_win_long d_range_hi d_bias_on d_tclk d_rclk d_scan_en d_scan_in]
+      [d_ring_en d_bias_en d_range d_busy d_scan_out] ptprobe
.model ptprobe d_cosim simulation="ivlng" sim_args=["../../../../../../build/rtl/pt_probe.vvp"]
abrout [d_ring_en d_bias_en d_range d_busy d_scan_out] [en_d ben_d range_d busy scan_out] dacb
rsin   scan_in 0 1k

* ---- Drivers into the analog blocks, as the logic drives them ----
xben   ring_en en_d    vdd 0 sg13g2_buf_2
xbben  bias_en ben_d   vdd 0 sg13g2_buf_2
xbrg   range   range_d vdd 0 sg13g2_buf_2
xcen   ring_en 0 cparasitic c=10f
xcben  bias_en 0 cparasitic c=10f
xcrg   range   0 cparasitic c=10f

* ---- Analog probe, ring clocks loaded by their counters' clock nets ----
xdut   vdd 0 bias_en range ring_en tclk rclk pt_analog
xct    tclk 0 cparasitic c=20f
xcr    rclk 0 cparasitic c=20f
