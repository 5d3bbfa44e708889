* wake: the temperature ring's frequency after the bias wakes, low range
* ------------------------------------------------------------------------------------------
* wake.sp   bias wake from power-down, or after a short power-down
* ------------------------------------------------------------------------------------------
* The temperature path of pt_analog alone, as in the tsense bench: the reference ring takes no
* part in the wake, and its edges would set the time step.
.include spice/pt_tring.spice

* ---- Operating point and accuracy ----
* 1 TOhm from every node to ground, as in the probe decks (design failure 27). reltol 1e-4:
* at ngspice's 1e-3 a ring's period wanders by 1 % from one lap to the next (design failure
* 28), twenty times the band that the wake is read to.
.option rshunt=1e12 reltol=1e-4

* ---- Supply and control ----
* Case 0 starts from the operating point with BIAS_EN low, as the product rests between
* conversions; case 1 from the operating point with the bias on and the ring stopped, as a
* conversion leaves it, then t_off of power-down from 0.1 us. EN follows BIAS_EN's rise by
* 10 ns, so that the ring's frequency is seen from the start of the wake. Edges of 200 ps
* behind 2 kohm, as pt_ctrl's drivers give them; low range.
.param case  = 0
.param t_off = 20n
.param t_up  = {0.2u+case*(t_off-0.1u)}
vdd   vdd   0  {vdd}
vben  ben_s 0  pwl(0 {case*vdd} 0.1u {case*vdd} 0.1002u 0 {t_up} 0 {t_up + 0.2n} {vdd})
rben  ben_s ben 2k
ven   en_s  0  pwl(0 0 {t_up + 10n} 0 {t_up + 10.2n} {vdd})
ren   en_s  en 2k
rrg   rg    0  2k

* ---- Temperature path of pt_analog, ring clock loaded by its counter's clock net ----
xbias vddb 0 vx vbn pt_bias
xmir  vdd 0 rg vbp vbn t pt_mirror
xtr   vdd 0 vbp vbn en tap pt_tring
xbt   vdd 0 ben tap tclk pt_tbuf
xct   tclk 0 cparasitic c=20f

* ---- Power-down cell and start-up leg ----
xpdn  vdd 0 ben benb vddb vx vbn vbp t pt_pdn
xsu   vdd 0 benb t vbp vbn pt_start

.control
* The wake is read against the frequency over the run's last two windows (pertherm/wake.py:
* as many whole periods as fit in 1 us, at most 16). The run holds 0.8 us after EN for the wake,
* then three windows, so that at least one window lies between the wake and the settled tail;
* it pauses every 0.1 us until it knows the ring's period, and ends once those windows have
* passed. A ring that gives fewer than two edges by 8 us fails its measure and the run.
set filetype=binary
save v(tclk) v(ben) v(en) v(vbp) v(t)
let t_first = 0.4u
let t_last  = 8u
let t_check = t_first
let t_need  = t_last
let t_prev  = 0
stop when time > $&t_check
tran 0.1n $&t_last
while t_check < t_need
  let n_pts = length(time)
  let t_now = time[n_pts-1]
  * a transient that no longer advances has stopped: leave, and let the measure fail
  if t_now <= t_prev
    break
  end
  let t_prev = t_now
  let half  = 0.5*v(ben)[n_pts-1]
  meas tran t_en when v(en)=$&half rise=1
  let up    = v(tclk) gt half
  let rises = up[1,n_pts-1] gt up[0,n_pts-2]
  let n_up  = floor(mean(rises*(time[1,n_pts-1] gt t_en))*(n_pts-1) + 0.5)
  let t_check = t_now + 0.1u
  if n_up >= 3
    meas tran t_a when v(tclk)=$&half rise=2 from=$&t_en
    meas tran t_b when v(tclk)=$&half rise=3 from=$&t_en
    let period = t_b - t_a
    let n_win  = floor(1u/period)
    if n_win < 1
      let n_win = 1
    end
    if n_win > 16
      let n_win = 16
    end
    let t_need  = t_en + 0.8u + (3*n_win + 0.5)*period
    if t_need > t_last
      let t_need = t_last
    end
    let t_check = t_need
  end
  delete all
  if t_check < t_last
    stop when time > $&t_check
  end
  resume
end
delete all
write wake.raw v(tclk) v(ben) v(en) v(vbp) v(t)
.endc
.end
