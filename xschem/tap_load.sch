v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_A lab=A}
C {iopin.sym} -400 40 0 0 {name=p_VDDD lab=VDDD}
C {iopin.sym} -400 80 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=AB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
T {the time_comparator's input buffer, so a dummy loads a tap as a real input does} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=AB}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=VDDD}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=AB}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=AI}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=AI}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
