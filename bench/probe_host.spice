* ------------------------------------------------------------------------------------------
* probe_host.spice   host, the probe's logic by d_cosim and the analog probe
* ------------------------------------------------------------------------------------------
* Shared by the probe and restart decks, which add start, range_hi and scan_en.
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice

* ---- Supply ----
vdd    vdd     0  {vdd}

* ---- Operating point ----
* 1 TOhm from every node to ground (about 1 pA, against the 3 uA starve current). With both
* rings stopped, the enable stages hold nodes that carry no current: the starved NAND's PMOS
* starving node, between its starver and an off switch, and the reference NAND's series stack
* below its EN devices, held only by leakage at slow_cold. Without the shunts the operating
* point went to NaN in every stepping method and in the transient fallback (design failure 27).
.option rshunt=1e12

* ---- Host clock and reset ----
* clk at 100 MHz, the rate the logic is timed for: rising edges at 5 ns + k x 10 ns; the host
* changes its inputs between them.
vclk   clk_s   0  pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk   clk_s   clk 50
xcclk  clk     0  cparasitic c=10f
vrst   rst_s   0  pwl(0 0 100n 0 100.2n {vdd})
rrst   rst_s   rst_n 1k
rwl    win_long 0 1k
rsin   scan_in 0 1k

* ---- pt_probe (pt_ctrl with one pt_head) in Icarus ----
* Every bridge into pt_probe has in_low = in_high = vdd/2 and 10 ps delays, so no input is ever
* unknown and no edge counts twice; an unknown output reaches scan_out as vdd/2 and fails the
* decode. The d_cosim path is relative to the run's folder (build/signoff/CONFIG/spec/BENCH/RUN,
* six levels down); ngspice lowercases a path given here.
abrin  [clk rst_n start win_long range_hi tclk rclk scan_en scan_in]
+      [d_clk d_rst_n d_start d_win_long d_range_hi d_tclk d_rclk d_scan_en d_scan_in] adcb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
adut   [d_clk d_rst_n d_start d_win_long d_range_hi d_tclk d_rclk d_scan_en d_scan_in]
+      [d_ring_en d_range d_busy d_scan_out] ptprobe
.model ptprobe d_cosim simulation="ivlng" sim_args=["../../../../../../build/rtl/pt_probe.vvp"]
abrout [d_ring_en d_range d_busy d_scan_out] [en_d range_d busy scan_out] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* ---- Drivers into the analog blocks, as the logic drives them ----
xben   ring_en en_d    vdd 0 sg13g2_buf_2
xbrg   range   range_d vdd 0 sg13g2_buf_2
xcen   ring_en 0 cparasitic c=10f
xcrg   range   0 cparasitic c=10f

* ---- Analog probe, ring clocks loaded by their counters' clock nets ----
xdut   vdd 0 range ring_en tclk rclk pt_analog
xct    tclk 0 cparasitic c=20f
xcr    rclk 0 cparasitic c=20f
