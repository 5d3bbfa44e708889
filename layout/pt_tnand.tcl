# ------------------------------------------------------------------------------------------
# pt_tnand.tcl   temperature ring enable stage, starved NAND2
# ------------------------------------------------------------------------------------------

# ---- Device sizes (um) ----
set mps_w 4.0  ;  set mps_l 0.25    ;# PMOS starver, mirror PMOS unit
set mpi_w 3.36 ;  set mpi_l 0.13
set mpe_w 1.12 ;  set mpe_l 0.13
set mni_w 2.22 ;  set mni_l 0.13
set mne_w 4.44 ;  set mne_l 0.13     ;# drawn as two fingers to fit the NMOS row

# ---- Floorplan (um), shared with pt_tcell ----
# Rails, tie rows and tracks sit at these heights in every ring cell, so that they run
# straight through the ring by abutment. NMOS gates face up, PMOS gates face down.
# Signal tracks keep a free track's distance from VBN and VBP. With MID beside VBP, each
# stage's falling MID kicked the PMOS starver's gate during its own starved edge: the low
# range ran 2.5 % faster and the range ratio fell to 3.89.
set rail      0.6     ;# VSS rail 0 to rail, VDD rail height - rail to height
set height    12.5
set n_top     3.5     ;# NMOS channel tops
set p_bottom  7.0     ;# PMOS channel bottoms
set n_room    2.6     ;# widest device a row holds
set p_room    4.6
set y_vbn     3.9     ;# metal2 track centres
set y_sig     4.8     ;# ring signal: IN from the left edge, OUT to the right edge
set y_mid     5.3     ;# EN here, MID in pt_tcell
set y_vbp     6.3
set well_y    6.6
set gap       0.8     ;# diffusion to diffusion between columns
set margin    0.5     ;# diffusion to cell edge

# ---- Helpers ----
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1 {x y} { rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
proc via2 {x y} { rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# Metal1 to metal3 stack on a diffusion strip, with its metal2 landing
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}

proc vline {layer x y0 y1} { rect $layer [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1 }
proc hline {layer y x0 x1} { rect $layer $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}] }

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

# Centre of a device's left or right source/drain strip
proc strip {x l side} { expr {$x + $side * ($l / 2.0 + 0.19)} }

proc port_label {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# ---- Placement ----
units microns
load pt_tnand -force
drc off

set mne_finger [expr {$mne_w / 2.0}]
set mne_pitch  [expr {$mne_l + 0.38}]
set half1 [expr {$mps_l / 2.0 + 0.34}]
set half2 [expr {max($mpi_l, $mni_l) / 2.0 + 0.34}]
set half3 [expr {max($mpe_l / 2.0 + 0.34, $mne_pitch + 0.15)}]
set x1    [expr {$margin + $half1}]
set x2    [expr {$x1 + $half1 + $gap + $half2}]
set x3    [expr {$x2 + $half2 + $gap + $half3}]
set width [expr {$x3 + $half3 + $margin}]

device MNI nmos $mni_w      $mni_l $x2 $n_top    1
device MNE nmos $mne_finger $mne_l $x3 $n_top    0 2
device MPS pmos $mps_w      $mps_l $x1 $p_bottom 1
device MPI pmos $mpi_w      $mpi_l $x2 $p_bottom 1
device MPE pmos $mpe_w      $mpe_l $x3 $p_bottom 1

# ---- Rails, ties and well ----
set top_rail [expr {$height - $rail}]
rect metal1 0 0 $width $rail
rect metal1 0 $top_rail $width $height
rect psd    0.3 0.12 [expr {$width - 0.3}] 0.48
rect psc    0.4 0.22 [expr {$width - 0.4}] 0.38
rect nwell  0 $well_y $width [expr {$height + 0.3}]
rect nsd    0.3 [expr {$top_rail + 0.12}] [expr {$width - 0.3}] [expr {$height - 0.12}]
rect nsc    0.4 [expr {$top_rail + 0.22}] [expr {$width - 0.4}] [expr {$height - 0.22}]

# Source strips to the rails
set n_strip_top [expr {$n_top - 0.1}]
set p_strip_bot [expr {$p_bottom + 0.1}]
set x [strip $x2 $mni_l -1]
rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $n_strip_top
foreach x [list [strip $x1 $mps_l -1] [strip $x3 $mpe_l -1]] {
    rect metal1 [expr {$x - 0.13}] $p_strip_bot [expr {$x + 0.13}] $height
}

# ---- Routing ----
set n_pad   [expr {$n_top + 0.14}]
set p_pad   [expr {$p_bottom - 0.14}]
set n_stack [expr {$n_top - 0.45}]
set p_stack [expr {$p_bottom + 0.45}]

# bias tracks and starver gate; VBN only passes through
hline metal2 $y_vbn 0 $width
hline metal2 $y_vbp 0 $width
vline metal1 $x1 [expr {$y_vbp - 0.15}] $p_pad
via1 $x1 $y_vbp

# starved node VP
set vp_left  [strip $x1 $mps_l 1]
set vp_right [strip $x2 $mpi_l -1]
rect metal1 $vp_left [expr {$p_bottom + 0.9}] $vp_right [expr {$p_bottom + 1.2}]

# IN gates
vline metal1 $x2 $n_pad $p_pad
via1 $x2 $y_sig
hline metal2 $y_sig 0 [expr {$x2 + 0.2}]

# EN gates, on the track that pt_tcell uses for MID
vline metal1 $x3 $n_pad $p_pad
via1 $x3 $y_mid
hline metal2 $y_mid 0 [expr {$x3 + 0.2}]

# X: MNI drain to both outer strips of MNE
set y_x [expr {$n_top - 1.5}]
set x_list [list [strip $x2 $mni_l 1] [expr {$x3 - $mne_pitch}] [expr {$x3 + $mne_pitch}]]
foreach x $x_list { via1 $x $y_x }
rect metal2 [expr {[lindex $x_list 0] - 0.15}] [expr {$y_x - 0.15}] \
            [expr {[lindex $x_list end] + 0.15}] [expr {$y_x + 0.15}]

# OUT: MNE's middle strip, MPE's and MPI's drains, to the right edge
set x_pe [strip $x3 $mpe_l 1]
set x_pi [strip $x2 $mpi_l 1]
stack $x3 $n_stack
stack $x_pe $p_stack
via1 $x_pi $p_stack
rect metal2 [expr {$x_pi - 0.15}] [expr {$p_stack - 0.15}] [expr {$x_pe + 0.15}] [expr {$p_stack + 0.15}]
vline metal3 $x3 [expr {$n_stack - 0.15}] [expr {$y_sig + 0.15}]
vline metal3 $x_pe [expr {$y_sig - 0.15}] [expr {$p_stack + 0.15}]
rect metal3 [expr {$x3 - 0.15}] [expr {$y_sig - 0.15}] [expr {$x_pe + 0.15}] [expr {$y_sig + 0.15}]
via2 $x3 $y_sig
hline metal2 $y_sig [expr {$x3 - 0.2}] $width

# ---- Labels ----
port_label VDD metal1 0.3 [expr {$height - $rail / 2.0}] 1
port_label VSS metal1 0.3 [expr {$rail / 2.0}] 2
port_label VBP metal2 0.2 $y_vbp 3
port_label VBN metal2 0.2 $y_vbn 4
port_label EN  metal2 0.2 $y_mid 5
port_label IN  metal2 0.2 $y_sig 6
port_label OUT metal2 [expr {$width - 0.2}] $y_sig 7

# ---- Save ----
cd build/layout
writeall force
quit -noprompt
