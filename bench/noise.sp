* noise: starve-current noise of the bias cell and mirror over the long window's band
* ------------------------------------------------------------------------------------------
* noise.sp   starve-current noise, both ranges
* ------------------------------------------------------------------------------------------
* A starver-sized probe on VBN, its drain held at half supply, carries the current that each
* NMOS starver of the ring draws. Its current is read through a 0 V source and a 1 ohm
* transresistance, so the output noise in V is the probe's current noise in A.
* ngspice refuses .noise under KLU, so the control block sets the sparse solver first.

* ---- Supply and range select ----
vdd   vdd   0  {vdd}
vsel  sel   0  0
brg   rg    0  v = v(sel) * v(vdd)

* ---- Bias cell and mirror ----
xbias vddb 0 vx vbn pt_bias
xmir  vdd 0 rg vbp vbn t pt_mirror

* ---- Starve-current probe ----
emid  mid   0  vdd 0 0.5
vpn   mid   dn 0  ac 1                                  ; .noise needs an input with an ac value
xpn   dn vbn 0 0 sg13_lv_nmos w=2.8u l=1.4u ng=1 m=1      ; one ring starver
hout  inoise 0 vpn 1

* ---- Power-down cell and start-up leg, BIAS_EN held high ----
* Last, so that the other blocks' mismatch draws stay those they were before it.
xpdn  vdd 0 vdd benb vddb vx vbn vbp t pt_pdn
xsu   vdd 0 benb t vbp vbn pt_start

.control
option sparse

* The long window (4096 clk cycles of 20 ns) averages the ring over 81.92 us, so it passes
* white noise as a band up to 1/(2 x 81.92 us). The band starts at 1 Hz: slower flicker is
* left to drift. A linear sweep ends on the band's edge exactly; ngspice integrates each
* interval as a power law, which holds for flicker between the first two points.
let window_s = 81.92u
let band_lo  = 1
let band_hi  = 1/(2*window_s)
echo "band_hi_hz = $&band_hi"

* low range
alter vsel dc=0
op
let istarve = abs(i(vpn))*1e6
set istarve_lo = "$&istarve"
echo "istarve_lo_ua = $&istarve"
noise v(inoise) vpn lin 1000 $&band_lo $&band_hi
let inoise = onoise_total*1e9
let share  = 1e3*inoise/$istarve_lo
echo "inoise_lo_na = $&inoise"
echo "inoise_lo_ppm = $&share"

* high range
alter vsel dc=1
op
let istarve = abs(i(vpn))*1e6
set istarve_hi = "$&istarve"
echo "istarve_hi_ua = $&istarve"
noise v(inoise) vpn lin 1000 $&band_lo $&band_hi
let inoise = onoise_total*1e9
let share  = 1e3*inoise/$istarve_hi
echo "inoise_hi_na = $&inoise"
echo "inoise_hi_ppm = $&share"
.endc
.end
