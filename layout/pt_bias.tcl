# ------------------------------------------------------------------------------------------
# pt_bias.tcl   bias cell layout, interleaved PMOS stacks
# ------------------------------------------------------------------------------------------

# ---- Device sizes ----
set pmos_w      0.3     ;# bias PMOS and input leg finger, narrow for a higher |VTP|
set pmos_l      0.13
set pmos_nf     21      ;# fingers in each segment, 6.3 um in all
set pmos_segs   9
set nmos_w      16      ;# bias NMOS segment, total of all fingers
set nmos_l      0.13
set nmos_nf     16
set nmos_segs   8
set nmos_cols   4       ;# NMOS segments in each row

# ---- Routing ----
set track       0.6     ;# Metal3 track pitch
set track_h     0.3
set bar_h       0.29    ;# gate bar on Metal2, as the gate via's metal
set ring_gap    0.45    ;# gate end to guard ring, for the 0.3 um implant rule (pSD.i, pSD.j)
set pmos_gap    0.85    ;# PMOS rows: room under the fingers for the source and drain straps
set strap_h     0.3     ;# source strap on Metal1, as Via1's metal

file mkdir build/layout
cd build/layout
file delete -force pt_bias.mag
load pt_bias -silent
snap internal

# ---- Helpers ----
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via1 {x y} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    set saved [units]
    units internal
    sg13g2::via1_draw
    units {*}$saved
}

proc via2 {x y} {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    set saved [units]
    units internal
    sg13g2::via2_draw
    units {*}$saved
}

# Generate a device and centre it on (x, y).
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set b [box values]
    move [format %.3fum [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]] \
        [format %.3fum [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]]
    select clear
}

# Contact columns of a device, left to right, in absolute x.
proc columns {name layer nf} {
    set e [extent $name $layer]
    set x [center $name]
    set first [expr {[lindex $x 0] + [lindex $e 0] + 0.08}]
    set step [expr {([lindex $e 2] - [lindex $e 0] - 0.16) / $nf}]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {$first + $i * $step}]
    }
    return $cols
}

proc center {name} {
    select cell $name
    set b [box values]
    select clear
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] \
                 [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}

# One net on a Metal3 track: each column's Metal2 drops from the device centre to the track.
proc net_track {y columns ydev {reach {}}} {
    set xs $columns
    foreach x $columns {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] $ydev
        via2 $x $y
    }
    foreach x $reach {
        lappend xs $x
    }
    set xs [lsort -real $xs]
    rect metal3 [expr {[lindex $xs 0] - 0.145}] [expr {$y - $::track_h / 2}] \
        [expr {[lindex $xs end] + 0.145}] [expr {$y + $::track_h / 2}]
}

# Extent of one layer in a device's cell, relative to the cell's centre.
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
    set ox [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]
    set oy [expr {([lindex $c 1] + [lindex $c 3]) / 2.0}]
    return [list [expr {[lindex $e 0] - $ox}] [expr {[lindex $e 1] - $oy}] \
                 [expr {[lindex $e 2] - $ox}] [expr {[lindex $e 3] - $oy}]]
}

# A label on a patch of its metal, as wide as a ring's or a track's metal.
proc port_label {name layer x y half} {
    rect $layer [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# ==========================================================================================
# Placement
# ==========================================================================================

# ---- PMOS row: dummy, MP0 MI0 MP1 MI1 ... MP8 MI8, dummy ----
# The kit's drain via on a 0.3 um finger comes within 0.16 um of the gate strap (M1.b), so the
# source and drain contacts are drawn bare and strapped by hand below the fingers.
set pmos_args [list w $pmos_w l $pmos_l nf $pmos_nf conn_gates 1 guard 1 topc 1 botc 0 \
    viasrc 0 viadrn 0 set_y_to_guard $pmos_gap]
set dummy_args [concat $pmos_args viagate 0]
device DP0 sg13_lv_pmos 0 0 {*}$dummy_args
set ring [extent DP0 nsubdiffcont]
set pitch_p [expr {2 * ([lindex $ring 2] - 0.08)}]
set slots [expr {2 * $pmos_segs + 2}]
device DP1 sg13_lv_pmos [expr {($slots - 1) * $pitch_p}] 0 {*}$dummy_args
for {set k 0} {$k < $pmos_segs} {incr k} {
    device MP$k sg13_lv_pmos [expr {(2 * $k + 1) * $pitch_p}] 0 {*}$pmos_args
    device MI$k sg13_lv_pmos [expr {(2 * $k + 2) * $pitch_p}] 0 {*}$pmos_args
}

# ---- NMOS rows: serpentine, MN0 at the right of the upper row ----
set nmos_args [list w [expr {double($nmos_w) / $nmos_nf}] l $nmos_l nf $nmos_nf guard 1 \
    conn_gates 1 topc 1 botc 0 set_y_to_guard $ring_gap]
set nwell_bottom [lindex [extent DP0 nwell] 1]
device MN0 sg13_lv_nmos 0 0 {*}$nmos_args
set nring [extent MN0 psubdiffcont]
set pitch_n [expr {2 * ([lindex $nring 2] - 0.08)}]
set half_n [lindex [extent MN0 pwell] 3]
set nmos_x0 [expr {[lindex $ring 0] + 0.08 - [lindex $nring 0] - 0.08}]
set nmos_rows [expr {($nmos_segs + $nmos_cols - 1) / $nmos_cols}]
set row_y(0) [expr {$nwell_bottom - 1.0 - $half_n}]
for {set r 0} {$r < $nmos_rows} {incr r} {
    set track1($r) [expr {$row_y($r) + [lindex $nring 1] - 0.5}]
    set track2($r) [expr {$track1($r) - $track}]
    set row_y([expr {$r + 1}]) [expr {$track2($r) - 1.4}]
}
for {set k 0} {$k < $nmos_segs} {incr k} {
    set r [expr {$k / $nmos_cols}]
    set j [expr {$k % $nmos_cols}]
    if {$r % 2 == 0} {set j [expr {$nmos_cols - 1 - $j}]}
    set nmos_pos($k) [expr {$nmos_x0 + $j * $pitch_n}]
    set nmos_row($k) $r
    if {$k == 0} {
        select cell MN0
        delete
    }
    device MN$k sg13_lv_nmos $nmos_pos($k) $row_y($r) {*}$nmos_args
}

# ==========================================================================================
# Routing
# ==========================================================================================

set pc [extent MP0 polycont]
set gate_y [expr {([lindex $pc 1] + [lindex $pc 3]) / 2.0}]
set pad_top [lindex [extent MP0 pdiffc] 3]
set ring_y [expr {[lindex $ring 1] + 0.08}]
set right_edge [expr {($slots - 1) * $pitch_p + [lindex [extent DP0 nwell] 2]}]
set nmos_right [expr {$nmos_x0 + ($nmos_cols - 1) * $pitch_n + [lindex [extent MN0 pwell] 2]}]
set link_x [expr {max($right_edge, $nmos_right) + 0.6}]
set link_left [expr {$nmos_x0 - [lindex [extent MN0 pwell] 2] - 0.6}]
set track_a [expr {$gate_y - $bar_h - 0.24}]
set track_b [expr {$track_a - $track}]

# Straps of one PMOS segment. Sources (even columns) join on Metal1 at track B's height, drains
# (odd columns) on Metal2 at track A's height; each strap reaches both tracks at its end column.
proc pmos_straps {name} {
    global pmos_nf pad_top track_a track_b bar_h strap_h
    set cols [columns $name pdiffc $pmos_nf]
    for {set i 0} {$i <= $pmos_nf} {incr i} {
        set x [lindex $cols $i]
        if {$i % 2 == 0} {
            rect metal1 [expr {$x - 0.13}] $track_b [expr {$x + 0.13}] $pad_top
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$track_a - 0.15}] [expr {$x + 0.13}] $pad_top
            via1 $x $track_a
        }
    }
    set first [lindex $cols 0]
    set last [lindex $cols end]
    rect metal1 [expr {$first - 0.13}] [expr {$track_b - $strap_h / 2}] \
        [expr {[lindex $cols end-1] + 0.13}] [expr {$track_b + $strap_h / 2}]
    via1 $first $track_b
    rect metal2 [expr {$first - 0.1}] [expr {$track_b - 0.145}] [expr {$first + 0.1}] \
        [expr {$track_a + 0.145}]
    rect metal2 [expr {[lindex $cols 1] - 0.1}] [expr {$track_a - $bar_h / 2}] \
        [expr {$last + 0.1}] [expr {$track_a + $bar_h / 2}]
    rect metal2 [expr {$last - 0.1}] [expr {$track_b - 0.145}] [expr {$last + 0.1}] $track_a
    return [list $first $last]
}

# ---- Dummies: every column and the gate strap on the ring ----
foreach d {DP0 DP1} {
    foreach x [columns $d pdiffc $pmos_nf] {
        rect metal1 [expr {$x - 0.13}] $ring_y [expr {$x + 0.13}] [expr {-$ring_y}]
    }
}

# ---- Segment straps ----
for {set k 0} {$k < $pmos_segs} {incr k} {
    foreach m [list MP$k MI$k] {
        set ends($m) [pmos_straps $m]
    }
}

# ---- Stack sources on the ring ----
foreach m {MP0 MI0} {
    set x [lindex $ends($m) 0]
    rect metal1 [expr {$x - 0.13}] $ring_y [expr {$x + 0.13}] $track_b
}

# ---- Interleaved stack nodes: bias PMOS on track A, input leg on track B ----
for {set k 1} {$k < $pmos_segs} {incr k} {
    set km [expr {$k - 1}]
    net_track $track_a [list [lindex $ends(MP$km) 1] [lindex $ends(MP$k) 0]] $track_a
    net_track $track_b [list [lindex $ends(MI$km) 1] [lindex $ends(MI$k) 0]] $track_b
}
set last [expr {$pmos_segs - 1}]
net_track $track_a [list [lindex $ends(MP$last) 1]] $track_a $link_x
net_track $track_b [list [lindex $ends(MI$last) 1]] $track_b [expr {$link_x + 1.0}]

# ---- PMOS gates ----
set x0 [lindex [center MP0] 0]
rect metal2 [expr {$x0 - 0.1}] [expr {$gate_y - $bar_h / 2}] [expr {$link_x + 0.1}] \
    [expr {$gate_y + $bar_h / 2}]

# ---- NMOS stack nodes, N_k on track 1 when k is even ----
set ncols [columns MN0 ndiffc $nmos_nf]
for {set k 0} {$k < $nmos_segs} {incr k} {
    set dx [expr {$nmos_pos($k) - [lindex [center MN0] 0]}]
    for {set i 0} {$i <= $nmos_nf} {incr i} {
        set node [expr {$k + $i % 2}]
        lappend cols($node,$nmos_row($k)) [expr {[lindex $ncols $i] + $dx}]
    }
}
set vss_node $nmos_segs
for {set node 0} {$node < $nmos_segs} {incr node} {
    foreach r [list [expr {($node - 1) / $nmos_cols}] [expr {$node / $nmos_cols}]] {
        if {$r < 0 || ![info exists cols($node,$r)] || [info exists done($node,$r)]} continue
        set done($node,$r) 1
        set y [expr {$node % 2 == 0 ? $track1($r) : $track2($r)}]
        set reach {}
        if {$node == 0} {set reach $link_x}
        if {$node > 0 && $node % $nmos_cols == 0} {set reach $link_left}
        net_track $y $cols($node,$r) $row_y($r) $reach
    }
    if {$node > 0 && $node % $nmos_cols == 0} {
        set r [expr {$node / $nmos_cols}]
        set y0 [expr {$node % 2 == 0 ? $track1($r) : $track2($r)}]
        set y1 [expr {$node % 2 == 0 ? $track1([expr {$r - 1}]) : $track2([expr {$r - 1}])}]
        rect metal2 [expr {$link_left - 0.1}] [expr {$y0 - 0.145}] [expr {$link_left + 0.1}] \
            [expr {$y1 + 0.145}]
        via2 $link_left $y0
        via2 $link_left $y1
    }
}

# ---- Last NMOS sources on the ring ----
set last_row [expr {$nmos_rows - 1}]
set vss_y [expr {$row_y($last_row) + [lindex $nring 1] + 0.08}]
foreach x $cols($vss_node,$last_row) {
    rect metal1 [expr {$x - 0.1}] $vss_y [expr {$x + 0.1}] $row_y($last_row)
}

# ---- NMOS gates ----
set npc [extent MN0 polycont]
for {set r 0} {$r < $nmos_rows} {incr r} {
    set y [expr {$row_y($r) + ([lindex $npc 1] + [lindex $npc 3]) / 2.0}]
    rect metal2 [expr {$nmos_x0 + [lindex $npc 0]}] [expr {$y - $bar_h / 2}] \
        [expr {$link_x + 0.1}] [expr {$y + $bar_h / 2}]
    set gate_low $y
}

# ---- VX link ----
via2 $link_x $track_a
via2 $link_x $track1(0)
rect metal2 [expr {$link_x - 0.1}] [expr {$gate_low - $bar_h / 2}] [expr {$link_x + 0.1}] \
    [expr {$gate_y + $bar_h / 2}]

# ==========================================================================================
# Ports
# ==========================================================================================

port_label VDD  metal1 0                      [expr {-$ring_y}] 0.08
port_label VSS  metal1 $nmos_x0                $vss_y            0.08
port_label VX   metal2 $link_x                 $gate_y           [expr {$bar_h / 2}]
port_label IREF metal3 [expr {$link_x + 1.0}]  $track_b          [expr {$track_h / 2}]

select top cell
writeall force
quit -noprompt
