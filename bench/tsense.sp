* tsense: temperature ring sensitivity, low range, at -40, 27 and 125 C inside one run
* ------------------------------------------------------------------------------------------
* tsense.sp   temperature ring sensitivity, low range
* ------------------------------------------------------------------------------------------
* The temperature path of pt_analog alone: the reference ring, which this row does not read,
* is left out, because its edges set the time step of every run that holds it.
.include spice/pt_tring.spice

* ---- Supply and timing level ----
vdd   vdd   0  {vdd}
vmid  mid   0  {vdd/2}

* ---- Control ----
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
* Last, so that the other blocks' mismatch draws stay those they were before it.
xpdn  vdd 0 vdd benb vddb vx vbn vbp t pt_pdn
xsu   vdd 0 benb t vbp vbn pt_start

.control
save v(tclk) v(mid)

* The window opens halfway between the ring's third and fourth rising edges after EN, three
* laps clear of its start, or 0.5 us after EN where that comes first. The ring is timed over as
* many whole periods of its own as fit in 1 us, at least one and at most 16, and the last
* edge may fall as late as 2.8 us, so a ring at the 1 MHz floor still gives its figure. The
* transient pauses every 0.1 us until the window has its first two edges, then runs to half a
* period past the last edge that it needs, so it lasts as long as the corner's own ring
* requires. A ring that slows after its first period, or gives fewer than two edges by 2.8 us,
* fails its measure and the run with it; no edge is ever taken from outside its window.
let t_en      = 0.1u
let win_late  = 0.6u
let win_end   = 2.8u
let win_span  = 1u
let t_first   = t_en + 0.1u
let n_max     = 16

* one run a temperature; each frequency kept in a list, since every tran opens a new plot
set f_list = ( )
foreach temp_c -40 27 125
  option temp=$temp_c

  * run until the window holds its periods
  stop when time > $&t_first
  tran 0.1n $&win_end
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
        break
      end
    end
    delete all
    if t_check < win_end
      stop when time > $&t_check
    end
    resume
  end
  delete all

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
