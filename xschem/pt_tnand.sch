v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pt_tnand: starved NAND2 enable stage of the temperature ring, own PMOS starver} -400 -600 0 0 0.3 0.3 {}
T {EN = 1: inverts IN. OUT rises through the PMOS starver (the ring's starved edge, as in pt_tcell);} -400 -560 0 0 0.2 0.2 {}
T {OUT falls unstarved: the falling edge then runs the ring unstarved and returns within a few} -400 -540 0 0 0.2 0.2 {}
T {fast stage delays, so a starved fall here would never finish (a runt that stopped the clock).} -400 -520 0 0 0.2 0.2 {}
T {EN = 0: MPE pulls OUT to VDD and MNE opens the pull-down: the ring stops with OUT high.} -400 -500 0 0 0.2 0.2 {}
T {MNE is 2x wide so the two-high stack has about the drive of one pt_tcell NMOS switch.} -400 -480 0 0 0.2 0.2 {}
T {IN device at VSS, EN device at OUT (the order the sign-off rings runs were made with).} -400 -440 0 0 0.2 0.2 {}
T {VBN is kept on the port list for the ring's common bias bus; no device here uses it.} -400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPS l=0.35u w=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=VP}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {PMOS starver (OUT rising), same device as the mirror PMOS diode (5.6u/0.35u)} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=MPI l=0.13u w=3.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 280 -60 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 320 -90 0 0 {name=l11 lab=VP}
C {lab_pin.sym} 320 -60 0 0 {name=l12 lab=VDD}
T {starved pull-up switch, 3x inv_1 PMOS} 360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=MPE l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 680 -60 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 720 -90 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 720 -60 0 0 {name=l16 lab=VDD}
T {enable pull-up, 1x inv_1: holds OUT high when EN = 0} 760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNI l=0.13u w=2.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l17 lab=X}
C {lab_pin.sym} 280 100 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 320 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l20 lab=VSS}
T {unstarved pull-down, 3x inv_1 NMOS, at VSS} 360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MNE l=0.13u w=4.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 280 240 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 320 270 0 0 {name=l23 lab=X}
C {lab_pin.sym} 320 240 0 0 {name=l24 lab=VSS}
T {enable switch, 2x MNI, at OUT: static gate, only its drive matters} 360 220 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VBP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=EN}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=IN}
C {opin.sym} -400 -280 0 0 {name=p7 lab=OUT}
