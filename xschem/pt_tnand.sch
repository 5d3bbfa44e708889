v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pt_tnand: starved NAND2 enable stage of the temperature ring, own starving pair} -400 -560 0 0 0.3 0.3 {}
T {EN = 1: inverts IN through the starved path with the same switch sizes as pt_tcell.} -400 -520 0 0 0.2 0.2 {}
T {EN = 0: MPE pulls OUT to VDD and MNE opens the pull-down: the ring stops with OUT high.} -400 -500 0 0 0.2 0.2 {}
T {MNE is 2x wide so the two-high stack has about the drive of one pt_tcell NMOS switch.} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPS l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=VP}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {PMOS starver, same device as the mirror PMOS diode unit} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l5 lab=VN}
C {lab_pin.sym} -20 400 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 430 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l8 lab=VSS}
T {NMOS starver, same device as the mirror NMOS diode unit} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MPI l=0.13u w=3.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 280 -60 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 320 -90 0 0 {name=l11 lab=VP}
C {lab_pin.sym} 320 -60 0 0 {name=l12 lab=VDD}
T {switch, 3x inv_1 PMOS (starved)} 360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=MPE l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 680 -60 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 720 -90 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 720 -60 0 0 {name=l16 lab=VDD}
T {enable pull-up, 1x inv_1: holds OUT high when EN = 0} 760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNI l=0.13u w=2.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=X}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=VSS}
T {switch, 3x inv_1 NMOS} 360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MNE l=0.13u w=4.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l21 lab=X}
C {lab_pin.sym} 280 240 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 320 270 0 0 {name=l23 lab=VN}
C {lab_pin.sym} 320 240 0 0 {name=l24 lab=VSS}
T {enable switch, 2x MNI: static gate, only its drive matters} 360 220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=EN}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=IN}
C {opin.sym} -400 -280 0 0 {name=p7 lab=OUT}
