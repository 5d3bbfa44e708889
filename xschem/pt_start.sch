v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pt_start: start-up leg of the mirror's replica loop} -400 -700 0 0 0.3 0.3 {}
T {With T low and BIAS_EN high the leg pulls VBP towards VBN, so the replica PMOS charges T} -400 -660 0 0 0.2 0.2 {}
T {and the loop leaves its zero-current state; once T passes the detector's trip the leg is off.} -400 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=BENB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=DY}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
T {detector enable: no current through the detector with BIAS_EN low} 60 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MPD2 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=DY}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=T}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=SU}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VDD}
T {detector pull-up, 0.3 um / 8 um: weak, so the trip sits at 0.13 to 0.33 V over the corners, far below T's 0.43 V or more; 0.2 uA while T rests} 60 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MND1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l9 lab=SU}
C {lab_pin.sym} 280 260 0 0 {name=l10 lab=T}
C {lab_pin.sym} 320 290 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 260 0 0 {name=l12 lab=VSS}
T {detector pull-down, 2 um / 0.5 um: strong against the pull-up, sets the trip} 360 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l13 lab=SU}
C {lab_pin.sym} 580 260 0 0 {name=l14 lab=BENB}
C {lab_pin.sym} 620 290 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 260 0 0 {name=l16 lab=VSS}
T {holds the leg off with BIAS_EN low} 660 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MNS l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 880 260 0 0 {name=l18 lab=SU}
C {lab_pin.sym} 920 290 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 920 260 0 0 {name=l20 lab=VSS}
T {start leg, 0.3 um / 1 um, source on VBN: its gate rests 0.34 V below its source in operation, 2 pA at ff, 125 C; pulls VBP down hard at a wake, when VBN starts at VSS} 960 240 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=BENB}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=T}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VBP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VBN}
