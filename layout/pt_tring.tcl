# ------------------------------------------------------------------------------------------
# pt_tring.tcl   temperature ring, stages assembled by abutment
# ------------------------------------------------------------------------------------------

# ---- Device sizes (um) ----
set load_pw 0.75 ;  set load_pl 0.13   ;# dummy load, pt_tbuf's input PMOS
set load_nw 0.5  ;  set load_nl 0.13   ;# dummy load, pt_tbuf's input NMOS
set stages  5
set tap_stage 2                       ;# stage whose output is OUT

# ---- Floorplan and drawing procedures ----
source layout/pt_ringplan.tcl

# ---- Assembly ----
proc place {cell name x {orient ""}} {
    box 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent ${x}um 0um
    identify $name
}

# Generated device cells already read in with the stages are reused, not drawn again.
set new_cells {}
proc load_device {name type w l x y} {
    global new_cells
    if {$type eq "nmos"} {
        set params [list w $w l $l nf 1 guard 0 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        set yc [expr {$y - $w / 2.0 + 0.095}]
    } else {
        set params [list w $w l $l nf 1 guard 0 conn_gates 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
        set yc [expr {$y + $w / 2.0 - 0.095}]
    }
    set full [magic::gencell_defaults sg13_lv_$type sg13g2 [dict create {*}$params]]
    set cell sg13_lv_${type}_[magic::get_gencell_hash $full]
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$type {*}$params]
        lappend new_cells $cell
    }
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${yc}um
    identify $name
}

# ---- Stages ----
units microns
drc off
cd build/layout
# Magic's load reads a cell already on disk: a rebuild starts from no ring and no load cell.
file delete -force pt_tring.mag pt_tload.mag
load pt_tring -force
place pt_tnand XEN 0
place pt_tcell XS1 0

# leaf widths
select cell XEN
set nand_width [lindex [box values] 2]
select cell XS1
set stage_width [lindex [box values] 2]
select clear

# ---- Dummy load cell ----
# Every stage net but the tap carries the tap buffer's input as a dummy load, drawn as a narrow cell of
# the ring's pitch behind each stage.
load pt_tload -force
set half       [expr {max($load_pl, $load_nl) / 2.0 + 0.34}]
set x_load     [expr {$margin + $half}]
set load_width [expr {2 * $x_load}]
set top_rail   [expr {$height - $rail}]

load_device MDN nmos $load_nw $load_nl $x_load $n_top
load_device MDP pmos $load_pw $load_pl $x_load $p_bottom

rails_and_ties $load_width

foreach side {-1 1} {
    set x [expr {$x_load + $side * ($load_nl / 2.0 + 0.19)}]
    rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$n_top - 0.1}]
    set x [expr {$x_load + $side * ($load_pl / 2.0 + 0.19)}]
    rect metal1 [expr {$x - 0.13}] [expr {$p_bottom + 0.1}] [expr {$x + 0.13}] $height
}

hline metal2 $y_vbn 0 $load_width
hline metal2 $y_vbp 0 $load_width
hline metal2 $y_sig 0 $load_width
vline metal1 $x_load [expr {$n_top + 0.14}] [expr {$p_bottom - 0.14}]
via1 $x_load $y_sig

port_label VDD metal1 0.3 [expr {$height - $rail / 2.0}] 1
port_label VSS metal1 0.3 [expr {$rail / 2.0}] 2
port_label N   metal2 0.2 $y_sig 3

# ---- Assembly ----
# The tap is stage 2's output (spice/pt_tring.spice), so the load cell that stage 2 would
# carry stands behind the enable stage instead: every stage net still carries one load.
load pt_tring
select cell XS1
move to [expr {$nand_width + $load_width}]um 0um
select clear
place pt_tload XL0 $nand_width
set x [expr {$nand_width + $load_width}]
for {set i 1} {$i <= $stages} {incr i} {
    if {$i > 1} { place pt_tcell XS$i $x }
    set x [expr {$x + $stage_width}]
    if {$i == $tap_stage} {
        set x_tap $x
        continue
    }
    place pt_tload XL$i $x
    set x [expr {$x + $load_width}]
}
set ring_width $x

# Loop-back: the last stage net runs back to the enable stage's input in metal4 over the
# signal track, away from the bias lines. On a metal2 track beside VBP it coupled 8 fF into
# the starvers' gates.
foreach x_end [list 0.3 [expr {$ring_width - 0.3}]] {
    via2 $x_end $y_sig
    via3 $x_end $y_sig
    rect metal3 [expr {$x_end - 0.15}] [expr {$y_sig - 0.3}] [expr {$x_end + 0.15}] [expr {$y_sig + 0.3}]
}
hline metal4 $y_sig 0.15 [expr {$ring_width - 0.15}]

# ---- Labels ----
# each on the top cell's own metal
rect metal1 0 0 0.6 $rail
rect metal1 0 $top_rail 0.6 $height
rect metal2 0 [expr {$y_vbp - 0.1}] 0.4 [expr {$y_vbp + 0.1}]
rect metal2 0 [expr {$y_vbn - 0.1}] 0.4 [expr {$y_vbn + 0.1}]
rect metal2 0 [expr {$y_mid - 0.1}] 0.4 [expr {$y_mid + 0.1}]
rect metal2 [expr {$x_tap - 0.3}] [expr {$y_sig - 0.1}] [expr {$x_tap + 0.3}] [expr {$y_sig + 0.1}]
port_label VDD metal1 0.3 [expr {$height - $rail / 2.0}] 1
port_label VSS metal1 0.3 [expr {$rail / 2.0}] 2
port_label VBP metal2 0.2 $y_vbp 3
port_label VBN metal2 0.2 $y_vbn 4
port_label EN  metal2 0.2 $y_mid 5
port_label OUT metal2 $x_tap $y_sig 6

# ---- Save ----
foreach cell [concat $new_cells pt_tload pt_tring] {
    load $cell
    save
}
quit -noprompt
