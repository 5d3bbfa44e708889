* ------------------------------------------------------------------------------------------
* pt_rring.spice   reference ring, MIM-loaded inverters and NAND
* ------------------------------------------------------------------------------------------
* EN low holds N0 and OUT high. N0 to N3 carry a dummy MIM load equal to OUT's buffer gate.
.subckt pt_rring VDD VSS EN OUT
* NAND2 for enable: two parallel pull-up stacks as in pt_rcell (4 x 0.6u/0.13u) and two series
* pull-down stacks of double width (4 x 0.6u/0.13u each: two stacks in series give the drive of
* one pt_rcell pull-down), and the pt_rcell MIM load, so its delay matches an inverter stage.
XMPA0 PA_1 OUT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPA1 PA_2 OUT PA_1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPA2 PA_3 OUT PA_2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPA3 N0 OUT PA_3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPB0 PB_1 EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPB1 PB_2 EN PB_1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPB2 PB_3 EN PB_2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPB3 N0 EN PB_3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMNA0 N0 OUT NA_1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNA1 NA_1 OUT NA_2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNA2 NA_2 OUT NA_3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNA3 NA_3 OUT NM VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNB0 NM EN NB_1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNB1 NB_1 EN NB_2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNB2 NB_2 EN NB_3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNB3 NB_3 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XCN N0 VSS cap_cmim w=3.5u l=3.5u m=1
* four inverter stages
x1 VDD VSS N0 N1 pt_rcell
x2 VDD VSS N1 N2 pt_rcell
x3 VDD VSS N2 N3 pt_rcell
x4 VDD VSS N3 OUT pt_rcell
* dummy loads equal to the pt_buf input on OUT (about 5 fF): MIM 1.8u x 1.8u (4.9 fF + 0.3 fF perimeter)
XCD0 N0 VSS cap_cmim w=1.8u l=1.8u m=1
XCD1 N1 VSS cap_cmim w=1.8u l=1.8u m=1
XCD2 N2 VSS cap_cmim w=1.8u l=1.8u m=1
XCD3 N3 VSS cap_cmim w=1.8u l=1.8u m=1
.ends pt_rring
