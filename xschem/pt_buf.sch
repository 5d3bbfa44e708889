v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pt_buf: squares up the starved ring edge and drives the counter clock net (about 20 fF)} -400 -560 0 0 0.3 0.3 {}
T {First inverter small (N 0.5u, P 0.75u): little crowbar on the slow input edge and a small} -400 -520 0 0 0.2 0.2 {}
T {input load, copied as the dummy on every other ring stage. Second inverter 2x inv_1 drives} -400 -500 0 0 0.2 0.2 {}
T {the clock net with clean rail-to-rail edges. Two inversions: OUT in phase with IN.} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=MID}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
T {input PMOS: small, sets crowbar and ring load} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=MID}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {input NMOS: small, sets crowbar and ring load} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP2 l=0.13u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 420 -90 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -60 0 0 {name=l12 lab=VDD}
T {output PMOS, 2x inv_1: drives the clock net} 460 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 420 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=VSS}
T {output NMOS, 2x inv_1} 460 80 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -340 0 0 {name=p4 lab=OUT}
