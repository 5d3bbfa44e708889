* ------------------------------------------------------------------------------------------
* mismatch_split_cells.spice   two cells for the mismatch split test
* ------------------------------------------------------------------------------------------
.subckt pt_mirror VDD VSS VBN
X1 VSS VBN d1 VSS sg13_lv_nmos w=2u l=1u
X3 VSS VBN dc VSS sg13_lv_nmos w=2u l=1u
C1 VBN VSS 1f
.ends pt_mirror
.subckt pt_buf VDD VSS IN OUT
XMP1 OUT IN VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ends pt_buf
