* probe: the whole Pertherm probe, one high-range conversion from power-down, read from scan_out
* ------------------------------------------------------------------------------------------
* probe.sp   whole probe, one conversion from power-down
* ------------------------------------------------------------------------------------------
* bias_on is low, so the bias rests in power-down until the start, as the product normally
* runs. The start comes at 1.5 us, after ring_en's low time since reset has passed, so that
* ring_en waits for the wake alone (WAKE_CYCLES from bias_en's rise).
.include bench/probe_host.spice

* ---- Host requests ----
vstart start_s 0  pwl(0 0 1.5u 0 1.5002u {vdd} 1.7u {vdd} 1.7002u 0)
rstart start_s start 1k
vrh    rh_s    0  pwl(0 0 100n 0 100.2n {vdd})
rrh    rh_s    range_hi 1k
rbon   bias_on 0  1k
* busy falls by 6.3 us at slow_cold; a frame read before it fails the decode
vsen   sen_s   0  pwl(0 0 6.95u 0 6.9502u {vdd} 7.45u {vdd} 7.4502u 0)
rsen   sen_s   scan_en 1k

.control
set filetype=binary
save v(clk) v(tclk) v(rclk) v(ring_en) v(bias_en) v(scan_en) v(scan_out) v(busy)
tran 0.1n 7.55u 0 0.1n
write probe.raw v(clk) v(tclk) v(rclk) v(ring_en) v(bias_en) v(scan_en) v(scan_out) v(busy)
.endc
.end
