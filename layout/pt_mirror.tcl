# ------------------------------------------------------------------------------------------
# pt_mirror.tcl   current mirror layout, common-centroid unit rows
# ------------------------------------------------------------------------------------------

# ---- Device sizes ----
set unit_w      2.8     ;# NMOS diode unit and copy, the ring starver size
set unit_l      1.4
set pdio_w      2.8     ;# PMOS diode half (two in parallel) and replica
set pdio_l      0.35
set sw_w        2       ;# range and dummy switches
set sw_l        0.13
set casc_w      40      ;# copy cascode, total of all fingers
set casc_l      1
set casc_nf     4
set repc_w      20      ;# replica cascode, total of all fingers
set repc_l      1
set repc_nf     2
set repu_w      1.4     ;# replica unit diode
set repu_l      1.4
set invp_w      0.5
set invn_w      0.3
set inv_l       0.13

# ---- Routing ----
set track       0.6     ;# Metal3 track pitch
set track_h     0.3
set bar_h       0.29    ;# gate bar on Metal2, as the gate via's metal
set ring_gap    0.45    ;# gate end to guard ring, for the 0.3 um implant rule (pSD.i, pSD.j)

file mkdir build/layout
cd build/layout
file delete -force pt_mirror.mag
load pt_mirror -silent
snap internal

# ---- Helpers ----
proc um {v} {
    return [format %.3fum $v]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A kit via drawn on a 0.2 um square centred on (x, y).
proc via {n x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] \
        [um [expr {$y + 0.1}]]
    set saved [units]
    units internal
    sg13g2::via${n}_draw
    units {*}$saved
}

# Metal2 up to Metal4 at one point, with the Metal3 pad at its minimum area.
proc stack24 {x y} {
    via 2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via 3 $x $y
}

# Metal1 up to Metal4 at one point.
proc stack14 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via 1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack24 $x $y
}

proc vline {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Generate a device and centre it on (x, y).
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set b [box values]
    move [um [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]] \
        [um [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]]
    select clear
}

proc center {name} {
    select cell $name
    set b [box values]
    select clear
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] \
                 [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}

proc halfsize {name} {
    select cell $name
    set b [box values]
    select clear
    return [list [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}] \
                 [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]]
}

# Extent of one layer in a device, in absolute coordinates.
proc extent {name layer} {
    set def [instance list celldef $name]
    set top [cellname list self]
    load $def
    select top cell
    set c [box values]
    select area $layer
    set e [select bbox]
    select clear
    load $top
    set at [center $name]
    set dx [expr {[lindex $at 0] - ([lindex $c 0] + [lindex $c 2]) / 2.0}]
    set dy [expr {[lindex $at 1] - ([lindex $c 1] + [lindex $c 3]) / 2.0}]
    return [list [expr {[lindex $e 0] + $dx}] [expr {[lindex $e 1] + $dy}] \
                 [expr {[lindex $e 2] + $dx}] [expr {[lindex $e 3] + $dy}]]
}

proc mid {e axis} {
    set i [expr {$axis eq "x" ? 0 : 1}]
    return [expr {([lindex $e $i] + [lindex $e [expr {$i + 2}]]) / 2.0}]
}

proc difftype {name} {
    return [expr {[string match *pmos* [instance list celldef $name]] ? "pdiffc" : "ndiffc"}]
}

# Contact columns of a device, left to right.
proc columns {name nf} {
    set e [extent $name [difftype $name]]
    set step [expr {([lindex $e 2] - [lindex $e 0] - 0.16) / $nf}]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {[lindex $e 0] + 0.08 + $i * $step}]
    }
    return $cols
}

proc diff_y {name} {
    return [mid [extent $name [difftype $name]] y]
}

proc pad_y {name} {
    return [mid [extent $name polycont] y]
}

# Ring centre lines: left, bottom, right, top.
proc ring {name} {
    if {[string match *pmos* [instance list celldef $name]]} {set t nsubdiffcont} else {set t psubdiffcont}
    set e [extent $name $t]
    return [list [expr {[lindex $e 0] + 0.08}] [expr {[lindex $e 1] + 0.08}] \
                 [expr {[lindex $e 2] - 0.08}] [expr {[lindex $e 3] - 0.08}]]
}

# A column's Metal2 from its contact to a track, with the via onto the track.
proc to_track {net x name y} {
    global tracks arrive
    vline metal2 $x [diff_y $name] [expr {$tracks($net) + ($tracks($net) > [diff_y $name] ? 0.145 : -0.145)}]
    via 2 $x $tracks($net)
    lappend arrive($net) $x
}

# A Metal4 line from (x, y) to a track, with the via onto the track.
proc m4_to_track {net x y} {
    global tracks arrive
    vline metal4 $x $y [expr {$tracks($net) + ($tracks($net) > $y ? 0.145 : -0.145)}]
    via 3 $x $tracks($net)
    lappend arrive($net) $x
}

# Gate pad of a single finger, lengthened away from the device to the Metal2 minimum area
# (widening it would crowd the source and drain vias), lifted to Metal4.
proc gate_up {name} {
    set cols [columns $name 1]
    set x [expr {([lindex $cols 0] + [lindex $cols 1]) / 2.0}]
    set y [pad_y $name]
    set away [expr {$y > [diff_y $name] ? 0.6 : -0.6}]
    vline metal2 $x [expr {$y - 0.145}] [expr {$y + 0.145}]
    vline metal2 $x $y [expr {$y + $away}]
    stack24 $x $y
    return [list $x $y]
}

# One gate bar for a row of single fingers, drawn clear of the pads, with a stub to each.
proc gate_bar {names} {
    set first [lindex $names 0]
    set y [pad_y $first]
    set yb [expr {$y > [diff_y $first] ? $y + 0.5 : $y - 0.5}]
    set xs {}
    foreach name $names {
        set cols [columns $name 1]
        set x [expr {([lindex $cols 0] + [lindex $cols 1]) / 2.0}]
        vline metal2 $x $y $yb
        lappend xs $x
    }
    rect metal2 [expr {[lindex $xs 0] - 0.1}] [expr {$yb - 0.145}] [expr {[lindex $xs end] + 0.1}] \
        [expr {$yb + 0.145}]
    return $yb
}

# A dummy: gate, source and drain joined to its ring.
proc dummy_tie {name} {
    set r [ring $name]
    set e [extent $name [difftype $name]]
    rect metal1 [expr {[lindex $e 0] - 0.05}] [lindex $r 1] [expr {[lindex $e 2] + 0.05}] [lindex $r 3]
}

# A source column joined to the ring side away from the gate pad.
proc source_tie {name x side} {
    set r [ring $name]
    set y [expr {$side eq "bottom" ? [lindex $r 1] : [lindex $r 3]}]
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [diff_y $name]
    return [list $x $y]
}

# Drain via of a narrow device, moved off the contact centre to clear the gate via.
proc drain_via {name shift} {
    set x [lindex [columns $name 1] 0]
    set y [expr {[diff_y $name] + $shift}]
    vline metal1 $x [diff_y $name] [expr {$y + ($shift > 0 ? 0.2 : -0.2)}]
    via 1 $x $y
}

proc port_label {name layer x y half} {
    rect $layer [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# ==========================================================================================
# Placement
# ==========================================================================================

set top_args    [list nf 1 guard 1 topc 1 botc 0 set_y_to_guard $ring_gap]
set bottom_args [list nf 1 guard 1 topc 0 botc 1 set_y_to_guard $ring_gap]
set no_vias     [list viagate 0 viasrc 0 viadrn 0]
set long_gate   [list viagate 50]   ;# the full gate via of a 1 um finger crowds the drain via (M2.b)

# ---- PMOS row: dummy, diode half, replica, diode half, dummy; inverter PMOS ----
set pdio [list w $pdio_w l $pdio_l {*}$top_args {*}$long_gate]
device DPA sg13_lv_pmos 0 0 {*}$pdio {*}$no_vias
set pitch [expr {[lindex [ring DPA] 2] - [lindex [ring DPA] 0]}]
device MDPA sg13_lv_pmos [expr {1 * $pitch}] 0 {*}$pdio
device MRP  sg13_lv_pmos [expr {2 * $pitch}] 0 {*}$pdio
device MDPB sg13_lv_pmos [expr {3 * $pitch}] 0 {*}$pdio
device DPB  sg13_lv_pmos [expr {4 * $pitch}] 0 {*}$pdio {*}$no_vias
device MINVP sg13_lv_pmos 0 0 w $invp_w l $inv_l {*}$top_args viasrc 0 viadrn 0
set x_inv [expr {4 * $pitch + [lindex [halfsize DPB] 0] + [lindex [halfsize MINVP] 0]}]
select cell MINVP
delete
device MINVP sg13_lv_pmos $x_inv 0 w $invp_w l $inv_l {*}$top_args viasrc 0 viadrn 0
set row_p_bottom [expr {-[lindex [halfsize DPA] 1]}]

# ---- Channel 1 tracks, row P nets above row C nets ----
set names1 {VBP_U T_U RB_U RANGE VBP T RB R1 AC}
for {set i 0} {$i < [llength $names1]} {incr i} {
    set tracks([lindex $names1 $i]) [expr {$row_p_bottom - 0.8 - $i * $track}]
}

# ---- Row C: copy cascode, replica cascode, replica unit, inverter NMOS ----
set row_c_top [expr {$tracks(AC) - 0.8}]
set x $x_inv
set left_half 0
# The inverters are too narrow for the kit's drain via, and the kit's Metal2 gate strap of a
# 1 um finger crowds the drain vias: those vias are drawn by hand below.
foreach {name w l nf extra} [list MINVN $invn_w $inv_l 1 {viasrc 0 viadrn 0} \
        MRU $repu_w $repu_l 1 $long_gate MRC $repc_w $repc_l $repc_nf {viagate 0} \
        MCC $casc_w $casc_l $casc_nf {viagate 0}] {
    set args [list w [expr {double($w) / $nf}] l $l guard 1 topc 0 botc 1 \
        conn_gates [expr {$nf > 1}] nf $nf set_y_to_guard $ring_gap {*}$extra]
    device $name sg13_lv_nmos 0 0 {*}$args
    set half [halfsize $name]
    select cell $name
    delete
    if {$name ne "MINVN"} {
        set x [expr {$x - $left_half - 0.3 - [lindex $half 0]}]
    }
    device $name sg13_lv_nmos $x [expr {$row_c_top - [lindex $half 1]}] {*}$args
    set left_half [lindex $half 0]
    set row_c_bottom($name) [expr {$row_c_top - 2 * [lindex $half 1]}]
}
set row_c_low [tcl::mathfunc::min $row_c_bottom(MCC) $row_c_bottom(MRC) $row_c_bottom(MRU) \
    $row_c_bottom(MINVN)]

# ---- Row U: units and copy in common centroid, dummies at both ends ----
set unit [list w $unit_w l $unit_l {*}$bottom_args {*}$long_gate]
set unit_order {DUA MU1 MU0 MCN MU2 MU3 DUB}
set row_s_top [expr {$row_c_low - 1.6}]
device MS0 sg13_lv_nmos 0 0 w $sw_w l $sw_l {*}$top_args
set sw_half [halfsize MS0]
select cell MS0
delete
set row_s_y [expr {$row_s_top - [lindex $sw_half 1]}]
set names2 {VBN AC2 RB2 VDDG}
for {set i 0} {$i < [llength $names2]} {incr i} {
    set tracks([lindex $names2 $i]) [expr {$row_s_y - [lindex $sw_half 1] - 0.8 - $i * $track}]
}
set jog_y [expr {$tracks(VDDG) - 0.8}]
device DUA sg13_lv_nmos 0 0 {*}$unit {*}$no_vias
set unit_half [halfsize DUA]
set upitch [expr {[lindex [ring DUA] 2] - [lindex [ring DUA] 0]}]
set row_u_y [expr {$jog_y - 0.6 - [lindex $unit_half 1]}]
select cell DUA
delete
for {set i 0} {$i < [llength $unit_order]} {incr i} {
    set name [lindex $unit_order $i]
    set extra [expr {[string match D* $name] ? $no_vias : {}}]
    device $name sg13_lv_nmos [expr {$i * $upitch}] $row_u_y {*}$unit {*}$extra
}

# ---- Row S: each switch over its unit ----
foreach {sw un} {MS1 MU1 MS0 MU0 MSC MCN MS2 MU2 MS3 MU3} {
    device $sw sg13_lv_nmos [lindex [center $un] 0] $row_s_y w $sw_w l $sw_l {*}$top_args
}

# ---- Cell edges for the links ----
set x_left  [expr {min(-[lindex [halfsize DPA] 0], [lindex [center MCC] 0] - [lindex [halfsize MCC] 0], \
    -[lindex $unit_half 0]) - 0.8}]
set x_right [expr {max($x_inv + [lindex [halfsize MINVP] 0], \
    [lindex [center DUB] 0] + [lindex $unit_half 0]) + 0.8}]

# ==========================================================================================
# Routing
# ==========================================================================================

foreach name [concat [array names tracks]] {
    set arrive($name) {}
}

# ---- Dummies and sources on the rings ----
foreach name {DPA DPB DUA DUB} {
    dummy_tie $name
}
foreach name {MDPA MRP MDPB MINVP} {
    source_tie $name [lindex [columns $name 1] 1] bottom
}
foreach name {MU1 MU0 MCN MU2 MU3 MRU MINVN} {
    set vss_tie [source_tie $name [lindex [columns $name 1] 1] top]
    if {$name eq "MU0"} {set vss_label $vss_tie}
}

# ---- Row C rings joined along their tops, and to row U beyond the left edge ----
set top_c [lindex [ring MCC] 3]
set top_u [lindex [ring DUA] 3]
set x_vss [expr {min([lindex [ring MCC] 0], [lindex [ring DUA] 0]) - 1.0}]
rect metal1 [expr {$x_vss - 0.1}] [expr {$top_c - 0.08}] [lindex [ring MINVN] 2] [expr {$top_c + 0.08}]
rect metal1 [expr {$x_vss - 0.1}] [expr {$top_u - 0.08}] [lindex [ring DUA] 0] [expr {$top_u + 0.08}]
vline metal1 $x_vss $top_u $top_c

# ---- Row P ring strap to the inverter PMOS ----
set r [ring DPB]
set ri [ring MINVP]
rect metal1 [lindex $r 2] -0.2 [lindex $ri 0] 0.2

# ---- Row P drains to channel 1 ----
to_track VBP_U [lindex [columns MDPA 1] 0] MDPA 0
to_track VBP_U [lindex [columns MDPB 1] 0] MDPB 0
to_track T_U   [lindex [columns MRP 1] 0]  MRP 0
drain_via MINVP -0.06
to_track RB_U  [lindex [columns MINVP 1] 0] MINVP 0

# ---- Row C drains and sources to channel 1 ----
set i 0
foreach x [columns MCC $casc_nf] {
    to_track [expr {$i % 2 == 0 ? "VBP" : "AC"}] $x MCC 0
    incr i
}
set i 0
foreach x [columns MRC $repc_nf] {
    to_track [expr {$i % 2 == 0 ? "T" : "R1"}] $x MRC 0
    incr i
}
to_track R1 [lindex [columns MRU 1] 0] MRU 0
drain_via MINVN 0.15
to_track RB [lindex [columns MINVN 1] 0] MINVN 0

# ---- Gates to channel 1 ----
set bar [gate_bar {DPA MDPA MRP MDPB}]
set x0 [lindex [center DPA] 0]
stack24 $x0 $bar
m4_to_track VBP_U $x0 $bar
foreach {name net} {MINVP RANGE MINVN RANGE MRU R1} {
    set g [gate_up $name]
    m4_to_track $net [lindex $g 0] [lindex $g 1]
}
foreach {name nf} [list MCC $casc_nf MRC $repc_nf] {
    set cols [columns $name $nf]
    set x [expr {([lindex $cols 0] + [lindex $cols 1]) / 2.0}]
    set y [pad_y $name]
    via 1 $x $y
    vline metal2 $x $y [expr {$y - 0.6}]
    stack24 $x $y
    m4_to_track T $x $y
}

# ---- Channel 1 jumpers, upper to lower half ----
foreach {upper lower name col} {VBP_U VBP MDPA 0 T_U T MRP 0} {
    set x [lindex [columns $name 1] $col]
    vline metal4 $x $tracks($upper) $tracks($lower)
    via 3 $x $tracks($upper)
    via 3 $x $tracks($lower)
    lappend arrive($lower) $x
}

# ---- Links from channel 1 to channel 2, beyond the right edge ----
set x_ac $x_right
set x_rb [expr {$x_right + 0.8}]
vline metal4 $x_ac $tracks(AC) $tracks(AC2)
via 3 $x_ac $tracks(AC)
via 3 $x_ac $tracks(AC2)
lappend arrive(AC) $x_ac
lappend arrive(AC2) $x_ac
vline metal4 $x_rb $tracks(RB_U) $tracks(RB2)
foreach net {RB_U RB RB2} {
    via 3 $x_rb $tracks($net)
    lappend arrive($net) $x_rb
}

# ---- VDD to channel 2, beyond the left edge ----
set r [ring DPA]
rect metal1 $x_left -0.2 [lindex $r 0] 0.2
stack14 $x_left 0
vline metal4 $x_left 0 $tracks(VDDG)
via 3 $x_left $tracks(VDDG)
lappend arrive(VDDG) $x_left

# ---- Switches: drains to channel 2, sources down to their units ----
foreach {sw un net gate} {MS1 MU1 VBN RB2 MS0 MU0 VBN VDDG MSC MCN AC2 VDDG MS2 MU2 VBN RB2 \
        MS3 MU3 VBN RB2} {
    set scols [columns $sw 1]
    set ucols [columns $un 1]
    to_track $net [lindex $scols 1] $sw 0
    set xs [lindex $scols 0]
    set xu [lindex $ucols 0]
    vline metal2 $xs [diff_y $sw] [expr {$jog_y - 0.1}]
    rect metal2 [expr {$xu - 0.1}] [expr {$jog_y - 0.1}] [expr {$xs + 0.1}] [expr {$jog_y + 0.1}]
    vline metal2 $xu [diff_y $un] [expr {$jog_y + 0.1}]
    set g [gate_up $sw]
    m4_to_track $gate [lindex $g 0] [lindex $g 1]
}

# ---- Unit gates: one bar, lifted at the left dummy ----
set bar [gate_bar {DUA MU1 MU0 MCN MU2 MU3}]
set x0 [lindex [center DUA] 0]
stack24 $x0 $bar
m4_to_track VBN $x0 $bar

# ---- Metal3 tracks ----
lappend arrive(VBP_U) [expr {$x_right + 1.6}]
lappend arrive(VBN)   [expr {$x_right + 1.6}]
lappend arrive(RANGE) [expr {$x_right + 1.6}]
lappend arrive(T)     [expr {$x_right + 1.6}]
foreach net [array names tracks] {
    if {[llength $arrive($net)] == 0} continue
    set xs [lsort -real $arrive($net)]
    if {[lindex $xs end] - [lindex $xs 0] < 0.3} {
        lappend xs [expr {[lindex $xs 0] + 0.3}]
    }
    rect metal3 [expr {[lindex $xs 0] - 0.145}] [expr {$tracks($net) - $track_h / 2}] \
        [expr {[lindex $xs end] + 0.145}] [expr {$tracks($net) + $track_h / 2}]
}

# ==========================================================================================
# Ports
# ==========================================================================================

set x_port [expr {$x_right + 1.4}]
port_label VDD   metal1 [expr {$x_left + 0.5}] 0 0.2
port_label VSS   metal1 [lindex $vss_label 0] [lindex $vss_label 1] 0.08
port_label RANGE metal3 $x_port $tracks(RANGE) [expr {$track_h / 2}]
port_label VBP   metal3 $x_port $tracks(VBP_U) [expr {$track_h / 2}]
port_label VBN   metal3 $x_port $tracks(VBN)   [expr {$track_h / 2}]
port_label T     metal3 $x_port $tracks(T)     [expr {$track_h / 2}]

select top cell
writeall force
quit -noprompt
