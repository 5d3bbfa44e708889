* corners: ring frequencies and supply current in one range
* ------------------------------------------------------------------------------------------
* corners.sp   ring frequencies and supply current in one range
* ------------------------------------------------------------------------------------------
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice
.param range=0

* ---- Supply and control ----
vdd  vdd 0 {vdd}
vmid mid 0 {vdd/2}
vrg  rg_s 0 {range*vdd}
rrg  rg_s rg 2k
ven  en_s 0 pwl(0 0 0.2u 0 0.2002u {vdd})
ren  en_s en 2k

* ---- Probe and counter clock loads ----
xdut vdd 0 vdd rg en tclk rclk pt_analog
xct  tclk 0 cparasitic c=20f
xcr  rclk 0 cparasitic c=20f

.control
save v(tclk) v(rclk) v(mid) i(vdd)
tran 0.1n 3u

* The window from 0.8 to 3 us holds two periods at the 1 MHz floor; a missing edge fails the run.
meas tran t1 when v(tclk)=v(mid) rise=1 from=0.8u to=3u
meas tran t2 when v(tclk)=v(mid) rise=2 from=0.8u to=3u
meas tran r1 when v(rclk)=v(mid) rise=1 from=0.8u to=3u
meas tran r9 when v(rclk)=v(mid) rise=9 from=0.8u to=3u
meas tran iavg avg i(vdd) from=1u to=3u
let ft = 1/(t2-t1)/1e6
let fr = 8/(r9-r1)/1e6
let idd = -iavg*1e6
echo "ft_mhz = $&ft"
echo "fr_mhz = $&fr"
echo "idd_ua = $&idd"
.endc
.end
