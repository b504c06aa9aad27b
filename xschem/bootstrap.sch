v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {opin.sym} -400 40 0 0 {name=p2 lab=GATE}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TRACK}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=B_enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TRACK}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {enable inverter, sized for the pull-downs} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=B_enb}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=TRACK}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {inverter NMOS} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=B_top}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=GATE}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=B_top}
T {recharges the boost cap while the gate is low} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=B_bot}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=B_enb}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=VSS}
T {cap bottom to VSS while off} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MB5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=B_bot}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=GATE}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=VSS}
T {lifts the cap bottom to the source at turn-on} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MB6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l21 lab=GATE}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=B_pg}
C {lab_pin.sym} 2620 -30 0 1 {name=l23 lab=B_top}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=B_top}
T {passes the boosted top plate to the gate} 2560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 0 0 0 {name=MB7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 1 {name=l25 lab=B_pg}
C {lab_pin.sym} 3100 0 0 0 {name=l26 lab=TRACK}
C {lab_pin.sym} 3140 30 0 1 {name=l27 lab=B_bot}
C {lab_pin.sym} 3140 0 0 1 {name=l28 lab=VSS}
T {must overcome the weak PMOS at turn-on} 3080 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 0 0 0 {name=MB8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 30 0 1 {name=l29 lab=B_pg}
C {lab_pin.sym} 3620 0 0 0 {name=l30 lab=TRACK}
C {lab_pin.sym} 3660 -30 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 3660 0 0 1 {name=l32 lab=VDDA}
T {parks the pass gate at VDDA while off} 3600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MB9 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=GATE}
C {lab_pin.sym} -20 360 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 20 390 0 1 {name=l35 lab=B_mid}
C {lab_pin.sym} 20 360 0 1 {name=l36 lab=VSS}
T {cascode, keeps Vds of the pull-down under VDDA} -40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=MB10 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l37 lab=B_mid}
C {lab_pin.sym} 500 360 0 0 {name=l38 lab=B_enb}
C {lab_pin.sym} 540 390 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 540 360 0 1 {name=l40 lab=VSS}
T {pull-down, 5u for a fast turn-off} 480 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 360 0 0 {name=CB model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 330 0 1 {name=l41 lab=B_top}
C {lab_pin.sym} 1040 390 0 1 {name=l42 lab=B_bot}
T {boost cap 300 fF against about 60 fF of gate load} 1000 420 0 0 0.2 0.2 {}
