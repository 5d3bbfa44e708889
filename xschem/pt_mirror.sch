v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MINVP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l38 lab=RANGE}
C {lab_pin.sym} 20 250 0 0 {name=l39 lab=RB}
C {lab_pin.sym} 20 220 0 0 {name=l40 lab=VDD}
T {RANGE inverter: RB high in the low range turns units 1 to 3 on.} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MINVN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l41 lab=RB}
C {lab_pin.sym} 240 220 0 0 {name=l42 lab=RANGE}
C {lab_pin.sym} 280 250 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 280 220 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l45 lab=VBN}
C {lab_pin.sym} 500 220 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 540 250 0 0 {name=l47 lab=D0}
C {lab_pin.sym} 540 220 0 0 {name=l48 lab=VSS}
T {Always-on dummy switch: unit 0 sees the same drain drop as units 1 to 3.} 560 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l49 lab=VBN}
C {lab_pin.sym} 760 220 0 0 {name=l50 lab=RB}
C {lab_pin.sym} 800 250 0 0 {name=l51 lab=D1}
C {lab_pin.sym} 800 220 0 0 {name=l52 lab=VSS}
T {Range switch in the unit drain: 2u/0.13u, drop under 15 mV at 36 uA (ff, 125 C).} 820 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l53 lab=VBN}
C {lab_pin.sym} 1020 220 0 0 {name=l54 lab=RB}
C {lab_pin.sym} 1060 250 0 0 {name=l55 lab=D2}
C {lab_pin.sym} 1060 220 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 1280 220 0 0 {name=l58 lab=RB}
C {lab_pin.sym} 1320 250 0 0 {name=l59 lab=D3}
C {lab_pin.sym} 1320 220 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=MU0 l=1.4u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l61 lab=D0}
C {lab_pin.sym} 1540 220 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 1580 250 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1580 220 0 0 {name=l64 lab=VSS}
T {Diode unit: the ring NMOS starver device (2.8u/1.4u, twice the area of the first cut's 2u/1u, which spread the low range by 4 %). Four times the area raised the range ratio to 4.57 at fast_hot. Low range: 4 units share the leg current (3 uA each); high range: unit 0 alone (12 uA).} 1600 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=MU1 l=1.4u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 0 {name=l65 lab=D1}
C {lab_pin.sym} 1800 220 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 1840 250 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1840 220 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 220 0 0 {name=MU2 l=1.4u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 190 0 0 {name=l69 lab=D2}
C {lab_pin.sym} 2060 220 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 2100 250 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2100 220 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MU3 l=1.4u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l73 lab=D3}
C {lab_pin.sym} -20 440 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 20 470 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=MRP l=0.35u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 240 440 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 280 470 0 0 {name=l79 lab=T}
C {lab_pin.sym} 280 440 0 0 {name=l80 lab=VDD}
T {Replica branch at half the unit current (half-size PMOS starver, half-size cascode, half-size unit diode): T = VBN + VGS(cascode). Its current only needs to be near half a unit.} 300 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MRC l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l81 lab=T}
C {lab_pin.sym} 500 440 0 0 {name=l82 lab=T}
C {lab_pin.sym} 540 470 0 0 {name=l83 lab=R1}
C {lab_pin.sym} 540 440 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MRU l=1.4u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l85 lab=R1}
C {lab_pin.sym} 760 440 0 0 {name=l86 lab=R1}
C {lab_pin.sym} 800 470 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 800 440 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MCC l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l89 lab=VBP}
C {lab_pin.sym} 1020 440 0 0 {name=l90 lab=T}
C {lab_pin.sym} 1060 470 0 0 {name=l91 lab=AC}
C {lab_pin.sym} 1060 440 0 0 {name=l92 lab=VSS}
T {Copy cascode, gate T: holds the copy drain at about VBN in both ranges, so the copy keeps the unit current ratio (an uncascoded copy at VBP read 3.44 at tt: L = 1 um NMOS carries about 6 %/100 mV of drain sensitivity).} 1080 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MSC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 0 {name=l93 lab=AC}
C {lab_pin.sym} 1280 440 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1320 470 0 0 {name=l95 lab=DC}
C {lab_pin.sym} 1320 440 0 0 {name=l96 lab=VSS}
T {Dummy switch, as in the unit path.} 1340 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=MCN l=1.4u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 0 {name=l97 lab=DC}
C {lab_pin.sym} 1540 440 0 0 {name=l98 lab=VBN}
C {lab_pin.sym} 1580 470 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1580 440 0 0 {name=l100 lab=VSS}
T {NMOS copy of one unit (2.8u/1.4u).} 1600 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 440 0 0 {name=MDP l=0.35u w=5.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 410 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1800 440 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} 1840 470 0 0 {name=l103 lab=VBP}
C {lab_pin.sym} 1840 440 0 0 {name=l104 lab=VDD}
T {PMOS diode: the ring PMOS starver device (5.6u/0.35u, twice the first cut's area at its W/L): VBP. The W/L of 16 keeps VBP 0.14 V above VBN at ff, 1.26 V, 125 C in the high range, so the copy cascode keeps its headroom.} 1860 480 0 0 0.15 0.15 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=RANGE}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VBP}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VBN}
C {opin.sym} -300 -180 0 0 {name=p7 lab=T}
T {T, the copy cascode's gate, is a pin for the start-up detector in pt_pdn: the replica loop rests at zero current with T at 0 V.} -300 -440 0 0 0.2 0.2 {}
T {pt_mirror: the reference current IREF from pt_bias (VBN pin) into an NMOS diode of 4 equal units (VBN); RANGE = 1 switches units 1 to 3 out in their drains (4x unit current).} -300 -600 0 0 0.2 0.2 {}
T {An NMOS copy of one unit, cascoded from a half-size replica, feeds the PMOS diode (VBP). Unit current at tt 1.2 V 27 C: 3.0 uA low range, 12 uA high range.} -300 -560 0 0 0.2 0.2 {}
T {Supply current (replica, copy) about 18 uA in the high range at typical.} -300 -520 0 0 0.2 0.2 {}
T {Devices that must match are separate instances: units, copy, leg segments.} -300 -480 0 0 0.2 0.2 {}
