* tsense: drawn core alone, temperature ring sensitivity, low range, -40, 27 and 125 C
* ------------------------------------------------------------------------------------------
* tsense_core.sp   sensitivity of the drawn core alone
* ------------------------------------------------------------------------------------------
* The drawn core (bias cell, mirror, ring) without the reference ring and buffers, which are
* not drawn: the ring output carries the input devices of pt_buf as its load, and the ring's
* own edge at TOSC is timed.
.include spice/pt_tring.spice

* ---- Supply and timing level ----
vdd   vdd   0  {vdd}
vmid  mid   0  {vdd/2}

* ---- Control ----
ven   en_s  0  pwl(0 0 0.1u 0 0.1002u {vdd})
ren   en_s  en 2k
rrg   rg    0  2k

* ---- Drawn core, loaded by the buffer's input devices ----
xbias vdd 0 vx vbn pt_bias
xmir  vdd 0 rg vbp vbn pt_mirror
xtr   vdd 0 vbp vbn en tosc pt_tring
xlp   vdd tosc vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
xln   0   tosc 0   0   sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1

.control
save v(tosc) v(mid)

* The window opens 0.5 us after EN and may last 2.2 us, two periods of a ring at the 1 MHz
* floor. It holds up to 16 periods, counted from the ring's own first period inside it. The
* transient pauses every 0.2 us until the window has its first two edges, then runs to half a
* period past the last edge that it needs. A ring that slows after its first period, or gives
* fewer than two edges by 2.8 us, fails its measure and the run with it.
let win_start = 0.6u
let win_end   = 2.8u
let t_first   = win_start + 0.2u
let n_max     = 16

* one run a temperature; each frequency kept in a list, since every tran opens a new plot
set f_list = ( )
foreach temp_c -40 27 125
  option temp=$temp_c

  * run until the window holds its periods
  stop when time > $&t_first
  tran 0.1n $&win_end
  let k_need  = n_max + 1
  let t_check = t_first
  while t_check < win_end
    let n_pts   = length(time)
    let late    = time[1,n_pts-1] gt win_start
    let up      = v(tosc) gt v(mid)
    let n_up    = floor(mean((up[1,n_pts-1] gt up[0,n_pts-2])*late)*(n_pts-1) + 0.5)
    let t_now   = time[n_pts-1]
    let t_check = t_now + 0.2u
    if n_up >= 2
      meas tran ta when v(tosc)=v(mid) rise=1 from=$&win_start
      meas tran tb when v(tosc)=v(mid) rise=2 from=$&win_start
      let n_fit = floor((win_end - ta)/(tb - ta))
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
    delete all
    if t_check < win_end
      stop when time > $&t_check
    end
    resume
  end
  delete all

  meas tran t1 when v(tosc)=v(mid) rise=1 from=$&win_start to=$&win_end
  meas tran t2 when v(tosc)=v(mid) rise=2 from=$&win_start to=$&win_end
  let n = floor((win_end - t1)/(t2 - t1))
  if n > n_max
    let n = n_max
  end
  let k = n + 1
  meas tran tn when v(tosc)=v(mid) rise=$&k from=$&win_start to=$&win_end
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
