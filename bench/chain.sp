* chain: two probes under one pt_ctrl, one high-range conversion, both frames from scan_out
* ------------------------------------------------------------------------------------------
* chain.sp   two-probe chain, one conversion, 72-bit read
* ------------------------------------------------------------------------------------------
.include bench/host.spice

* ---- Host requests ----
vstart start_s 0  pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0)
rstart start_s start 1k
vrh    rh_s    0  pwl(0 0 100n 0 100.2n {vdd})
rrh    rh_s    range_hi 1k
* scan_en changes 3 ns after a rising edge, so that the falling edge before each shift sees it
* as the heads' next rising edge does: the bench samples scan_out on that falling edge. Its 76
* edges shift both frames and then four bits of scan_in (tied high), which show that the chain
* is exactly 72 bits long.
vsen   sen_s   0  pwl(0 0 6.198u 0 6.1982u {vdd} 6.958u {vdd} 6.9582u 0)
rsen   sen_s   scan_en 1k
rsin   scan_in vdd 1k
* bias_on low: the conversion starts from power-down, as the product normally runs
rbon   bias_on 0   1k

* ---- chain_logic (pt_ctrl with two pt_head) in Icarus ----
* The d_cosim path is relative to the run's folder, six levels down.
abrin  [clk rst_n start win_long range_hi bias_on tclk0 rclk0 tclk1 rclk1 scan_en scan_in]
+      [d_clk d_rst_n d_start d_win_long d_range_hi d_bias_on d_tclk0 d_rclk0 d_tclk1 d_rclk1
+       d_scan_en d_scan_in] adcb
adut   [d_clk d_rst_n d_start d_win_long d_range_hi d_bias_on d_tclk0 d_rclk0 d_tclk1 d_rclk1
+       d_scan_en d_scan_in] [d_ring_en d_bias_en d_range d_busy d_scan_out] ptchain
.model ptchain d_cosim simulation="ivlng" sim_args=["../../../../../../build/rtl/chain_logic.vvp"]
abrout [d_ring_en d_bias_en d_range d_busy d_scan_out] [ring_en bias_en range busy scan_out] dacb

* ---- Probe 0: drivers, analog probe, ring clock loads ----
* Each probe has its own drivers on ring_en, bias_en and range, as each pt_analog sits at its
* own hot spot.
xben0  en0     ring_en vdd 0 sg13g2_buf_2
xbbe0  ben0    bias_en vdd 0 sg13g2_buf_2
xbrg0  rg0     range   vdd 0 sg13g2_buf_2
xcen0  en0     0 cparasitic c=10f
xcbe0  ben0    0 cparasitic c=10f
xcrg0  rg0     0 cparasitic c=10f
xdut0  vdd 0 ben0 rg0 en0 tclk0 rclk0 pt_analog
xct0   tclk0   0 cparasitic c=20f
xcr0   rclk0   0 cparasitic c=20f

* ---- Probe 1: the same, 50 K warmer ----
xben1  en1     ring_en vdd 0 sg13g2_buf_2
xbbe1  ben1    bias_en vdd 0 sg13g2_buf_2
xbrg1  rg1     range   vdd 0 sg13g2_buf_2
xcen1  en1     0 cparasitic c=10f
xcbe1  ben1    0 cparasitic c=10f
xcrg1  rg1     0 cparasitic c=10f
xdut1  vdd 0 ben1 rg1 en1 tclk1 rclk1 pt_analog
xct1   tclk1   0 cparasitic c=20f
xcr1   rclk1   0 cparasitic c=20f

.control
set filetype=binary
set warm_k = 50
set root = ../../../../../..

* probe 1's temperature offset, one alter a device
* ngspice's .temp is global, and the kit's sg13_lv subcircuits take an offset only as their own
* trise (the PSP model's DTA), which the netlists do not pass. So pertherm/chain.py reads the
* expanded listing and writes one alter a device of xdut1 (DTA on each MOS, dtemp on each
* capacitor and resistor), sourced before the transient; the bench's post fails the run if no
* device was altered or if head 1's temperature ring is not the faster.
listing e > chain_listing.txt
shell PYTHONPATH=$root python3 -m pertherm.chain warm chain_listing.txt xdut1 $warm_k chain_warm.ngs
source chain_warm.ngs

save v(clk) v(busy) v(ring_en) v(scan_en) v(scan_out) v(tclk0) v(rclk0) v(tclk1) v(rclk1)
tran 0.1n 7.1u 0 0.1n
write chain.raw v(clk) v(busy) v(ring_en) v(scan_en) v(scan_out) v(tclk0) v(rclk0) v(tclk1) v(rclk1)
.endc
.end
