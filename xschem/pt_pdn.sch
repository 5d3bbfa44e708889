v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pt_pdn: power-down header and bias pulls} -400 -700 0 0 0.3 0.3 {}
T {BIAS_EN low: the header cuts the bias stack and the mirror's input leg from VDD (VDDB),} -400 -660 0 0 0.2 0.2 {}
T {VX, VBN and T are pulled to VSS and VBP to VDD, so no path conducts and every starver is off.} -400 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=BIAS_EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=BENB}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
T {enable inverter: BENB drives the header's 100 um gate and the pulls within a few ns} 60 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=BENB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=BIAS_EN}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {enable inverter, NMOS} 60 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MH l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=BENB}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDDB}
C {lab_pin.sym} 420 -60 0 0 {name=l12 lab=VDD}
T {header, 100 um / 0.13 um: 1.4 mV at 82 uA (ff, 1.26 V, 125 C), under the 2 mV that calibration takes} 460 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNX l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l13 lab=VX}
C {lab_pin.sym} 780 100 0 0 {name=l14 lab=BENB}
C {lab_pin.sym} 820 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l16 lab=VSS}
T {VX pull-down, 0.5 um long: 14 nA off at ff, 125 C, against 40 uA in the stack} 860 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNV l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 1080 100 0 0 {name=l18 lab=BENB}
C {lab_pin.sym} 1120 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1120 100 0 0 {name=l20 lab=VSS}
T {VBN pull-down, as VX's: 12 nA off at ff, 125 C, against 40 uA in the leg} 1160 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=MPV l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1380 -60 0 0 {name=l22 lab=BIAS_EN}
C {lab_pin.sym} 1420 -30 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 1420 -60 0 0 {name=l24 lab=VDD}
T {VBP pull-up, as VX's: VBP at VDD within 20 ns of power-down, 0.6 nA off hot} 1460 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MNT l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l100 lab=T}
C {lab_pin.sym} 1680 100 0 0 {name=l101 lab=BENB}
C {lab_pin.sym} 1720 130 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1720 100 0 0 {name=l103 lab=VSS}
T {T pull-down, 1.5 um / 0.2 um: T below the detector's trip within one 10 ns clk cycle, so every wake restarts through the start-up leg} 1760 80 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=BIAS_EN}
C {opin.sym} -400 -340 0 0 {name=p4 lab=BENB}
C {opin.sym} -400 -320 0 0 {name=p5 lab=VDDB}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VX}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VBN}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VBP}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=T}
