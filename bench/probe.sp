* probe: the whole Pertherm probe, one high-range conversion, frame decoded from scan_out
* ------------------------------------------------------------------------------------------
* probe.sp   whole probe, one conversion
* ------------------------------------------------------------------------------------------
* pt_analog in transistors, pt_probe (pt_ctrl with one pt_head) in Icarus through d_cosim
* (build/rtl/pt_probe.vvp). ring_en rises 128 clk cycles after reset's release, at about 1.4 us.
* The short window (256 clk cycles, 2.56 us) opens 128 cycles after ring_en rises; busy falls
* once the head has reported (5.55 us at slow_cold), and the frame is shifted out from 6.2 us.
* pertherm/probe.py fails a frame read before busy falls.
.include bench/probe_host.spice

* ---- Host requests ----
vstart start_s 0  pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0)
rstart start_s start 1k
vrh    rh_s    0  pwl(0 0 100n 0 100.2n {vdd})
rrh    rh_s    range_hi 1k
vsen   sen_s   0  pwl(0 0 6.2u 0 6.2002u {vdd} 6.7u {vdd} 6.7002u 0)
rsen   sen_s   scan_en 1k

.control
set filetype=binary
save v(clk) v(tclk) v(rclk) v(ring_en) v(scan_en) v(scan_out) v(busy)
tran 0.1n 6.8u 0 0.1n
write probe.raw v(clk) v(tclk) v(rclk) v(ring_en) v(scan_en) v(scan_out) v(busy)
.endc
.end
