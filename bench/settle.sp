* settle: the mirror and temperature ring after a range change, as pt_ctrl sequences it
* ------------------------------------------------------------------------------------------
* settle.sp   settling after a range change, both directions
* ------------------------------------------------------------------------------------------
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice

* ---- Supply and timing level ----
vdd   vdd   0  {vdd}
vmid  mid   0  {vdd/2}

* ---- Control, as pt_ctrl drives it ----
* A start long after the last conversion finds ring_en's low time already counted, so RANGE
* changes and EN rises three clk cycles apart (30 ns at 100 MHz). That leaves the whole of the
* mirror's settling to the settle wait. range_from is the range before the change.
.param range_from = 0
vrg   rg_s  0  pwl(0 {range_from*vdd} 1u {range_from*vdd} 1.0002u {(1-range_from)*vdd})
rrg   rg_s  rg 2k
ven   en_s  0  pwl(0 0 1.03u 0 1.0302u {vdd})
ren   en_s  en 2k

* ---- Probe, ring clocks loaded by their counters' clock nets ----
xdut  vdd 0 vdd rg en tclk rclk pt_analog
xct   tclk 0 cparasitic c=20f
xcr   rclk 0 cparasitic c=20f

.control
save v(tclk) v(mid) v(xdut.vbn)

* Each lap's period is held against the mean of the last four laps before 8 us, and each lap's
* mean of VBN against its mean over the same laps. A ring lap wanders by up to 0.4 % from the
* next at a 0.1 ns step, so the ring is taken as settled from the first lap after which every
* lap lies within 0.5 % of the final period, and VBN from the first lap after which every lap
* mean lies within 1 % of its step. Both times are measured from EN's rise.
let t_range  = 1u
let t_enable = 1.03u
let t_end    = 8u
let band_lap = 5e-3
let band_vbn = 1e-2
let range_from_list = vector(2)
let range_from_list[1] = 1
let k_dir = 0
foreach direction low_to_high high_to_low
  let r0 = range_from_list[k_dir]
  alterparam range_from = $&r0
  reset
  tran 0.1n $&t_end

  * rising edges after EN, lap periods and lap means of VBN
  let up    = v(tclk) gt v(mid)
  let n_pts = length(up)
  let n_up  = floor(mean(up[1,n_pts-1] gt up[0,n_pts-2])*(n_pts-1) + 0.5)
  let edges = vector(n_up)
  let k = 0
  while k < n_up
    let k_rise = k + 1
    meas tran t_edge when v(tclk)=v(mid) rise=$&k_rise
    let edges[k] = t_edge
    let k = k + 1
  end
  let n_laps = n_up - 1
  let laps   = edges[1,n_up-1] - edges[0,n_up-2]
  let vbn_laps = vector(n_laps)
  let k = 0
  while k < n_laps
    let t_a = edges[k]
    let t_b = edges[k+1]
    meas tran vbn_lap avg v(xdut.vbn) from=$&t_a to=$&t_b
    let vbn_laps[k] = vbn_lap
    let k = k + 1
  end
  meas tran vbn_before find v(xdut.vbn) at=$&t_range
  let lap_final = mean(laps[n_laps-4,n_laps-1])
  let vbn_final = mean(vbn_laps[n_laps-4,n_laps-1])
  let vbn_step  = abs(vbn_final - vbn_before)

  * last lap outside each band, walking back from the end
  let k_ring = n_laps - 1
  while k_ring > 0
    if abs(laps[k_ring-1]/lap_final - 1) > band_lap
      break
    end
    let k_ring = k_ring - 1
  end
  let k_vbn = n_laps - 1
  while k_vbn > 0
    if abs(vbn_laps[k_vbn-1] - vbn_final) > band_vbn*vbn_step
      break
    end
    let k_vbn = k_vbn - 1
  end

  let ring_settle_us = (edges[k_ring] - t_enable)*1e6
  let vbn_settle_us  = (edges[k_vbn] - t_enable)*1e6
  let first_lap_pct  = 100*(laps[0]/lap_final - 1)
  let ft_final_mhz   = 1/lap_final/1e6
  echo "ring_settle_us_$direction = $&ring_settle_us"
  echo "vbn_settle_us_$direction = $&vbn_settle_us"
  echo "first_lap_pct_$direction = $&first_lap_pct"
  echo "ft_final_mhz_$direction = $&ft_final_mhz"
  let k_dir = k_dir + 1
end
.endc
.end
