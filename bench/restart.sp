* restart: two low-range conversions back to back, the second restarting the stopped ring
* ------------------------------------------------------------------------------------------
* restart.sp   back-to-back conversions, shortest ring-off gap
* ------------------------------------------------------------------------------------------
* start is held high from 0.2 us to 9.5 us, so the second conversion follows the first with the
* shortest ring-off gap that pt_ctrl allows (128 clk cycles): a slow ring must have no edge
* still travelling when it is re-enabled. The first conversion ends by about 8 us at every
* corner; its frame is shifted out at 10 us, while the second runs, and the second's at 16.5 us.
.include bench/probe_host.spice

* ---- Host requests ----
vstart start_s 0  pwl(0 0 200n 0 200.2n {vdd} 9.5u {vdd} 9.5002u 0)
rstart start_s start 1k
rrh    range_hi 0 1k
vsen   sen_s   0  pwl(0 0 10u 0 10.0002u {vdd} 10.5u {vdd} 10.5002u 0 16.5u 0 16.5002u {vdd}
+                    17u {vdd} 17.0002u 0)
rsen   sen_s   scan_en 1k

.control
set filetype=binary
save v(clk) v(tclk) v(rclk) v(ring_en) v(scan_en) v(scan_out) v(busy)
tran 0.1n 17.1u 0 0.1n
write restart.raw v(clk) v(tclk) v(rclk) v(ring_en) v(scan_en) v(scan_out) v(busy)
.endc
.end
