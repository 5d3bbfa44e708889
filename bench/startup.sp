* startup: the self-biased bias cell and the temperature ring from a supply ramp
* ------------------------------------------------------------------------------------------
* startup.sp   bias cell and ring start-up from a supply ramp
* ------------------------------------------------------------------------------------------
* The supply rises from 0 to vdd in 1 us (a regulator's soft start) through 1 ohm; EN follows
* the supply through 2 kohm (the worst case for the bias cell: everything starts at once);
* RANGE low (low range, the slowest ring) behind 2 kohm.
* settle_us = from the supply at 90 % to the later of: VX last leaving a 1 % band around its
* final value, and the third rising edge of the temperature ring's clock.
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice
vsup sup 0 pwl(0 0 0.1u 0 1.1u {vdd})
rsup sup vdd 1
vmid mid 0 {vdd/2}
v90  v90 0 {0.9*vdd}
ren  vdd en 2k
rrg  rg 0 2k
xdut vdd 0 vdd rg en tclk rclk pt_analog
xct  tclk 0 cparasitic c=20f
xcr  rclk 0 cparasitic c=20f
.control
save v(vdd) v(tclk) v(xdut.vx) v(mid) v(v90)

* VX's final value is its mean over the last 0.5 us. The start-up ends near 2 us at slow_cold,
* so the run stops at 3.5 us; a start-up still under way at 3 us would spoil that mean, and the
* run then prints no figure, which fails the row.
let t_final = 3u
let t_end   = 3.5u
tran 0.1n $&t_end
meas tran t90 when v(vdd)=v(v90) rise=1
meas tran vfin avg v(xdut.vx) from=$&t_final to=$&t_end
meas tran tosc when v(tclk)=v(mid) rise=3
let out = abs(v(xdut.vx) - vfin) gt (0.01*abs(vfin))
let tout = vecmax(out*time)
let tdone = tout
if tosc > tdone
  let tdone = tosc
end
let settle   = (tdone - t90)*1e6
let vx_final = vfin
echo "vx_final_v = $&vx_final"
if tdone > t_final
  echo "startup: still settling at $&tdone s, inside the final-value window"
else
  echo "settle_us = $&settle"
end
.endc
.end
