* rings: both rings in both ranges, each range started from its own EN edge
* ------------------------------------------------------------------------------------------
* rings.sp   ring frequencies, both ranges, from the enable edge
* ------------------------------------------------------------------------------------------
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice

* ---- Supply and timing level ----
vdd   vdd   0  {vdd}
vmid  mid   0  {vdd/2}

* ---- Control, as pt_ctrl drives it ----
* PWL edges of 200 ps behind 2 kohm, a standard cell's output resistance. Each range runs from
* its own operating point with EN low, so the mirror has settled, and EN rises at 0.1 us.
.param range = 0
ven   en_s  0  pwl(0 0 0.1u 0 0.1002u {vdd})
ren   en_s  en 2k
vrg   rg_s  0  {range*vdd}
rrg   rg_s  rg 2k

* ---- Probe, ring clocks loaded by their counters' clock nets ----
xdut  vdd 0 vdd rg en tclk rclk pt_analog
xct   tclk 0 cparasitic c=20f
xcr   rclk 0 cparasitic c=20f

.control
save v(tclk) v(rclk) v(mid)

* The window opens halfway between the temperature ring's third and fourth rising edges after
* EN, three laps clear of its start, or 0.5 us after EN where that comes first. The ring is
* timed over as many whole periods of its own as fit in 1 us, at least one and at most 16 in
* the low range (32 in the high), and the last edge may fall as late as 2.8 us, so a ring at
* the 1 MHz floor still gives its figure. The reference ring is timed over 16 periods in the
* same window of the low range's run. The transient pauses every 0.1 us until the window has
* its first two edges, then runs to half a period past the last edge that it needs, so it
* lasts as long as the corner's own ring requires. A ring that slows after its first period,
* or gives fewer than two edges by 2.8 us, fails its measure and the run with it; no edge is
* ever taken from outside its window.
let t_en      = 0.1u
let win_late  = 0.6u
let win_end   = 2.8u
let win_span  = 1u
let t_first   = t_en + 0.1u
let n_ref     = 16

* one run a range; each figure kept as text, since every tran opens a new plot
set ft_list = ( )
foreach range_hi 0 1
  alterparam range = $range_hi
  reset

  * run until the window holds its periods
  stop when time > $&t_first
  tran 0.1n $&win_end
  let n_max = 16
  if $range_hi = 1
    let n_max = 32
  end
  let k_need    = n_max + 1
  let win_start = win_late
  let opened    = 0
  let t_check   = t_first
  let t_prev    = 0
  while t_check < win_end
    let n_pts = length(time)
    let t_now = time[n_pts-1]
    * a transient that no longer advances has stopped: leave, and let the measures fail
    if t_now <= t_prev
      break
    end
    let t_prev = t_now
    let up    = v(tclk) gt v(mid)
    let rises = up[1,n_pts-1] gt up[0,n_pts-2]
    if opened eq 0
      let n_en = floor(mean(rises*(time[1,n_pts-1] gt t_en))*(n_pts-1) + 0.5)
      if n_en >= 4
        meas tran t_lap3 when v(tclk)=v(mid) rise=3 from=$&t_en
        meas tran t_lap4 when v(tclk)=v(mid) rise=4 from=$&t_en
        if t_lap4 < win_late
          let win_start = (t_lap3 + t_lap4)/2
        end
        let opened = 1
      end
      if t_now >= win_late
        let opened = 1
      end
    end
    let t_check = t_now + 0.1u
    if opened eq 1
      let late = time[1,n_pts-1] gt win_start
      let n_up = floor(mean(rises*late)*(n_pts-1) + 0.5)
      let up_ref   = v(rclk) gt v(mid)
      let n_ref_up = floor(mean((up_ref[1,n_pts-1] gt up_ref[0,n_pts-2])*late)*(n_pts-1) + 0.5)
      if $range_hi = 1
        let n_ref_up = n_ref + 1
      end
      if n_up >= 2
        meas tran ta when v(tclk)=v(mid) rise=1 from=$&win_start
        meas tran tb when v(tclk)=v(mid) rise=2 from=$&win_start
        let n_fit = floor(win_span/(tb - ta))
        if n_fit < 1
          let n_fit = 1
        end
        if n_fit > floor((win_end - ta)/(tb - ta))
          let n_fit = floor((win_end - ta)/(tb - ta))
        end
        if n_fit < n_max
          let k_need = n_fit + 1
        end
        let t_check = ta + (k_need - 0.5)*(tb - ta)
        if t_check < t_now + 0.5*(tb - ta)
          let t_check = t_now + 0.5*(tb - ta)
        end
      end
      if n_up >= k_need
        if n_ref_up > n_ref
          break
        end
        let t_check = t_now + 0.05u
      end
    end
    delete all
    if t_check < win_end
      stop when time > $&t_check
    end
    resume
  end
  delete all

  * temperature ring
  meas tran t1 when v(tclk)=v(mid) rise=1 from=$&win_start to=$&win_end
  meas tran t2 when v(tclk)=v(mid) rise=2 from=$&win_start to=$&win_end
  let n = floor(win_span/(t2 - t1))
  if n < 1
    let n = 1
  end
  if n > floor((win_end - t1)/(t2 - t1))
    let n = floor((win_end - t1)/(t2 - t1))
  end
  if n > n_max
    let n = n_max
  end
  let k = n + 1
  meas tran tn when v(tclk)=v(mid) rise=$&k from=$&win_start to=$&win_end
  let ft = n/(tn - t1)/1e6
  set ft_list = ( $ft_list $&ft )

  * reference ring, in the low range's run
  if $range_hi = 0
    let k_ref = n_ref + 1
    meas tran tr1 when v(rclk)=v(mid) rise=1 from=$&win_start to=$&win_end
    meas tran trn when v(rclk)=v(mid) rise=$&k_ref from=$&win_start to=$&win_end
    let fr = n_ref/(trn - tr1)/1e6
    set fr_text = "$&fr"
  end
end

let ft_lo = $ft_list[1]
let ft_hi = $ft_list[2]
let fr    = $fr_text
let ratio = ft_hi/ft_lo
echo "ft_lo_mhz = $&ft_lo"
echo "ft_hi_mhz = $&ft_hi"
echo "fr_mhz = $&fr"
echo "ratio = $&ratio"
.endc
.end
