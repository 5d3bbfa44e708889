v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pt_tbuf: temperature ring tap buffer, gated by the bias enable} -400 -560 0 0 0.3 0.3 {}
T {A NAND2 with EN in front of the output inverter. With the bias off the tapped stage output} -400 -520 0 0 0.2 0.2 {}
T {decays through the trip point, so EN low holds MID high and OUT low whatever IN does, and} -400 -500 0 0 0.2 0.2 {}
T {no crowbar current flows. IN sees the devices of pt_buf's input (P 0.75u, N 0.5u), so the} -400 -480 0 0 0.2 0.2 {}
T {ring's dummy loads keep one equal load on every stage. OUT = IN AND EN.} -400 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPA l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=MID}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
T {input PMOS: pt_buf's, the ring's load} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPB l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=MID}
C {lab_pin.sym} 180 -60 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 220 -90 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -60 0 0 {name=l8 lab=VDD}
T {enable PMOS: holds MID high with EN low} 260 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=MID}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=NS}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {input NMOS: pt_buf's, the ring's load} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=NS}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 290 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l16 lab=VSS}
T {enable NMOS, 3x the input: the stack pulls down nearly as one input NMOS} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP2 l=0.13u w=2.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 380 -60 0 0 {name=l18 lab=MID}
C {lab_pin.sym} 420 -90 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -60 0 0 {name=l20 lab=VDD}
T {output PMOS, 2x inv_1: drives the clock net} 460 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=MID}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=VSS}
T {output NMOS, 2x inv_1} 460 80 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -320 0 0 {name=p5 lab=OUT}
