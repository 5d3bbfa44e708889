* stops: the tap buffer after a ring stop at one phase and the bias cut
* ------------------------------------------------------------------------------------------
* stops.sp   tap buffer current and clock after a stop at phase k/12
* ------------------------------------------------------------------------------------------
* The temperature path of pt_analog alone, as in the tap bench, with pt_tbuf on its own
* supply through a 0 V meter. The reference ring plays no part in the tap and is left out.
.include spice/pt_tring.spice
.param phase  = 0
.param t_ref  = 1
.param period = 0

* trtol 1: at slow_cold the running ring stopped with 'timestep too small' at node en with a
* largest step of 1 ns and of 0.5 ns; trtol 1 carries it, as in design failure 23.
.option trtol=1

* ---- Supply, buffer meter and timing level ----
vdd   vdd   0       {vdd}
vtb   vdd   vdd_tb  0
vmid  mid   0       {vdd/2}

* ---- Control, as pt_ctrl drives it ----
* PWL edges of 200 ps behind 2 kohm. Low range, bias on from the start, EN from 0.1 us. The
* middle of EN's falling edge is phase/12 of a period after the reference edge, and BIAS_EN
* falls 1.28 us later (RING_OFF_MIN, 128 clk at 100 MHz).
.param t_stop = {phase*period/12 + t_ref}
ven   en_s  0  pwl(0 0 0.1u 0 0.1002u {vdd} {t_stop-0.1n} {vdd} {t_stop+0.1n} 0)
ren   en_s  en 2k
vben  ben_s 0  pwl(0 {vdd} {t_stop+1.28u-0.1n} {vdd} {t_stop+1.28u+0.1n} 0)
rben  ben_s ben 2k
rrg   rg    0  2k

* ---- Temperature path of pt_analog, ring clock loaded by its counter's clock net ----
xbias vddb 0 vx vbn pt_bias
xmir  vdd 0 rg vbp vbn t pt_mirror
xtr   vdd 0 vbp vbn en tap pt_tring
xbt   vdd_tb 0 ben tap tclk pt_tbuf
xct   tclk 0 cparasitic c=20f

* ---- Power-down cell and start-up leg ----
xpdn  vdd 0 ben benb vddb vx vbn vbp t pt_pdn
xsu   vdd 0 benb t vbp vbn pt_start

.control
save v(tap) v(tclk) v(mid) v(en_s) i(vtb)

let t_en    = 0.1u
let t_step  = 1n
let t_laps  = 10u
let k_ref   = 5
let t_ben   = 1.28u
let t_early = 1u
let t_late  = 100u

* ---- Running ring: the reference edge and the lap after it ----
* The reference is the tap's fifth rising edge after EN, four laps clear of the ring's start.
* The transient pauses every 0.2 us until the lap has ended; one that stops advancing, or a
* ring that gives too few edges by 10 us, fails its measure and the run with it.
let k_next  = k_ref + 1
let t_check = 0.3u
let t_last  = 0
stop when time > $&t_check
tran 0.1n $&t_laps 0 $&t_step
while t_check < t_laps
  let n_pts = length(time)
  if time[n_pts-1] <= t_last
    break
  end
  let t_last = time[n_pts-1]
  let up     = v(tap) gt v(mid)
  let rises  = up[1,n_pts-1] gt up[0,n_pts-2]
  let n_up   = floor(mean(rises*(time[1,n_pts-1] gt t_en))*(n_pts-1) + 0.5)
  if n_up > k_next
    break
  end
  let t_check = t_last + 0.2u
  delete all
  stop when time > $&t_check
  resume
end
delete all
meas tran t_ref when v(tap)=v(mid) rise=$&k_ref from=$&t_en
meas tran t_lap when v(tap)=v(mid) rise=$&k_next from=$&t_en
let period = t_lap - t_ref
let t_end  = t_lap + t_ben + t_late + 1u
set period_text = "$&period"

* ---- Stop at the phase, bias cut, the buffer after it ----
* The run is repeated from the start with EN's fall placed in that lap, and the phase is
* read back from its own reference edge.
alterparam t_ref = $&t_ref
alterparam period = $&period
reset
tran 0.1n $&t_end 0 $&t_step
let period = $period_text
meas tran t_ref_run when v(tap)=v(mid) rise=$&k_ref from=$&t_en
meas tran t_off     when v(en_s)=v(mid) fall=1
let t_cut   = t_off + t_ben
let t_read1 = t_cut + t_early
let t_read2 = t_cut + t_late
meas tran i_early   find i(vtb)   at=$&t_read1
meas tran i_late    find i(vtb)   at=$&t_read2
meas tran clk_early find v(tclk)  at=$&t_read1
meas tran clk_late  find v(tclk)  at=$&t_read2
meas tran tap_stop  find v(tap)   at=$&t_off
meas tran tap_cut   find v(tap)   at=$&t_cut
meas tran tap_early find v(tap)   at=$&t_read1
meas tran tap_late  find v(tap)   at=$&t_read2

* TCLK rising edges from EN's fall to the bias cut, and after the cut
let n_pts     = length(time)
let up        = v(tclk) gt v(mid)
let rises     = up[1,n_pts-1] gt up[0,n_pts-2]
let after_off = time[1,n_pts-1] gt t_off
let after_cut = time[1,n_pts-1] gt t_cut
let n_stop    = floor(mean(rises*after_off*(1 - after_cut))*(n_pts-1) + 0.5)
let n_cut     = floor(mean(rises*after_cut)*(n_pts-1) + 0.5)

let phase_run = (t_off - t_ref_run)/period
let period_ns = period*1e9
let buf_early = i_early*1e9
let buf_late  = i_late*1e9
echo "period_ns = $&period_ns"
echo "stop_phase = $&phase_run"
echo "tbuf_1us_na = $&buf_early"
echo "tbuf_100us_na = $&buf_late"
echo "tclk_1us_v = $&clk_early"
echo "tclk_100us_v = $&clk_late"
echo "tap_stop_v = $&tap_stop"
echo "tap_cut_v = $&tap_cut"
echo "tap_1us_v = $&tap_early"
echo "tap_100us_v = $&tap_late"
echo "tclk_rises_stop = $&n_stop"
echo "tclk_rises_cut = $&n_cut"
.endc
.end
