* model ring point: both rings started from EN at one supply and temperature
* ------------------------------------------------------------------------------------------
* model_ring.sp   ring periods for the model fit and its check
* ------------------------------------------------------------------------------------------
* pertherm/model_fit.py fills in the fields between at signs and runs this deck in the run
* folder. Each range starts from its own operating point with EN low, so the mirror has settled.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/pt_rring.spice
* reltol 1e-4: at ngspice's 1e-3 a ring's period wanders by 1 % from one lap to the next and
* reads 0.8 % short on average (design failure 28).
* rshunt 1 TOhm: with EN low, the reference ring's enable stack (four NMOS in series, gate EN)
* holds three nodes between off devices, whose only DC path at slow_cold is femtoamperes of
* leakage; without the shunts the high range's operating point went to NaN (design failure 27).
* A point that stops at its operating point is run once more with 10 GOhm shunts (design
* failure 34), which moved a ring by under 0.002 %.
.option rshunt=@RSHUNT@ reltol=1e-4

* ---- Supply, range select and enable ----
* EN rises 5 ns after each operating point, at the supply of the point; both control nets carry
* a wire load, as pt_ctrl's outputs do.
vdd   vdd   0  {vdd}
vrg   rg_s  0  0
rrg   rg_s  rg 2k
xcrg  rg    0  cparasitic c=5f
vent  ent   0  pwl(0 0 5n 0 5.2n 1)
ben   en_s  0  v = v(ent) * v(vdd)
ren   en_s  en 2k
xcen  en    0  cparasitic c=5f

* ---- pt_analog's blocks, in its order ----
xbias vddb 0 vx vbn pt_bias
xmir  vdd 0 rg vbp vbn t pt_mirror
xtr   vdd 0 vbp vbn en tap pt_tring
xrr   vdd 0 en rosc pt_rring
xbt   vdd 0 vdd tap tclk pt_tbuf
xbr   vdd 0 rosc rclk pt_buf
xct   tclk 0 cparasitic c=20f
xcr   rclk 0 cparasitic c=20f

* ---- Power-down cell and start-up leg, BIAS_EN held high ----
* Last, so that the other blocks' mismatch draws stay those they were before it.
xpdn  vdd 0 vdd benb vddb vx vbn vbp t pt_pdn
xsu   vdd 0 benb t vbp vbn pt_start

.control
@RINGS@
.endc
.end
