v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MI0 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=li1 lab=VDD}
C {lab_pin.sym} -20 -440 0 0 {name=li2 lab=VX}
C {lab_pin.sym} 20 -410 0 0 {name=li3 lab=I_1}
C {lab_pin.sym} 20 -440 0 0 {name=li4 lab=VDD}
T {Mirror input leg: a separate copy of the bias PMOS (9 x 6.3u/0.13u, gate VX), drawn interleaved with it segment by segment so its offset cancels against the bias PMOS. Sources IREF into the mirror diode (VBN). About 12 uA at tt, constant in both ranges (drain at VBN, 0.33 to 0.58 V, leaves it 0.5 V or more of headroom).} 40 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -440 0 0 {name=MI1 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -470 0 0 {name=li5 lab=I_1}
C {lab_pin.sym} 240 -440 0 0 {name=li6 lab=VX}
C {lab_pin.sym} 280 -410 0 0 {name=li7 lab=I_2}
C {lab_pin.sym} 280 -440 0 0 {name=li8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -440 0 0 {name=MI2 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -470 0 0 {name=li9 lab=I_2}
C {lab_pin.sym} 500 -440 0 0 {name=li10 lab=VX}
C {lab_pin.sym} 540 -410 0 0 {name=li11 lab=I_3}
C {lab_pin.sym} 540 -440 0 0 {name=li12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -440 0 0 {name=MI3 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -470 0 0 {name=li13 lab=I_3}
C {lab_pin.sym} 760 -440 0 0 {name=li14 lab=VX}
C {lab_pin.sym} 800 -410 0 0 {name=li15 lab=I_4}
C {lab_pin.sym} 800 -440 0 0 {name=li16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -440 0 0 {name=MI4 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -470 0 0 {name=li17 lab=I_4}
C {lab_pin.sym} 1020 -440 0 0 {name=li18 lab=VX}
C {lab_pin.sym} 1060 -410 0 0 {name=li19 lab=I_5}
C {lab_pin.sym} 1060 -440 0 0 {name=li20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -440 0 0 {name=MI5 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 0 {name=li21 lab=I_5}
C {lab_pin.sym} 1280 -440 0 0 {name=li22 lab=VX}
C {lab_pin.sym} 1320 -410 0 0 {name=li23 lab=I_6}
C {lab_pin.sym} 1320 -440 0 0 {name=li24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -440 0 0 {name=MI6 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -470 0 0 {name=li25 lab=I_6}
C {lab_pin.sym} 1540 -440 0 0 {name=li26 lab=VX}
C {lab_pin.sym} 1580 -410 0 0 {name=li27 lab=I_7}
C {lab_pin.sym} 1580 -440 0 0 {name=li28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -440 0 0 {name=MI7 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -470 0 0 {name=li29 lab=I_7}
C {lab_pin.sym} 1800 -440 0 0 {name=li30 lab=VX}
C {lab_pin.sym} 1840 -410 0 0 {name=li31 lab=I_8}
C {lab_pin.sym} 1840 -440 0 0 {name=li32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -440 0 0 {name=MI8 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -470 0 0 {name=li33 lab=I_8}
C {lab_pin.sym} 2060 -440 0 0 {name=li34 lab=VX}
C {lab_pin.sym} 2100 -410 0 0 {name=li35 lab=IREF}
C {lab_pin.sym} 2100 -440 0 0 {name=li36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VX}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=P_1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {PMOS diode: 9 series segments 6.3u/0.13u, one gate. Short segments keep the 0.13 um threshold (|VTP| falls with L); 9 x 0.13 um gives the area of a 1.2 um device. Carries most of the overdrive; the mirror leg copies it.} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP1 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=P_1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=VX}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=P_2}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP2 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=P_2}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=VX}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=P_3}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP3 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=P_3}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=VX}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=P_4}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP4 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=P_4}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=VX}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=P_5}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP5 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=P_5}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=VX}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=P_6}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MP6 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=P_6}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=VX}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=P_7}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MP7 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=P_7}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=VX}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=P_8}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MP8 l=0.13u w=6.3u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l33 lab=P_8}
C {lab_pin.sym} 2060 0 0 0 {name=l34 lab=VX}
C {lab_pin.sym} 2100 30 0 0 {name=l35 lab=VX}
C {lab_pin.sym} 2100 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN0 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l37 lab=VX}
C {lab_pin.sym} -20 220 0 0 {name=l38 lab=VX}
C {lab_pin.sym} 20 250 0 0 {name=l39 lab=N_1}
C {lab_pin.sym} 20 220 0 0 {name=l40 lab=VSS}
T {NMOS diode: 8 series segments 16u/0.13u in 1 um fingers (VTN falls with L and with finger width). Near weak inversion (about 0.7 uA/sq); 16.6 um2 for its offset (about 1 mV).} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MN1 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l41 lab=N_1}
C {lab_pin.sym} 240 220 0 0 {name=l42 lab=VX}
C {lab_pin.sym} 280 250 0 0 {name=l43 lab=N_2}
C {lab_pin.sym} 280 220 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MN2 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l45 lab=N_2}
C {lab_pin.sym} 500 220 0 0 {name=l46 lab=VX}
C {lab_pin.sym} 540 250 0 0 {name=l47 lab=N_3}
C {lab_pin.sym} 540 220 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MN3 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l49 lab=N_3}
C {lab_pin.sym} 760 220 0 0 {name=l50 lab=VX}
C {lab_pin.sym} 800 250 0 0 {name=l51 lab=N_4}
C {lab_pin.sym} 800 220 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MN4 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l53 lab=N_4}
C {lab_pin.sym} 1020 220 0 0 {name=l54 lab=VX}
C {lab_pin.sym} 1060 250 0 0 {name=l55 lab=N_5}
C {lab_pin.sym} 1060 220 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MN5 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l57 lab=N_5}
C {lab_pin.sym} 1280 220 0 0 {name=l58 lab=VX}
C {lab_pin.sym} 1320 250 0 0 {name=l59 lab=N_6}
C {lab_pin.sym} 1320 220 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=MN6 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l61 lab=N_6}
C {lab_pin.sym} 1540 220 0 0 {name=l62 lab=VX}
C {lab_pin.sym} 1580 250 0 0 {name=l63 lab=N_7}
C {lab_pin.sym} 1580 220 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=MN7 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 0 {name=l65 lab=N_7}
C {lab_pin.sym} 1800 220 0 0 {name=l66 lab=VX}
C {lab_pin.sym} 1840 250 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1840 220 0 0 {name=l68 lab=VSS}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=VX}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=IREF}
T {pt_bias: one diode PMOS on one diode NMOS across the supply, joined at VX, always on; and the mirror input leg, a copy of the bias PMOS, sourcing IREF.} -300 -600 0 0 0.2 0.2 {}
T {The overdrive left after both thresholds (about 0.25 V at typical) sets the stack current and magnifies the thresholds drift: about 0.6 %/K at tt, 0.43 %/K at ff.} -300 -560 0 0 0.2 0.2 {}
T {Stack current about 11.8 uA at tt, 1.2 V, 27 C (3.5 uA at ss 1.14 V -40 C; 34 uA at ff 1.26 V 125 C). Self-biased: no zero-current state, no start-up circuit.} -300 -520 0 0 0.2 0.2 {}
T {Sizes from the VT(L) record of the device characterisation note.} -300 -480 0 0 0.2 0.2 {}
