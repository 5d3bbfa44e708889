* ------------------------------------------------------------------------------------------
* pt_tring.spice   temperature ring, five cells and a starved NAND
* ------------------------------------------------------------------------------------------
* Eleven inversions. EN high runs the ring and EN low stops it with every stage output high.
* Each pt_tcell starves its rising input edge twice (MID falls through the NMOS starver, the
* output rises through the PMOS starver) and passes the falling one unstarved; pt_tnand starves
* its rising output. The rising edge thus runs 11 starved inversions and the falling edge
* returns unstarved in a few hundred ps.
* The enable stage's output N0 falls with that unstarved lap alone, so its low phase is a runt
* that a buffer can miss at slow_cold. OUT is stage 2's output instead: it falls unstarved and
* rises only once the starved wave has passed N0, N1 and OUT itself, so it swings fully, with
* a duty cycle near one half.
* OUT drives the tap buffer pt_tbuf outside this cell. Every other stage output, N0 included,
* carries an equal dummy load: the gates of the tap buffer's input devices with source and
* drain tied to their rail (no current); pt_tcell holds the dummy of its internal node.
* The ring is drawn (layout/pt_tring.tcl), so its wire loads come from extraction.
.subckt pt_tring VDD VSS VBP VBN EN OUT
XEN VDD VSS VBP VBN EN N5 N0 pt_tnand
XS1 VDD VSS VBP VBN N0 N1 pt_tcell
XS2 VDD VSS VBP VBN N1 OUT pt_tcell
XS3 VDD VSS VBP VBN OUT N3 pt_tcell
XS4 VDD VSS VBP VBN N3 N4 pt_tcell
XS5 VDD VSS VBP VBN N4 N5 pt_tcell
* dummy loads, equal to the tap buffer's input (PMOS 0.75u, NMOS 0.5u, L 0.13u)
XDP0 VDD N0 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XDN0 VSS N0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDP1 VDD N1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XDN1 VSS N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDP3 VDD N3 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XDN3 VSS N3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDP4 VDD N4 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XDN4 VSS N4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDP5 VDD N5 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XDN5 VSS N5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends pt_tring
