# ------------------------------------------------------------------------------------------
# pt_ringplan.tcl   temperature ring floorplan and drawing procedures
# ------------------------------------------------------------------------------------------

# ---- Floorplan (um), every ring cell ----
# Rails, tie rows and tracks sit at these heights in every ring cell, so that they run
# straight through the ring by abutment. NMOS gates face up, PMOS gates face down.
# Signal tracks keep a free track's distance from VBN and VBP. With MID beside VBP, each
# stage's falling MID kicked the PMOS starver's gate during its own starved edge: the low
# range ran 2.5 % faster and the range ratio fell to 3.89.
set rail      0.6     ;# VSS rail 0 to rail, VDD rail height - rail to height
set height    13.7
set n_top     3.7     ;# NMOS channel tops
set p_bottom  7.2     ;# PMOS channel bottoms
set n_room    2.8     ;# widest device a row holds
set p_room    5.6
set y_vbn     4.1     ;# metal2 track centres
set y_sig     5.0     ;# ring signal: IN from the left edge, OUT to the right edge
set y_mid     5.5     ;# EN on the enable stage, MID in pt_tcell
set y_vbp     6.5
set well_y    6.8
set gap       0.8     ;# diffusion to diffusion between columns
set margin    0.5     ;# diffusion to cell edge

# ---- Drawing ----
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1 {x y} { rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc via2 {x y} { rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc via3 {x y} { rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc vline {layer x y0 y1} { rect $layer [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1 }
proc hline {layer y x0 x1} { rect $layer $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}] }

# Metal1 to metal3 stack on a diffusion strip, with its metal2 landing
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

# One generated device, centred on column x, w per finger. NMOS: channel top at y, gate
# contact above. PMOS: channel bottom at y, gate contact below. Flipped devices have their
# drain on the right; with two fingers the drains are outside and the source in the middle.
proc device {name type w l x y flip {nf 1}} {
    global n_room p_room
    if {$type eq "nmos"} {
        if {$w > $n_room} { error "$name: w $w does not fit the NMOS row ($n_room um)" }
        set contacts {topc 1 botc 0}
        set yc [expr {$y - $w / 2.0 + 0.095}]
    } else {
        if {$w > $p_room} { error "$name: w $w does not fit the PMOS row ($p_room um)" }
        set contacts {topc 0 botc 1}
        set yc [expr {$y + $w / 2.0 - 0.095}]
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf guard 0 \
        conn_gates 1 {*}$contacts viasrc 0 viadrn 0 viagate 0]
    box 0 0 0 0
    if {$flip} { getcell $cell h child 0 0 parent ${x}um ${yc}um } \
    else       { getcell $cell child 0 0 parent ${x}um ${yc}um }
    identify $name
}

# Supply rails with their tie rows, and the n-well, across a cell of the given width
proc rails_and_ties {width} {
    global height rail well_y
    set top_rail [expr {$height - $rail}]
    rect metal1 0 0 $width $rail
    rect metal1 0 $top_rail $width $height
    rect psd    0.3 0.12 [expr {$width - 0.3}] 0.48
    rect psc    0.4 0.22 [expr {$width - 0.4}] 0.38
    rect nwell  0 $well_y $width [expr {$height + 0.3}]
    rect nsd    0.3 [expr {$top_rail + 0.12}] [expr {$width - 0.3}] [expr {$height - 0.12}]
    rect nsc    0.4 [expr {$top_rail + 0.22}] [expr {$width - 0.4}] [expr {$height - 0.22}]
}

# Centre of a device's left or right source/drain strip
proc strip {x l side} { expr {$x + $side * ($l / 2.0 + 0.19)} }

proc port_label {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}
