* model dc: low-range starve current and reference inverter current over supply and temperature
* ------------------------------------------------------------------------------------------
* model_dc.sp   starve and inverter currents for the model fit
* ------------------------------------------------------------------------------------------
* pertherm/model_fit.py fills in the fields between at signs and runs this deck in the run
* folder. The bias cell and the mirror come first and in the order of model_ring.sp, so that a
* mismatch sample draws the same devices in both decks; the probes' own draws come after them.
.include @HEADER@
.include @NETLIST@

* ---- Supply, low range ----
vdd   vdd   0  {vdd}
vrg   rg    0  0

* ---- Bias cell and mirror ----
xbias vddb 0 vx vbn pt_bias
xmir  vdd 0 rg vbp vbn t pt_mirror

* ---- Starve-current probes: copies of the ring's starvers, drains at half supply ----
* Four of each, so that one probe's own mismatch weighs less on the shape it gives.
emid  mid   0  vdd 0 0.5
vpn   mid   dn  0
xpn1  dn vbn 0 0 sg13_lv_nmos w=2.8u l=1.4u ng=1 m=1
xpn2  dn vbn 0 0 sg13_lv_nmos w=2.8u l=1.4u ng=1 m=1
xpn3  dn vbn 0 0 sg13_lv_nmos w=2.8u l=1.4u ng=1 m=1
xpn4  dn vbn 0 0 sg13_lv_nmos w=2.8u l=1.4u ng=1 m=1
vpp   dp    mid 0
xpp1  dp vbp vdd vdd sg13_lv_pmos w=5.6u l=0.35u ng=1 m=1
xpp2  dp vbp vdd vdd sg13_lv_pmos w=5.6u l=0.35u ng=1 m=1
xpp3  dp vbp vdd vdd sg13_lv_pmos w=5.6u l=0.35u ng=1 m=1
xpp4  dp vbp vdd vdd sg13_lv_pmos w=5.6u l=0.35u ng=1 m=1

* ---- Reference inverter probes: pt_rcell pulling its output from half supply ----
vrn   mid   drn 0
xrn   vdd 0 vdd drn pt_rcell
vrp   drp   mid 0
xrp   vdd 0 0 drp pt_rcell

* ---- Power-down cell and start-up leg, BIAS_EN held high ----
* Last, so that the other blocks' mismatch draws stay those they were before it.
xpdn  vdd 0 vdd benb vddb vx vbn vbp t pt_pdn
xsu   vdd 0 benb t vbp vbn pt_start

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* low range
dc vdd @VSTART@ @VSTOP@ @VSTEP@ temp @TSTART@ @TSTOP@ @TSTEP@
wrdata dc_lo.txt i(vpn) i(vpp) i(vrn) i(vrp)
.endc
.end
