# ------------------------------------------------------------------------------------------
# pt_tcell.tcl   temperature ring stage, two starved inverters
# ------------------------------------------------------------------------------------------

# ---- Device sizes (um) ----
set mps_w 5.6  ;  set mps_l 0.35    ;# PMOS starver, mirror PMOS diode
set mns_w 2.8  ;  set mns_l 1.4     ;# NMOS starver, mirror NMOS unit
set mp1_w 3.1  ;  set mp1_l 0.18
set mn1_w 2.22 ;  set mn1_l 0.13
set mp2_w 3.36 ;  set mp2_l 0.13
set mn2_w 2.05 ;  set mn2_l 0.18
set mdp_w 0.75 ;  set mdp_l 0.13
set mdn_w 0.5  ;  set mdn_l 0.13

# ---- Floorplan and drawing procedures ----
source layout/pt_ringplan.tcl

# ---- Placement ----
units microns
load pt_tcell -force
drc off

set half1 [expr {max($mps_l, $mns_l) / 2.0 + 0.34}]
set half2 [expr {max($mp1_l, $mn1_l) / 2.0 + 0.34}]
set half3 [expr {max($mp2_l, $mn2_l) / 2.0 + 0.34}]
set half4 [expr {max($mdp_l, $mdn_l) / 2.0 + 0.34}]
set x1    [expr {$margin + $half1}]
set x2    [expr {$x1 + $half1 + $gap + $half2}]
set x3    [expr {$x2 + $half2 + $gap + $half3}]
set x4    [expr {$x3 + $half3 + $gap + $half4}]
set width [expr {$x4 + $half4 + $margin}]

device MNS nmos $mns_w $mns_l $x1 $n_top    1
device MN1 nmos $mn1_w $mn1_l $x2 $n_top    1
device MN2 nmos $mn2_w $mn2_l $x3 $n_top    1
device MDN nmos $mdn_w $mdn_l $x4 $n_top    0
device MPS pmos $mps_w $mps_l $x1 $p_bottom 1
device MP1 pmos $mp1_w $mp1_l $x2 $p_bottom 1
device MP2 pmos $mp2_w $mp2_l $x3 $p_bottom 1
device MDP pmos $mdp_w $mdp_l $x4 $p_bottom 0

# ---- Rails, ties and well ----
rails_and_ties $width

# Source strips to the rails
set n_strip_top [expr {$n_top - 0.1}]
set p_strip_bot [expr {$p_bottom + 0.1}]
foreach x [list [strip $x1 $mns_l -1] [strip $x3 $mn2_l -1] \
                [strip $x4 $mdn_l -1] [strip $x4 $mdn_l 1]] {
    rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $n_strip_top
}
foreach x [list [strip $x1 $mps_l -1] [strip $x2 $mp1_l -1] \
                [strip $x4 $mdp_l -1] [strip $x4 $mdp_l 1]] {
    rect metal1 [expr {$x - 0.13}] $p_strip_bot [expr {$x + 0.13}] $height
}

# ---- Routing ----
set n_pad [expr {$n_top + 0.14}]
set p_pad [expr {$p_bottom - 0.14}]

# bias tracks and starver gates
hline metal2 $y_vbn 0 $width
hline metal2 $y_vbp 0 $width
vline metal1 $x1 $n_pad [expr {$y_vbn + 0.15}]
via1 $x1 $y_vbn
vline metal1 $x1 [expr {$y_vbp - 0.15}] $p_pad
via1 $x1 $y_vbp

# starved nodes: VN in metal1, VP in metal2
set vn_left  [strip $x1 $mns_l 1]
set vn_right [strip $x2 $mn1_l -1]
rect metal1 $vn_left [expr {$n_top - 0.75}] $vn_right [expr {$n_top - 0.45}]
set vp_left  [strip $x1 $mps_l 1]
set vp_right [strip $x3 $mp2_l -1]
set y_vp     [expr {$p_bottom + 1.4}]
via1 $vp_left $y_vp
via1 $vp_right $y_vp
rect metal2 [expr {$vp_left - 0.15}] [expr {$y_vp - 0.15}] [expr {$vp_right + 0.15}] [expr {$y_vp + 0.15}]

# input gates on IN
vline metal1 $x2 $n_pad $p_pad
via1 $x2 $y_sig
hline metal2 $y_sig 0 [expr {$x2 + 0.2}]

# MID: first inverter's drains to the second inverter's and the dummy's gates
set n_stack [expr {$n_top - 0.45}]
set p_stack [expr {$p_bottom + 0.45}]
set x_mid   [expr {([strip $x2 $mn1_l 1] + [strip $x2 $mp1_l 1]) / 2.0}]
stack $x_mid $n_stack
stack $x_mid $p_stack
vline metal3 $x_mid [expr {$n_stack - 0.15}] [expr {$p_stack + 0.15}]
via2 $x_mid $y_mid
hline metal2 $y_mid [expr {$x_mid - 0.2}] [expr {$x4 + 0.2}]
foreach x [list $x3 $x4] {
    vline metal1 $x $n_pad $p_pad
    via1 $x $y_mid
}

# OUT: second inverter's drains to the right edge
set x_out [expr {([strip $x3 $mn2_l 1] + [strip $x3 $mp2_l 1]) / 2.0}]
stack $x_out $n_stack
stack $x_out $p_stack
vline metal3 $x_out [expr {$n_stack - 0.15}] [expr {$p_stack + 0.15}]
via2 $x_out $y_sig
hline metal2 $y_sig [expr {$x_out - 0.2}] $width

# ---- Labels ----
port_label VDD metal1 0.3 [expr {$height - $rail / 2.0}] 1
port_label VSS metal1 0.3 [expr {$rail / 2.0}] 2
port_label VBP metal2 0.2 $y_vbp 3
port_label VBN metal2 0.2 $y_vbn 4
port_label IN  metal2 0.2 $y_sig 5
port_label OUT metal2 [expr {$width - 0.2}] $y_sig 6

# ---- Save ----
cd build/layout
writeall force
quit -noprompt
