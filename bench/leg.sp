* leg: start-up leg current against the PMOS diode's, the detector's margin, the header's drop
* ------------------------------------------------------------------------------------------
* leg.sp   start-up leg and header at the operating point, both ranges
* ------------------------------------------------------------------------------------------
.include spice/pt_analog.spice
.include spice/pt_tring.spice
.include spice/pt_rring.spice

* ---- Operating point ----
* 1 TOhm from every node to ground, as in the probe decks: the stopped rings' enable stages
* hold nodes that only leakage sets (design failure 27).
.option rshunt=1e12

* ---- Supply and control: bias on, rings stopped ----
vdd   vdd  0  {vdd}
.param range = 0
vrg   rg_s 0  {range*vdd}
rrg   rg_s rg 2k
ren   en   0  2k
xdut  vdd 0 vdd rg en tclk rclk pt_analog

* ---- PMOS diode's current ----
* A copy of the diode (5.6u/0.35u) with its gate and drain at VBP carries the diode's current:
* the diode sits in the drawn mirror, whose extracted devices have no names to read.
bdd   dd   0  v = v(xdut.vbp)
vdd_i vdd  sd 0
xdcp  dd xdut.vbp sd vdd sg13_lv_pmos w=5.6u l=0.35u ng=1 m=1

* ---- Detector's trip ----
* A second pt_start, its T swept with the bias on and its leg on its own VBP and VBN levels.
vtt   tt   0  0
vbpt  bpt  0  {vdd/2}
vbnt  bnt  0  0
xdet  vdd 0 0 tt bpt bnt pt_start

.control
* one run a range; each figure kept as text, since every analysis opens a new plot
set leg_list  = ( )
set drop_list = ( )
set t_list    = ( )
set idd_list  = ( )
foreach range_hi 0 1
  alterparam range = $range_hi
  reset
  op
  let i_leg  = @n.xdut.xsu.xmns.nsg13_lv_nmos[ide]
  let i_dio  = i(vdd_i)
  let leg    = 100*i_leg/i_dio
  let drop   = 1000*(v(vdd) - v(xdut.vddb))
  let t_op   = v(xdut.t)
  let idd    = -1e6*(i(vdd) + i(vdd_i))
  echo "range $range_hi: leg $&i_leg A, diode $&i_dio A, T $&t_op V, header drop $&drop mV"
  set leg_list  = ( $leg_list $&leg )
  set idd_list  = ( $idd_list $&idd )
  set drop_list = ( $drop_list $&drop )
  set t_list    = ( $t_list $&t_op )
end

* the detector's output crosses half supply at the trip
let v_top  = v(vdd)
let v_half = v_top/2
set top    = "$&v_top"
set half   = "$&v_half"
dc vtt 0 $top 1m
meas dc trip when v(xdet.su)=$half fall=1

* results: the worse range of each figure
let leg_0   = $leg_list[1]
let leg_1   = $leg_list[2]
let leg     = leg_0
if leg_1 > leg_0
  let leg = leg_1
end
let drop_0  = $drop_list[1]
let drop_1  = $drop_list[2]
let drop    = drop_0
if drop_1 > drop_0
  let drop = drop_1
end
let t_0     = $t_list[1]
let t_1     = $t_list[2]
let t_low   = t_0
if t_1 < t_0
  let t_low = t_1
end
let margin  = 1000*(t_low - trip)
echo "leg_pct = $&leg"
echo "header_drop_mv = $&drop"
echo "t_low_v = $&t_low"
echo "trip_v = $&trip"
echo "trip_margin_mv = $&margin"

* the analog blocks' supply current with the bias on and the rings stopped, each range
let idd_lo  = $idd_list[1]
let idd_hi  = $idd_list[2]
echo "idd_bias_lo_ua = $&idd_lo"
echo "idd_bias_hi_ua = $&idd_hi"
.endc
.end
