* devchar: constant-current threshold of sg13_lv MOS against length
* ------------------------------------------------------------------------------------------
* devchar.sp   device characterisation, threshold against length
* ------------------------------------------------------------------------------------------
* Each device is diode-connected (VDS = VGS), W = 1 um, forced by I = 100 nA x W/L (the
* constant-current threshold definition, near weak inversion); VT_cc = |VGS| at that current.
* A second diode of the same size held at |VGS| = |VDS| = 0.6 V gives the drain current per
* square (uA, I x L/W). Temperatures -40, 27, 125 C. Model corner: the .lib line below
* (mos_tt; mos_ss and mos_ff give the other two process corners).
.lib cornerMOSlv.lib mos_tt
.option method=gear reltol=1e-4
.param i0=100n
vdd vdd 0 1.2
vg6n g6n 0 0.6
vg6p g6p 0 0.6
* NMOS: source and bulk at 0
.subckt nvt g l=1u
XM g g 0 0 sg13_lv_nmos w=1u l={l} ng=1 m=1
.ends
.subckt pvt g vdd l=1u
XM g g vdd vdd sg13_lv_pmos w=1u l={l} ng=1 m=1
.ends
.subckt nid g l=1u
XM g g 0 0 sg13_lv_nmos w=1u l={l} ng=1 m=1
.ends
.subckt pid g vdd l=1u
XM g g vdd vdd sg13_lv_pmos w=1u l={l} ng=1 m=1
.ends
* forced current diodes (one per length)
XN1 n1 nvt l=0.13u
XN2 n2 nvt l=0.25u
XN3 n3 nvt l=0.5u
XN4 n4 nvt l=1u
XN5 n5 nvt l=2u
XN6 n6 nvt l=5u
XN7 n7 nvt l=10u
IN1 vdd n1 {i0*1/0.13}
IN2 vdd n2 {i0*1/0.25}
IN3 vdd n3 {i0*1/0.5}
IN4 vdd n4 {i0*1/1}
IN5 vdd n5 {i0*1/2}
IN6 vdd n6 {i0*1/5}
IN7 vdd n7 {i0*1/10}
XP1 p1 vdd pvt l=0.13u
XP2 p2 vdd pvt l=0.25u
XP3 p3 vdd pvt l=0.5u
XP4 p4 vdd pvt l=1u
XP5 p5 vdd pvt l=2u
XP6 p6 vdd pvt l=5u
XP7 p7 vdd pvt l=10u
IP1 p1 0 {i0*1/0.13}
IP2 p2 0 {i0*1/0.25}
IP3 p3 0 {i0*1/0.5}
IP4 p4 0 {i0*1/1}
IP5 p5 0 {i0*1/2}
IP6 p6 0 {i0*1/5}
IP7 p7 0 {i0*1/10}
* fixed-bias diodes: VGS = VDS = 0.6 V, current read through the 0 V sense sources
VSN1 g6n a1 0
VSN2 g6n a2 0
VSN3 g6n a3 0
VSN4 g6n a4 0
VSN5 g6n a5 0
VSN6 g6n a6 0
VSN7 g6n a7 0
XA1 a1 nid l=0.13u
XA2 a2 nid l=0.25u
XA3 a3 nid l=0.5u
XA4 a4 nid l=1u
XA5 a5 nid l=2u
XA6 a6 nid l=5u
XA7 a7 nid l=10u
vtp vtp 0 0.6
VSP1 b1 vtp 0
VSP2 b2 vtp 0
VSP3 b3 vtp 0
VSP4 b4 vtp 0
VSP5 b5 vtp 0
VSP6 b6 vtp 0
VSP7 b7 vtp 0
XB1 b1 vdd pid l=0.13u
XB2 b2 vdd pid l=0.25u
XB3 b3 vdd pid l=0.5u
XB4 b4 vdd pid l=1u
XB5 b5 vdd pid l=2u
XB6 b6 vdd pid l=5u
XB7 b7 vdd pid l=10u
.control
set num_threads=1
let lens = vector(7)
let lens[0]=0.13
let lens[1]=0.25
let lens[2]=0.5
let lens[3]=1
let lens[4]=2
let lens[5]=5
let lens[6]=10
echo "T_C  L_um  VTN_V  |VTP|_V  IDN_uA/sq@0.6V  IDP_uA/sq@0.6V"
foreach t -40 27 125
  option temp=$t
  op
  let k = 0
  foreach i 1 2 3 4 5 6 7
    let vtn = v(n$i)
    let vtp = 1.2 - v(p$i)
    let l = lens[k]
    let idn = i(vsn$i)*1e6*l
    let idp = i(vsp$i)*1e6*l
    echo "$t $&l $&vtn $&vtp $&idn $&idp"
    let k = k + 1
  end
end
.endc
.end
