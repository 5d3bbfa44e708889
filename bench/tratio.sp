* tratio: range ratio at -40, 27 and 125 C inside one run, and its bow at 27 C
* ------------------------------------------------------------------------------------------
* tratio.sp   range ratio over temperature, both ranges
* ------------------------------------------------------------------------------------------
* Calibration at two temperatures removes a ratio that moves linearly with temperature; the
* bow at 27 C against the line through the ratios at -40 and 125 C is what it leaves.
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice

* ---- Supply and timing level ----
vdd   vdd   0  {vdd}
vmid  mid   0  {vdd/2}

* ---- Control, as in the rings bench ----
ven   en_s  0  pwl(0 0 0.1u 0 0.1002u {vdd} 2.8u {vdd} 2.8002u 0 3.8u 0 3.8002u {vdd})
ren   en_s  en 2k
vrg   rg_s  0  pwl(0 0 2.8u 0 2.8002u {vdd})
rrg   rg_s  rg 2k

* ---- Probe, ring clocks loaded by their counters' clock nets ----
xdut  vdd 0 rg en tclk rclk pt_analog
xct   tclk 0 cparasitic c=20f
xcr   rclk 0 cparasitic c=20f

.control
save v(tclk) v(mid)

* Each window lasts 2.2 us, two periods at the 1 MHz floor; a missing edge fails the run.
let win_lo_start = 0.6u
let win_lo_end   = 2.8u
let win_hi_start = 5.3u
let win_hi_end   = 7.5u

* one run a temperature; each ratio kept in a list, since every tran opens a new plot
set ratio_list = ( )
foreach temp_c -40 27 125
  option temp=$temp_c
  tran 0.1n 7.5u

  meas tran tl1 when v(tclk)=v(mid) rise=1 from=$&win_lo_start to=$&win_lo_end
  meas tran tl2 when v(tclk)=v(mid) rise=2 from=$&win_lo_start to=$&win_lo_end
  let n_lo = floor((win_lo_end - tl1)/(tl2 - tl1))
  if n_lo > 16
    let n_lo = 16
  end
  let k_lo = n_lo + 1
  meas tran tln when v(tclk)=v(mid) rise=$&k_lo from=$&win_lo_start to=$&win_lo_end

  meas tran th1 when v(tclk)=v(mid) rise=1 from=$&win_hi_start to=$&win_hi_end
  meas tran th2 when v(tclk)=v(mid) rise=2 from=$&win_hi_start to=$&win_hi_end
  let n_hi = floor((win_hi_end - th1)/(th2 - th1))
  if n_hi > 32
    let n_hi = 32
  end
  let k_hi = n_hi + 1
  meas tran thn when v(tclk)=v(mid) rise=$&k_hi from=$&win_hi_start to=$&win_hi_end

  let ratio = (n_hi/(thn - th1))/(n_lo/(tln - tl1))
  set ratio_list = ( $ratio_list $&ratio )
end

* bow at 27 C against the straight line through both ends
let ratio_m40 = $ratio_list[1]
let ratio_27  = $ratio_list[2]
let ratio_125 = $ratio_list[3]
let line_27   = ratio_m40 + (ratio_125 - ratio_m40)*67/165
let bow       = 100*(ratio_27/line_27 - 1)
echo "ratio_m40 = $&ratio_m40"
echo "ratio_27 = $&ratio_27"
echo "ratio_125 = $&ratio_125"
echo "ratio_bow_pct = $&bow"
.endc
.end
