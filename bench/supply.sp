* supply: supply current of the analog blocks while sampling in the high range
* pt_analog in transistors, alone on its supply source; RANGE high and EN raised with real
* edges behind 2 kohm; each ring clock loaded by its counter's clock net (20 fF, fed by the
* buffer from VDD, so its charge is counted). idd_ua is the mean over 1 us (about 90 periods
* of either ring) once both rings have run for 1.3 us in the high range.
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice
vdd  vdd 0 {vdd}
vrg  rg_s 0 pwl(0 0 0.1u 0 0.1002u {vdd})
rrg  rg_s rg 2k
ven  en_s 0 pwl(0 0 0.2u 0 0.2002u {vdd})
ren  en_s en 2k
xdut vdd 0 rg en tclk rclk pt_analog
xct  tclk 0 cparasitic c=20f
xcr  rclk 0 cparasitic c=20f
.control
save i(vdd)
tran 0.1n 2.5u
meas tran iavg avg i(vdd) from=1.5u to=2.5u
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
