* probe: the whole Pertherm probe, one high-range conversion, frame decoded from scan_out
* ------------------------------------------------------------------------------------------
* probe.sp   whole probe, one conversion
* ------------------------------------------------------------------------------------------
.include bench/probe_host.spice

* ---- Host requests ----
vstart start_s 0  pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0)
rstart start_s start 1k
vrh    rh_s    0  pwl(0 0 100n 0 100.2n {vdd})
rrh    rh_s    range_hi 1k
* busy falls by 5.55 us at slow_cold; a frame read before it fails the decode
vsen   sen_s   0  pwl(0 0 6.2u 0 6.2002u {vdd} 6.7u {vdd} 6.7002u 0)
rsen   sen_s   scan_en 1k

.control
set filetype=binary
save v(clk) v(tclk) v(rclk) v(ring_en) v(scan_en) v(scan_out) v(busy)
tran 0.1n 6.8u 0 0.1n
write probe.raw v(clk) v(tclk) v(rclk) v(ring_en) v(scan_en) v(scan_out) v(busy)
.endc
.end
