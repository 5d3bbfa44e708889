* supply: analog supply current while sampling in the high range
* ------------------------------------------------------------------------------------------
* supply.sp   analog supply current, high range
* ------------------------------------------------------------------------------------------
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice

* ---- Supply and control ----
vdd  vdd 0 {vdd}
vrg  rg_s 0 pwl(0 0 0.1u 0 0.1002u {vdd})
rrg  rg_s rg 2k
ven  en_s 0 pwl(0 0 0.2u 0 0.2002u {vdd})
ren  en_s en 2k

* ---- Probe and counter clock loads ----
* The counter clock nets hang on the buffers, which draw from VDD, so their charge is counted.
xdut vdd 0 vdd rg en tclk rclk pt_analog
xct  tclk 0 cparasitic c=20f
xcr  rclk 0 cparasitic c=20f

.control
save i(vdd)
tran 0.1n 2.5u

* mean over about 90 periods of either ring, after 1.3 us in the high range
meas tran iavg avg i(vdd) from=1.5u to=2.5u
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
