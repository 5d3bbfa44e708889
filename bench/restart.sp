* restart: two low-range conversions back to back, the second restarting the stopped ring
* ------------------------------------------------------------------------------------------
* restart.sp   back-to-back conversions, shortest ring-off gap
* ------------------------------------------------------------------------------------------
* start is held high from 0.2 us to 8.5 us, so the second conversion follows the first with the
* shortest ring-off gap that pt_ctrl allows (128 clk cycles): a slow ring must have no edge
* still travelling when it is re-enabled. The first conversion ends by about 7.5 us at every
* corner (slow_cold's low-range ring takes about 2.2 us to drain); its frame is shifted out at
* 8 us, while the second runs, and the second's at 15.2 us.
.include bench/probe_host.spice

* ---- Host requests ----
vstart start_s 0  pwl(0 0 200n 0 200.2n {vdd} 8.5u {vdd} 8.5002u 0)
rstart start_s start 1k
rrh    range_hi 0 1k
vsen   sen_s   0  pwl(0 0 8u 0 8.0002u {vdd} 8.5u {vdd} 8.5002u 0 15.2u 0 15.2002u {vdd}
+                    15.7u {vdd} 15.7002u 0)
rsen   sen_s   scan_en 1k

.control
set filetype=binary
save v(clk) v(tclk) v(rclk) v(ring_en) v(scan_en) v(scan_out) v(busy)
tran 0.1n 15.8u 0 0.1n
write restart.raw v(clk) v(tclk) v(rclk) v(ring_en) v(scan_en) v(scan_out) v(busy)
.endc
.end
