# ------------------------------------------------------------------------------------------
# pt_tnand.tcl   temperature ring enable stage, starved NAND2
# ------------------------------------------------------------------------------------------

# ---- Device sizes (um) ----
set mps_w 5.6  ;  set mps_l 0.35    ;# PMOS starver, mirror PMOS diode
set mpi_w 3.36 ;  set mpi_l 0.13
set mpe_w 1.12 ;  set mpe_l 0.13
set mni_w 2.22 ;  set mni_l 0.13
set mne_w 4.44 ;  set mne_l 0.13     ;# drawn as two fingers to fit the NMOS row

# ---- Floorplan and drawing procedures ----
source layout/pt_ringplan.tcl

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
rails_and_ties $width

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
