* model rings: both rings started from EN at chosen supplies and temperatures
* ------------------------------------------------------------------------------------------
* model_ring.sp   ring periods for the model fit and its check
* ------------------------------------------------------------------------------------------
* pertherm/model_fit.py fills in the fields between at signs and runs this deck in the run folder. Every point
* starts from its own operating point with EN low, so the mirror has settled in the range.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/pt_rring.spice
.option rshunt=1e12

* ---- Supply, range select and enable ----
vdd   vdd   0  {vdd}
vsel  sel   0  0
brg   rg_s  0  v = v(sel) * v(vdd)
rrg   rg_s  rg 2k
ben   en_s  0  v = v(vdd) * min(max((time - 5n) / 0.2n, 0), 1)
ren   en_s  en 2k

* ---- pt_analog's blocks, in its order ----
xbias vdd 0 vx vbn pt_bias
xmir  vdd 0 rg vbp vbn pt_mirror
xtr   vdd 0 vbp vbn en tosc pt_tring
xrr   vdd 0 en rosc pt_rring
xbt   vdd 0 tosc tclk pt_buf
xbr   vdd 0 rosc rclk pt_buf
xct   tclk 0 cparasitic c=20f
xcr   rclk 0 cparasitic c=20f

.control
@RINGS@
.endc
.end
