* tsense: temperature ring sensitivity, low range, at -40, 27 and 125 C inside one run
* ------------------------------------------------------------------------------------------
* tsense.sp   temperature ring sensitivity, low range
* ------------------------------------------------------------------------------------------
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice

* ---- Supply and timing level ----
vdd   vdd   0  {vdd}
vmid  mid   0  {vdd/2}

* ---- Control ----
ven   en_s  0  pwl(0 0 0.1u 0 0.1002u {vdd})
ren   en_s  en 2k
rrg   rg    0  2k

* ---- Probe, ring clocks loaded by their counters' clock nets ----
xdut  vdd 0 rg en tclk rclk pt_analog
xct   tclk 0 cparasitic c=20f
xcr   rclk 0 cparasitic c=20f

.control
save v(tclk) v(mid)

* The window from 0.6 to 2.8 us holds two periods of a ring at the 1 MHz floor; fewer than
* two rising edges inside it fail the measure and the run.
let win_start = 0.6u
let win_end   = 2.8u

* one run a temperature; each frequency kept in a list, since every tran opens a new plot
set f_list = ( )
foreach temp_c -40 27 125
  option temp=$temp_c
  tran 0.1n 2.8u
  meas tran t1 when v(tclk)=v(mid) rise=1 from=$&win_start to=$&win_end
  meas tran t2 when v(tclk)=v(mid) rise=2 from=$&win_start to=$&win_end
  let n = floor((win_end - t1)/(t2 - t1))
  if n > 16
    let n = 16
  end
  let k = n + 1
  meas tran tn when v(tclk)=v(mid) rise=$&k from=$&win_start to=$&win_end
  let f = n/(tn - t1)
  set f_list = ( $f_list $&f )
end

* results
let ft_m40_mhz = $f_list[1]/1e6
let ft_27_mhz  = $f_list[2]/1e6
let ft_125_mhz = $f_list[3]/1e6
let sens       = 100*(ft_125_mhz - ft_m40_mhz)/165/ft_27_mhz
echo "ft_m40_mhz = $&ft_m40_mhz"
echo "ft_27_mhz = $&ft_27_mhz"
echo "ft_125_mhz = $&ft_125_mhz"
echo "sens_pct_per_k = $&sens"
.endc
.end
