* rings: both rings in both ranges, each started from its own EN edge
* ------------------------------------------------------------------------------------------
* rings.sp   ring frequencies, both ranges, from the enable edge
* ------------------------------------------------------------------------------------------
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice

* ---- Supply and timing level ----
vdd   vdd   0  {vdd}
vmid  mid   0  {vdd/2}

* ---- Control, as pt_ctrl drives it ----
* PWL edges of 200 ps behind 2 kohm, a standard cell's output resistance. Low range from the
* EN edge at 0.1 us; EN falls and RANGE rises at 2.8 us; EN rises again at 3.8 us, one lap of
* a 1 MHz ring later; the high range is measured 2.5 us after the range change.
ven   en_s  0  pwl(0 0 0.1u 0 0.1002u {vdd} 2.8u {vdd} 2.8002u 0 3.8u 0 3.8002u {vdd})
ren   en_s  en 2k
vrg   rg_s  0  pwl(0 0 2.8u 0 2.8002u {vdd})
rrg   rg_s  rg 2k

* ---- Probe, ring clocks loaded by their counters' clock nets ----
xdut  vdd 0 rg en tclk rclk pt_analog
xct   tclk 0 cparasitic c=20f
xcr   rclk 0 cparasitic c=20f

.control
save v(tclk) v(rclk) v(mid)
tran 0.1n 7.5u

* Each window lasts 2.2 us, so it holds two periods of a ring at the 1 MHz floor. A ring
* that gives fewer than two rising edges inside its own window fails its measure, and the run
* with it; no edge is ever taken from the next segment.
let win_lo_start = 0.6u
let win_lo_end   = 2.8u
let win_hi_start = 5.3u
let win_hi_end   = 7.5u

* low range
meas tran tl1 when v(tclk)=v(mid) rise=1 from=$&win_lo_start to=$&win_lo_end
meas tran tl2 when v(tclk)=v(mid) rise=2 from=$&win_lo_start to=$&win_lo_end
let n_lo = floor((win_lo_end - tl1)/(tl2 - tl1))
if n_lo > 16
  let n_lo = 16
end
let k_lo = n_lo + 1
meas tran tln when v(tclk)=v(mid) rise=$&k_lo from=$&win_lo_start to=$&win_lo_end

* reference ring, in the low-range segment
meas tran tr1 when v(rclk)=v(mid) rise=1 from=$&win_lo_start to=$&win_lo_end
meas tran tr17 when v(rclk)=v(mid) rise=17 from=$&win_lo_start to=$&win_lo_end

* high range
meas tran th1 when v(tclk)=v(mid) rise=1 from=$&win_hi_start to=$&win_hi_end
meas tran th2 when v(tclk)=v(mid) rise=2 from=$&win_hi_start to=$&win_hi_end
let n_hi = floor((win_hi_end - th1)/(th2 - th1))
if n_hi > 32
  let n_hi = 32
end
let k_hi = n_hi + 1
meas tran thn when v(tclk)=v(mid) rise=$&k_hi from=$&win_hi_start to=$&win_hi_end

let ft_lo = n_lo/(tln - tl1)/1e6
let ft_hi = n_hi/(thn - th1)/1e6
let fr    = 16/(tr17 - tr1)/1e6
let ratio = ft_hi/ft_lo
echo "ft_lo_mhz = $&ft_lo"
echo "ft_hi_mhz = $&ft_hi"
echo "fr_mhz = $&fr"
echo "ratio = $&ratio"
.endc
.end
