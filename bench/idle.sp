* idle: supply current of the analog blocks after a stop and the bias cut
* ------------------------------------------------------------------------------------------
* idle.sp   supply current after the rings stop and the bias is cut
* ------------------------------------------------------------------------------------------
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice

* ---- Supply ----
vdd   vdd    0    {vdd}

* ---- Control, as pt_ctrl drives it ----
* PWL edges of 200 ps behind 2 kohm, low range. The bias is on from the start and EN runs
* both rings from 0.1 to 1.1 us; BIAS_EN falls 1.28 us after EN (RING_OFF_MIN, 128 clk at
* 100 MHz).
ven   en_s   0    pwl(0 0 0.1u 0 0.1002u {vdd} 1.1u {vdd} 1.1002u 0)
ren   en_s   en   2k
vben  ben_s  0    pwl(0 {vdd} 2.38u {vdd} 2.3802u 0)
rben  ben_s  ben  2k
rrg   rg     0    2k

* ---- Probe, ring clocks loaded by their counters' clock nets ----
xdut  vdd 0 ben rg en tclk rclk pt_analog
xct   tclk 0 cparasitic c=20f
xcr   rclk 0 cparasitic c=20f

.control
save i(vdd)

* With the bias cut, the stopped temperature ring's stage outputs and the mirror's nodes
* decay through leakage alone, for about 0.5 ms at typical. The current is averaged from 2
* to 4 ms after BIAS_EN falls, with the step let grow to 10 us since nothing switches then.
* The window's two halves must agree within the figure's resolution of 0.1 nA, or the run
* prints no figure and fails its row.
let t_cut   = 2.38u
let t_from  = t_cut + 2m
let t_half  = t_cut + 3m
let t_to    = t_cut + 4m
let res_ua  = 1e-4
tran 0.1n $&t_to 0 10u
meas tran i_early avg i(vdd) from=$&t_from to=$&t_half
meas tran i_late  avg i(vdd) from=$&t_half to=$&t_to

* figures in uA, rounded to the resolution
let early = floor(-i_early*1e6/res_ua + 0.5)*res_ua
let late  = floor(-i_late*1e6/res_ua + 0.5)*res_ua
let idle  = floor(-(i_early + i_late)/2*1e6/res_ua + 0.5)*res_ua
echo "idle_early_ua = $&early"
echo "idle_late_ua = $&late"
if abs(i_late - i_early)*1e6 > res_ua
  echo "idle: still settling 2 ms after the bias cut ($&early uA, then $&late uA)"
else
  echo "idle_ua = $&idle"
end
.endc
.end
