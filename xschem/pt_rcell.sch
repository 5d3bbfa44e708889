v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=P_1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {Pull-up: 4 series segments 0.6u/0.13u, the bias PMOS segment length: its threshold follows the bias stack (review R8). The stack keeps the drive weak (80 MHz at under 16 uA).} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=P_1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=P_2}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=P_2}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=P_3}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=P_3}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=N_1}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {Pull-down: 4 series segments 0.3u/0.13u, the bias NMOS segment length; half the PMOS width for about equal edges.} 1080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=N_1}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=N_2}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=N_2}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=IN}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=N_3}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=N_3}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=IN}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=CL model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 2080 30 0 0 {name=l34 lab=VSS}
T {MIM load 3.5u x 3.5u (18.4 fF + 0.6 fF perimeter): supply- and temperature-flat (3.6 ppm/K); with 5 fF dummy and about 12 fF of stack it sets 80 MHz at tt.} 2120 40 0 0 0.15 0.15 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=IN}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=OUT}
T {pt_rcell: one plain inverter of the bias pair device types and segment length (0.13 um), its output loaded by a MIM capacitor to VSS.} -300 -600 0 0 0.2 0.2 {}
