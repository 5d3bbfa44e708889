* tap: the temperature ring's tapped node, its highest low level, low range
* ------------------------------------------------------------------------------------------
* tap.sp   low level of the ring's tap, low range
* ------------------------------------------------------------------------------------------
* The temperature path of pt_analog alone, as in the tsense bench: the reference ring, which
* this row does not read, is left out.
.include spice/pt_tring.spice

* ---- Supply and timing level ----
vdd   vdd   0  {vdd}
vmid  mid   0  {vdd/2}

* ---- Control: low range, bias on, EN from 0.1 us ----
ven   en_s  0  pwl(0 0 0.1u 0 0.1002u {vdd})
ren   en_s  en 2k
rrg   rg    0  2k

* ---- Temperature path of pt_analog, ring clock loaded by its counter's clock net ----
xbias vddb 0 vx vbn pt_bias
xmir  vdd 0 rg vbp vbn t pt_mirror
xtr   vdd 0 vbp vbn en tap pt_tring
xbt   vdd 0 vdd tap tclk pt_tbuf
xct   tclk 0 cparasitic c=20f

* ---- Power-down cell and start-up leg, BIAS_EN held high ----
xpdn  vdd 0 vdd benb vddb vx vbn vbp t pt_pdn
xsu   vdd 0 benb t vbp vbn pt_start

.control
save v(tap) v(mid)

* The low levels are read over the four periods between the tap's 3rd and 7th rising edges
* after EN, three laps clear of the ring's start. The transient pauses every 0.2 us and ends
* once the 7th edge has passed, so it lasts as long as the corner's own ring requires; a ring that
* gives fewer edges by 5 us fails its measure and the run with it.
let t_en    = 0.1u
let t_stop  = 5u
let k_first = 3
let k_last  = 7
let t_check = 0.3u
let t_prev  = 0
stop when time > $&t_check
tran 0.1n $&t_stop
while t_check < t_stop
  let n_pts = length(time)
  * a transient that no longer advances has stopped: leave, and let the measures fail
  if time[n_pts-1] <= t_prev
    break
  end
  let t_prev = time[n_pts-1]
  let up    = v(tap) gt v(mid)
  let rises = up[1,n_pts-1] gt up[0,n_pts-2]
  let n_up  = floor(mean(rises*(time[1,n_pts-1] gt t_en))*(n_pts-1) + 0.5)
  if n_up > k_last
    break
  end
  let t_check = time[n_pts-1] + 0.2u
  delete all
  stop when time > $&t_check
  resume
end
delete all

* each period's lowest level, and the highest of them
let low_max = -1
let k = k_first
while k < k_last
  let k_next = k + 1
  meas tran t_a when v(tap)=v(mid) rise=$&k from=$&t_en
  meas tran t_b when v(tap)=v(mid) rise=$&k_next from=$&t_en
  meas tran low_k min v(tap) from=$&t_a to=$&t_b
  if low_k > low_max
    let low_max = low_k
  end
  let k = k_next
end
echo "tap_low_v = $&low_max"
.endc
.end
