* ------------------------------------------------------------------------------------------
* pt_tring.spice   temperature ring, five cells and a starved NAND
* ------------------------------------------------------------------------------------------
* Eleven inversions. EN high runs the ring and EN low stops it with OUT high.
* Each pt_tcell starves its rising input edge twice (MID falls through the NMOS starver, OUT
* rises through the PMOS starver) and passes the falling one unstarved; pt_tnand starves its
* rising output. The edge that leaves OUT rising thus runs 11 starved inversions; the other
* edge returns unstarved in a few hundred ps, so OUT is a short low pulse each period (the
* buffer and the counter see one clean rising edge per period). No inverter parks its output
* on a starving node that its partner drives, so no charge passes between the two outputs.
* OUT (the enable stage's output) drives one pt_buf outside this cell. Every other stage
* output carries an equal dummy load: the gates of pt_buf's input devices with source and
* drain tied to their rail (no current); pt_tcell holds the dummy of its internal node.
* The ring is drawn (layout/pt_tring.tcl), so its wire loads come from extraction.
.subckt pt_tring VDD VSS VBP VBN EN OUT
XEN VDD VSS VBP VBN EN N5 OUT pt_tnand
XS1 VDD VSS VBP VBN OUT N1 pt_tcell
XS2 VDD VSS VBP VBN N1 N2 pt_tcell
XS3 VDD VSS VBP VBN N2 N3 pt_tcell
XS4 VDD VSS VBP VBN N3 N4 pt_tcell
XS5 VDD VSS VBP VBN N4 N5 pt_tcell
* dummy loads, equal to pt_buf's input (PMOS 0.75u, NMOS 0.5u, L 0.13u)
XDP1 VDD N1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XDN1 VSS N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDP2 VDD N2 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XDN2 VSS N2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDP3 VDD N3 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XDN3 VSS N3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDP4 VDD N4 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XDN4 VSS N4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XDP5 VDD N5 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XDN5 VSS N5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends pt_tring
