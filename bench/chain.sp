* chain: two probes under one pt_ctrl, one high-range conversion, both frames from scan_out
* ------------------------------------------------------------------------------------------
* chain.sp   two-probe chain, one conversion, 72-bit read
* ------------------------------------------------------------------------------------------
* Two pt_analog in transistors, each with its own pt_head, under one pt_ctrl; the logic runs in
* Icarus through d_cosim (build/rtl/chain_logic.vvp). Head 0 takes the host's scan_in and
* head 1 drives scan_out, so head 1's frame is shifted out first. The conversion runs as in the
* probe bench (ring_en at about 1.4 us, the short window 128 clk cycles later); both frames are
* shifted out from 6.2 us over 76 clk edges, the last four of which return scan_in (tied high)
* to show that the chain is exactly 72 bits long.
*
* Head 0 runs at the corner's temperature and head 1 50 K above it. ngspice's .temp is global,
* and the kit's sg13_lv subcircuits take a temperature offset only as their own parameter trise
* (the PSP model's DTA), which the extracted and schematic netlists do not pass and which a
* subcircuit's default hides from any value set above it. The offset is therefore set on every
* device of xdut1 after parsing: the control block lists the expanded circuit, pertherm/chain.py
* writes one alter a device (DTA on each MOS, dtemp on each capacitor and resistor, which
* moves the MIM loads by their own temperature coefficient), and the block sources it before
* the transient. pertherm/chain.py fails the run if no device was altered or if head 1's
* temperature ring is not the faster.
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice

* ---- Supply ----
vdd    vdd     0  {vdd}

* ---- Operating point ----
* As in the probe bench: 1 TOhm from every node to ground holds the stopped rings' floating
* enable-stage nodes, without which the operating point goes to NaN.
.option rshunt=1e12

* ---- Host clock, reset and requests ----
* clk at 100 MHz: rising edges at 5 ns + k x 10 ns; the host changes its inputs between them.
vclk   clk_s   0  pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk   clk_s   clk 50
xcclk  clk     0  cparasitic c=10f
vrst   rst_s   0  pwl(0 0 100n 0 100.2n {vdd})
rrst   rst_s   rst_n 1k
rwl    win_long 0 1k
vstart start_s 0  pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0)
rstart start_s start 1k
vrh    rh_s    0  pwl(0 0 100n 0 100.2n {vdd})
rrh    rh_s    range_hi 1k
* scan_en changes 3 ns after a rising edge, so that the falling edge before each shift sees it
* as the heads' next rising edge does: the bench samples scan_out on that falling edge.
vsen   sen_s   0  pwl(0 0 6.198u 0 6.1982u {vdd} 6.958u {vdd} 6.9582u 0)
rsen   sen_s   scan_en 1k
rsin   scan_in vdd 1k

* ---- chain_logic (pt_ctrl with two pt_head) in Icarus ----
* Bridges as in the probe bench: in_low = in_high = vdd/2 and 10 ps delays, so no input is
* unknown and no edge counts twice; an unknown output reaches scan_out as vdd/2 and fails the
* decode. The d_cosim path is relative to the run's folder, six levels down.
abrin  [clk rst_n start win_long range_hi tclk0 rclk0 tclk1 rclk1 scan_en scan_in]
+      [d_clk d_rst_n d_start d_win_long d_range_hi d_tclk0 d_rclk0 d_tclk1 d_rclk1 d_scan_en
+       d_scan_in] adcb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
adut   [d_clk d_rst_n d_start d_win_long d_range_hi d_tclk0 d_rclk0 d_tclk1 d_rclk1 d_scan_en
+       d_scan_in] [d_ring_en d_range d_busy d_scan_out] ptchain
.model ptchain d_cosim simulation="ivlng" sim_args=["../../../../../../build/rtl/chain_logic.vvp"]
abrout [d_ring_en d_range d_busy d_scan_out] [ring_en range busy scan_out] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* ---- Probe 0: drivers, analog probe, ring clock loads ----
* Each probe has its own drivers on ring_en and range, as each pt_analog sits at its own hot
* spot.
xben0  en0     ring_en vdd 0 sg13g2_buf_2
xbrg0  rg0     range   vdd 0 sg13g2_buf_2
xcen0  en0     0 cparasitic c=10f
xcrg0  rg0     0 cparasitic c=10f
xdut0  vdd 0 rg0 en0 tclk0 rclk0 pt_analog
xct0   tclk0   0 cparasitic c=20f
xcr0   rclk0   0 cparasitic c=20f

* ---- Probe 1: the same, 50 K warmer ----
xben1  en1     ring_en vdd 0 sg13g2_buf_2
xbrg1  rg1     range   vdd 0 sg13g2_buf_2
xcen1  en1     0 cparasitic c=10f
xcrg1  rg1     0 cparasitic c=10f
xdut1  vdd 0 rg1 en1 tclk1 rclk1 pt_analog
xct1   tclk1   0 cparasitic c=20f
xcr1   rclk1   0 cparasitic c=20f

.control
set filetype=binary
set warm_k = 50
set root = ../../../../../..

* probe 1's temperature offset, one alter a device
listing e > chain_listing.txt
shell PYTHONPATH=$root python3 -m pertherm.chain warm chain_listing.txt xdut1 $warm_k chain_warm.ngs
source chain_warm.ngs

save v(clk) v(busy) v(ring_en) v(scan_en) v(scan_out) v(tclk0) v(rclk0) v(tclk1) v(rclk1)
tran 0.1n 7.1u 0 0.1n
write chain.raw v(clk) v(busy) v(ring_en) v(scan_en) v(scan_out) v(tclk0) v(rclk0) v(tclk1) v(rclk1)
.endc
.end
