* tmc: temperature ring frequency in both ranges at 27 C and 1.2 V, one mismatch draw a sample
* ------------------------------------------------------------------------------------------
* tmc.sp   temperature path mismatch, both ranges
* ------------------------------------------------------------------------------------------
* The reference ring, which no mismatch row reads, is left out to keep 30 samples short.
.include spice/pt_tring.spice

* ---- Supply and timing level ----
vdd   vdd   0  {vdd}
vmid  mid   0  {vdd/2}

* ---- Control ----
* Low range from the EN edge at 0.1 us; EN falls and RANGE rises at 2.7 us; EN rises again
* at 3.7 us, one lap of a 1 MHz ring later; the high range is measured from 4.2 us, 1.5 us
* after the range change (the mirror settles in well under 1 us at 27 C).
ven   en_s  0  pwl(0 0 0.1u 0 0.1002u {vdd} 2.7u {vdd} 2.7002u 0 3.7u 0 3.7002u {vdd})
ren   en_s  en 2k
vrg   rg_s  0  pwl(0 0 2.7u 0 2.7002u {vdd})
rrg   rg_s  rg 2k

* ---- Temperature path of pt_analog ----
xbias vdd 0 vx vbn pt_bias
xmir  vdd 0 rg vbp vbn pt_mirror
xtr   vdd 0 vbp vbn en tosc pt_tring
xbt   vdd 0 tosc tclk pt_buf
xct   tclk 0 cparasitic c=20f

.control
save v(tclk) v(mid)
tran 0.1n 6.4u

* Each window lasts 2.2 us, two periods at the 1 MHz floor; a missing edge fails the run.
let win_lo_start = 0.5u
let win_lo_end   = 2.7u
let win_hi_start = 4.2u
let win_hi_end   = 6.4u

* low range
meas tran tl1 when v(tclk)=v(mid) rise=1 from=$&win_lo_start to=$&win_lo_end
meas tran tl2 when v(tclk)=v(mid) rise=2 from=$&win_lo_start to=$&win_lo_end
let n_lo = floor((win_lo_end - tl1)/(tl2 - tl1))
if n_lo > 16
  let n_lo = 16
end
let k_lo = n_lo + 1
meas tran tln when v(tclk)=v(mid) rise=$&k_lo from=$&win_lo_start to=$&win_lo_end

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
echo "ft_lo_mhz = $&ft_lo"
echo "ft_hi_mhz = $&ft_hi"
.endc
.end
