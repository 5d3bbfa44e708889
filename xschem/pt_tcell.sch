v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pt_tcell: two starved inverters in series (IN -> MID -> OUT) sharing one starving pair} -400 -600 0 0 0.3 0.3 {}
T {Each starver serves one edge of one inverter: a rising IN is starved twice (MID falls through} -400 -560 0 0 0.2 0.2 {}
T {the NMOS starver, then OUT rises through the PMOS starver); a falling IN passes both inverters} -400 -540 0 0 0.2 0.2 {}
T {unstarved. No inverter ever parks its output on a starving node the other one drives: with both} -400 -520 0 0 0.2 0.2 {}
T {inverters on both starvers, MID's edge charged OUT through the shared node (0.27 V low range,} -400 -500 0 0 0.2 0.2 {}
T {0.11 V high range), which sped the low range more than the high one: range ratio 3.3 to 3.5.} -400 -480 0 0 0.2 0.2 {}
T {Starvers are the mirror unit devices: 3 uA low range, 12 uA high range at typical.} -400 -460 0 0 0.2 0.2 {}
T {Switches 3x the kit inv_1 (N 2.22u, P 3.36u, L 0.13u): R_on x 12 uA well under 15 mV.} -400 -440 0 0 0.2 0.2 {}
T {MID carries the same dummy load as every ring stage (pt_buf input devices, S/D tied).} -400 -420 0 0 0.2 0.2 {}
T {Unstarved devices: 2x inv_1 drive (W/L 17) at L 0.18u. At 3x inv_1 the fast edges stopped fast_hot rings runs (time step too small);} -400 -400 0 0 0.2 0.2 {}
T {weaker ones hand over to the starver later in the low range than in the high one and raise the ratio (1x: up to 4.45).} -400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPS l=0.35u w=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=VP}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {PMOS starver (OUT rising), same device as the mirror PMOS diode (5.6u/0.35u)} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNS l=1.4u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=VN}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=VSS}
T {NMOS starver (MID falling), same device as the mirror NMOS diode unit} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MP1 l=0.18u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=MID}
C {lab_pin.sym} 280 -60 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 320 -90 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -60 0 0 {name=l12 lab=VDD}
T {unstarved pull-up, 2x inv_1 drive at L 0.18u (note on fast-edge size)} 360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN1 l=0.13u w=2.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=MID}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=VN}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
T {starved pull-down switch, 3x inv_1 NMOS} 360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=MP2 l=0.13u w=3.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 680 -60 0 0 {name=l18 lab=MID}
C {lab_pin.sym} 720 -90 0 0 {name=l19 lab=VP}
C {lab_pin.sym} 720 -60 0 0 {name=l20 lab=VDD}
T {starved pull-up switch, 3x inv_1 PMOS} 760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN2 l=0.18u w=2.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 680 100 0 0 {name=l22 lab=MID}
C {lab_pin.sym} 720 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l24 lab=VSS}
T {unstarved pull-down, 2x inv_1 drive at L 0.18u (note on fast-edge size)} 760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=MDP l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1080 -60 0 0 {name=l26 lab=MID}
C {lab_pin.sym} 1120 -90 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1120 -60 0 0 {name=l28 lab=VDD}
T {dummy load on MID = pt_buf input PMOS} 1160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1080 100 0 0 {name=l30 lab=MID}
C {lab_pin.sym} 1120 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 100 0 0 {name=l32 lab=VSS}
T {dummy load on MID = pt_buf input NMOS} 1160 80 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=IN}
C {opin.sym} -400 -300 0 0 {name=p6 lab=OUT}
