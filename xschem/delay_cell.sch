v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_IN lab=IN}
C {opin.sym} -400 -380 0 0 {name=p_OUT lab=OUT}
C {ipin.sym} -400 -360 0 0 {name=p_VBN lab=VBN}
C {ipin.sym} -400 -340 0 0 {name=p_VBP lab=VBP}
C {iopin.sym} -400 -320 0 0 {name=p_VDDD lab=VDDD}
C {iopin.sym} -400 -300 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
T {W 1u: fast reset when IN falls} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN2 l=1u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VSS}
T {9 VBN units in 2u fingers: Tu = 80 ps at typical} 520 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=VDDD}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=A}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=VDDD}
T {W 1u/2u: the tap load (one to four arbiter inputs) moves Tu little} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=A}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VSS}
