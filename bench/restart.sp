* restart: two low-range conversions back to back, the second restarting the stopped ring
* ------------------------------------------------------------------------------------------
* restart.sp   back-to-back conversions, shortest ring-off gap
* ------------------------------------------------------------------------------------------
* start is held high from 0.2 us to 8.5 us, so the second conversion follows the first with the
* shortest ring-off gap that pt_ctrl allows (128 clk cycles): a slow ring must have no edge
* still travelling when it is re-enabled. bias_on is high, as a host holds it for conversions
* back to back: bias_en rises once, after reset, and stays up between the two conversions.
* At slow_cold, whose low-range ring is the slowest and drains last, busy falls at 6.36 us and
* 12.60 us. The first frame is shifted out at 8 us, while the second conversion runs, and the
* second frame at 13.4 us, 0.8 us (two laps of that ring) after its busy falls; the run ends
* once it is out. A frame shifted out before its busy falls fails the decode.
.include bench/probe_host.spice

* ---- Host requests ----
vstart start_s 0  pwl(0 0 200n 0 200.2n {vdd} 8.5u {vdd} 8.5002u 0)
rstart start_s start 1k
rrh    range_hi 0 1k
rbon   bias_on vdd 1k
vsen   sen_s   0  pwl(0 0 8u 0 8.0002u {vdd} 8.5u {vdd} 8.5002u 0 13.4u 0 13.4002u {vdd}
+                    13.9u {vdd} 13.9002u 0)
rsen   sen_s   scan_en 1k

.control
set filetype=binary
save v(clk) v(tclk) v(rclk) v(ring_en) v(bias_en) v(scan_en) v(scan_out) v(busy)
tran 0.1n 14u 0 0.1n
write restart.raw v(clk) v(tclk) v(rclk) v(ring_en) v(bias_en) v(scan_en) v(scan_out) v(busy)
.endc
.end
