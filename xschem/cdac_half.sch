v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {ipin.sym} -400 40 0 0 {name=p2 lab=GATE}
C {iopin.sym} -400 80 0 0 {name=p3 lab=TOP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=TOPSW}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VCMA}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VCMB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=HI0}
C {ipin.sym} -400 280 0 0 {name=p8 lab=HI1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=HI2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=HI3}
C {ipin.sym} -400 400 0 0 {name=p11 lab=HI4}
C {ipin.sym} -400 440 0 0 {name=p12 lab=HI5}
C {ipin.sym} -400 480 0 0 {name=p13 lab=LO0}
C {ipin.sym} -400 520 0 0 {name=p14 lab=LO1}
C {ipin.sym} -400 560 0 0 {name=p15 lab=LO2}
C {ipin.sym} -400 600 0 0 {name=p16 lab=LO3}
C {ipin.sym} -400 640 0 0 {name=p17 lab=LO4}
C {ipin.sym} -400 680 0 0 {name=p18 lab=LO5}
C {iopin.sym} -400 720 0 0 {name=p19 lab=VREFP}
C {iopin.sym} -400 760 0 0 {name=p20 lab=VREFN}
C {iopin.sym} -400 800 0 0 {name=p21 lab=VCM}
C {iopin.sym} -400 840 0 0 {name=p22 lab=VDDA}
C {iopin.sym} -400 880 0 0 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=T_enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TOPSW}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {enable inverter, weak PMOS: the turn-off has its own inverter} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MT2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=T_enb}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=TOPSW}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {wider side: ENB must fall fast} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=T_bot}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=T_enb}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VDDA}
T {weak pull-up: a slow kick lets TOPG follow it, so the precharge PMOS is not overstressed} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MT4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=T_bot}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=T_enb}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=VSS}
T {cap bottom to VSS while off} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MT5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l17 lab=T_top}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=TOPG}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=T_top}
T {precharges the cap top while off, small because it leaks during the kick} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MT6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l21 lab=TOPG}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=T_pg}
C {lab_pin.sym} 2620 -30 0 1 {name=l23 lab=T_top}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=T_top}
T {passes the kicked top to the gate, fingered for less drain C} 2560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 0 0 0 {name=MT7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 1 {name=l25 lab=T_pg}
C {lab_pin.sym} 3100 0 0 0 {name=l26 lab=TOPG}
C {lab_pin.sym} 3140 30 0 1 {name=l27 lab=VCM}
C {lab_pin.sym} 3140 0 0 1 {name=l28 lab=VSS}
T {holds the pass gate at VCM while on, so Vsg stays near 1.2 V} 3080 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 0 0 0 {name=MT8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 30 0 1 {name=l29 lab=T_pg}
C {lab_pin.sym} 3620 0 0 0 {name=l30 lab=TOPSW}
C {lab_pin.sym} 3660 -30 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 3660 0 0 1 {name=l32 lab=VDDA}
T {parks the pass gate at VDDA while off} 3600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 360 0 0 {name=CTP model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 1 {name=l33 lab=T_pg}
C {lab_pin.sym} 0 390 0 1 {name=l34 lab=T_enb}
T {drops the pass gate to about VCM on the ENB edge, before the kick} -40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=MT9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l35 lab=TOPG}
C {lab_pin.sym} 500 360 0 0 {name=l36 lab=VDDA}
C {lab_pin.sym} 540 390 0 1 {name=l37 lab=T_mid}
C {lab_pin.sym} 540 360 0 1 {name=l38 lab=VSS}
T {cascode, keeps Vds of the pull-down under VDDA} 480 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 360 0 0 {name=MT11 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=l39 lab=T_off}
C {lab_pin.sym} 1020 360 0 0 {name=l40 lab=TOPSW}
C {lab_pin.sym} 1060 330 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1060 360 0 1 {name=l42 lab=VDDA}
T {own inverter for the pull-down, so it starts before the kick is undone} 1000 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=MT12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l43 lab=T_off}
C {lab_pin.sym} 1540 360 0 0 {name=l44 lab=TOPSW}
C {lab_pin.sym} 1580 390 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1580 360 0 1 {name=l46 lab=VSS}
T {releases the pull-down at turn-on} 1520 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 360 0 0 {name=MT10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 330 0 1 {name=l47 lab=T_mid}
C {lab_pin.sym} 2060 360 0 0 {name=l48 lab=T_off}
C {lab_pin.sym} 2100 390 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2100 360 0 1 {name=l50 lab=VSS}
T {pull-down} 2040 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 360 0 0 {name=CT model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 330 0 1 {name=l51 lab=T_top}
C {lab_pin.sym} 2600 390 0 1 {name=l52 lab=T_bot}
T {boost cap, sized for a gate of at most 1.8 V at fast} 2560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 360 0 0 {name=MTOP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 330 0 1 {name=l53 lab=TOP}
C {lab_pin.sym} 3100 360 0 0 {name=l54 lab=TOPG}
C {lab_pin.sym} 3140 390 0 1 {name=l55 lab=VCM}
C {lab_pin.sym} 3140 360 0 1 {name=l56 lab=VSS}
T {boosted, carries all eight units while tracking} 3080 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 360 0 0 {name=MB1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 390 0 1 {name=l57 lab=B_enb}
C {lab_pin.sym} 3620 360 0 0 {name=l58 lab=VCMB}
C {lab_pin.sym} 3660 330 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 3660 360 0 1 {name=l60 lab=VDDA}
T {enable inverter, weak PMOS: the turn-off has its own inverter} 3600 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MB2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l61 lab=B_enb}
C {lab_pin.sym} -20 720 0 0 {name=l62 lab=VCMB}
C {lab_pin.sym} 20 750 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 720 0 1 {name=l64 lab=VSS}
T {wider side: ENB must fall fast} -40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=MB3 l=0.13u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l65 lab=B_bot}
C {lab_pin.sym} 500 720 0 0 {name=l66 lab=B_enb}
C {lab_pin.sym} 540 690 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 540 720 0 1 {name=l68 lab=VDDA}
T {kicks the cap bottom to VDDA, fingered for less drain C} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 720 0 0 {name=MB4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l69 lab=B_bot}
C {lab_pin.sym} 1020 720 0 0 {name=l70 lab=B_enb}
C {lab_pin.sym} 1060 750 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1060 720 0 1 {name=l72 lab=VSS}
T {cap bottom to VSS while off} 1000 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 720 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 1 {name=l73 lab=B_top}
C {lab_pin.sym} 1540 720 0 0 {name=l74 lab=VCMBG}
C {lab_pin.sym} 1580 690 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 1580 720 0 1 {name=l76 lab=B_top}
T {precharges the cap top while off, small because it leaks during the kick} 1520 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 720 0 0 {name=MB6 l=0.13u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 750 0 1 {name=l77 lab=VCMBG}
C {lab_pin.sym} 2060 720 0 0 {name=l78 lab=B_pg}
C {lab_pin.sym} 2100 690 0 1 {name=l79 lab=B_top}
C {lab_pin.sym} 2100 720 0 1 {name=l80 lab=B_top}
T {passes the kicked top to the gate, fingered for less drain C} 2040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 720 0 0 {name=MB7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 690 0 1 {name=l81 lab=B_pg}
C {lab_pin.sym} 2580 720 0 0 {name=l82 lab=VCMBG}
C {lab_pin.sym} 2620 750 0 1 {name=l83 lab=VCM}
C {lab_pin.sym} 2620 720 0 1 {name=l84 lab=VSS}
T {holds the pass gate at VCM while on, so Vsg stays near 1.2 V} 2560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 720 0 0 {name=MB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 750 0 1 {name=l85 lab=B_pg}
C {lab_pin.sym} 3100 720 0 0 {name=l86 lab=VCMB}
C {lab_pin.sym} 3140 690 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 3140 720 0 1 {name=l88 lab=VDDA}
T {parks the pass gate at VDDA while off} 3080 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3640 720 0 0 {name=CBP model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 3640 690 0 1 {name=l89 lab=B_pg}
C {lab_pin.sym} 3640 750 0 1 {name=l90 lab=B_enb}
T {drops the pass gate to about VCM on the ENB edge, before the kick} 3600 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MB9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l91 lab=VCMBG}
C {lab_pin.sym} -20 1080 0 0 {name=l92 lab=VDDA}
C {lab_pin.sym} 20 1110 0 1 {name=l93 lab=B_mid}
C {lab_pin.sym} 20 1080 0 1 {name=l94 lab=VSS}
T {cascode, keeps Vds of the pull-down under VDDA} -40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1080 0 0 {name=MB11 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1110 0 1 {name=l95 lab=B_off}
C {lab_pin.sym} 500 1080 0 0 {name=l96 lab=VCMB}
C {lab_pin.sym} 540 1050 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 540 1080 0 1 {name=l98 lab=VDDA}
T {own inverter for the pull-down, so it starts before the kick is undone} 480 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1080 0 0 {name=MB12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1050 0 1 {name=l99 lab=B_off}
C {lab_pin.sym} 1020 1080 0 0 {name=l100 lab=VCMB}
C {lab_pin.sym} 1060 1110 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1060 1080 0 1 {name=l102 lab=VSS}
T {releases the pull-down at turn-on} 1000 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1080 0 0 {name=MB10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1050 0 1 {name=l103 lab=B_mid}
C {lab_pin.sym} 1540 1080 0 0 {name=l104 lab=B_off}
C {lab_pin.sym} 1580 1110 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1580 1080 0 1 {name=l106 lab=VSS}
T {pull-down} 1520 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 1080 0 0 {name=CB model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1050 0 1 {name=l107 lab=B_top}
C {lab_pin.sym} 2080 1110 0 1 {name=l108 lab=B_bot}
T {boost cap, sized for a gate of at most 1.8 V at fast} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1080 0 0 {name=MA1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1110 0 1 {name=l109 lab=A_enb}
C {lab_pin.sym} 2580 1080 0 0 {name=l110 lab=VCMA}
C {lab_pin.sym} 2620 1050 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 2620 1080 0 1 {name=l112 lab=VDDA}
T {enable inverter, weak PMOS: the turn-off has its own inverter} 2560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1080 0 0 {name=MA2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1050 0 1 {name=l113 lab=A_enb}
C {lab_pin.sym} 3100 1080 0 0 {name=l114 lab=VCMA}
C {lab_pin.sym} 3140 1110 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 3140 1080 0 1 {name=l116 lab=VSS}
T {wider side: ENB must fall fast} 3080 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1080 0 0 {name=MA3 l=0.13u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1110 0 1 {name=l117 lab=A_bot}
C {lab_pin.sym} 3620 1080 0 0 {name=l118 lab=A_enb}
C {lab_pin.sym} 3660 1050 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 3660 1080 0 1 {name=l120 lab=VDDA}
T {kicks the cap bottom to VDDA, fingered for less drain C} 3600 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MA4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l121 lab=A_bot}
C {lab_pin.sym} -20 1440 0 0 {name=l122 lab=A_enb}
C {lab_pin.sym} 20 1470 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l124 lab=VSS}
T {cap bottom to VSS while off} -40 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=MA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 1 {name=l125 lab=A_top}
C {lab_pin.sym} 500 1440 0 0 {name=l126 lab=VCMAG}
C {lab_pin.sym} 540 1410 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 540 1440 0 1 {name=l128 lab=A_top}
T {precharges the cap top while off, small because it leaks during the kick} 480 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1440 0 0 {name=MA6 l=0.13u w=16u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l129 lab=VCMAG}
C {lab_pin.sym} 1020 1440 0 0 {name=l130 lab=A_pg}
C {lab_pin.sym} 1060 1410 0 1 {name=l131 lab=A_top}
C {lab_pin.sym} 1060 1440 0 1 {name=l132 lab=A_top}
T {passes the kicked top to the gate, fingered for less drain C} 1000 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1440 0 0 {name=MA7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1410 0 1 {name=l133 lab=A_pg}
C {lab_pin.sym} 1540 1440 0 0 {name=l134 lab=VCMAG}
C {lab_pin.sym} 1580 1470 0 1 {name=l135 lab=VCM}
C {lab_pin.sym} 1580 1440 0 1 {name=l136 lab=VSS}
T {holds the pass gate at VCM while on, so Vsg stays near 1.2 V} 1520 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1440 0 0 {name=MA8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 1 {name=l137 lab=A_pg}
C {lab_pin.sym} 2060 1440 0 0 {name=l138 lab=VCMA}
C {lab_pin.sym} 2100 1410 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 2100 1440 0 1 {name=l140 lab=VDDA}
T {parks the pass gate at VDDA while off} 2040 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1440 0 0 {name=CAP model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1410 0 1 {name=l141 lab=A_pg}
C {lab_pin.sym} 2600 1470 0 1 {name=l142 lab=A_enb}
T {drops the pass gate to about VCM on the ENB edge, before the kick} 2560 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1440 0 0 {name=MA9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1410 0 1 {name=l143 lab=VCMAG}
C {lab_pin.sym} 3100 1440 0 0 {name=l144 lab=VDDA}
C {lab_pin.sym} 3140 1470 0 1 {name=l145 lab=A_mid}
C {lab_pin.sym} 3140 1440 0 1 {name=l146 lab=VSS}
T {cascode, keeps Vds of the pull-down under VDDA} 3080 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1440 0 0 {name=MA11 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1470 0 1 {name=l147 lab=A_off}
C {lab_pin.sym} 3620 1440 0 0 {name=l148 lab=VCMA}
C {lab_pin.sym} 3660 1410 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 3660 1440 0 1 {name=l150 lab=VDDA}
T {own inverter for the pull-down, so it starts before the kick is undone} 3600 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MA12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l151 lab=A_off}
C {lab_pin.sym} -20 1800 0 0 {name=l152 lab=VCMA}
C {lab_pin.sym} 20 1830 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l154 lab=VSS}
T {releases the pull-down at turn-on} -40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=MA10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l155 lab=A_mid}
C {lab_pin.sym} 500 1800 0 0 {name=l156 lab=A_off}
C {lab_pin.sym} 540 1830 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 540 1800 0 1 {name=l158 lab=VSS}
T {pull-down} 480 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1800 0 0 {name=CA model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 1 {name=l159 lab=A_top}
C {lab_pin.sym} 1040 1830 0 1 {name=l160 lab=A_bot}
T {boost cap, sized for a gate of at most 1.8 V at fast} 1000 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1800 0 0 {name=CU0 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 1 {name=l161 lab=TOP}
C {lab_pin.sym} 1560 1830 0 1 {name=l162 lab=BOT0}
T {60 fF unit, 6.3u square} 1520 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1800 0 0 {name=MIN0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 1 {name=l163 lab=BOT0}
C {lab_pin.sym} 2060 1800 0 0 {name=l164 lab=GATE}
C {lab_pin.sym} 2100 1830 0 1 {name=l165 lab=VIN}
C {lab_pin.sym} 2100 1800 0 1 {name=l166 lab=VSS}
T {input switch, bootstrapped, 1.5u for 50 ps} 2040 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1800 0 0 {name=MCM0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 1 {name=l167 lab=BOT0}
C {lab_pin.sym} 2580 1800 0 0 {name=l168 lab=VCMBG}
C {lab_pin.sym} 2620 1830 0 1 {name=l169 lab=VCM}
C {lab_pin.sym} 2620 1800 0 1 {name=l170 lab=VSS}
T {to VCM, boosted gate, 8u for 0.1% by VTCEN rise at fast} 2560 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 1800 0 0 {name=CU1 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 3120 1770 0 1 {name=l171 lab=TOP}
C {lab_pin.sym} 3120 1830 0 1 {name=l172 lab=BOT1}
T {unit} 3080 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1800 0 0 {name=MIN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1770 0 1 {name=l173 lab=BOT1}
C {lab_pin.sym} 3620 1800 0 0 {name=l174 lab=GATE}
C {lab_pin.sym} 3660 1830 0 1 {name=l175 lab=VIN}
C {lab_pin.sym} 3660 1800 0 1 {name=l176 lab=VSS}
T {as MIN0} 3600 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MCM1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l177 lab=BOT1}
C {lab_pin.sym} -20 2160 0 0 {name=l178 lab=VCMBG}
C {lab_pin.sym} 20 2190 0 1 {name=l179 lab=VCM}
C {lab_pin.sym} 20 2160 0 1 {name=l180 lab=VSS}
T {as MCM0} -40 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 2160 0 0 {name=CU2 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2130 0 1 {name=l181 lab=TOP}
C {lab_pin.sym} 520 2190 0 1 {name=l182 lab=BOT2}
T {unit} 480 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2160 0 0 {name=MIN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2130 0 1 {name=l183 lab=BOT2}
C {lab_pin.sym} 1020 2160 0 0 {name=l184 lab=GATE}
C {lab_pin.sym} 1060 2190 0 1 {name=l185 lab=VIN}
C {lab_pin.sym} 1060 2160 0 1 {name=l186 lab=VSS}
T {as MIN0} 1000 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2160 0 0 {name=MCM2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2130 0 1 {name=l187 lab=BOT2}
C {lab_pin.sym} 1540 2160 0 0 {name=l188 lab=VCMBG}
C {lab_pin.sym} 1580 2190 0 1 {name=l189 lab=VCM}
C {lab_pin.sym} 1580 2160 0 1 {name=l190 lab=VSS}
T {as MCM0} 1520 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 2160 0 0 {name=CU3 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 2130 0 1 {name=l191 lab=TOP}
C {lab_pin.sym} 2080 2190 0 1 {name=l192 lab=BOT3}
T {unit} 2040 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2160 0 0 {name=MIN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2130 0 1 {name=l193 lab=BOT3}
C {lab_pin.sym} 2580 2160 0 0 {name=l194 lab=GATE}
C {lab_pin.sym} 2620 2190 0 1 {name=l195 lab=VIN}
C {lab_pin.sym} 2620 2160 0 1 {name=l196 lab=VSS}
T {as MIN0} 2560 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2160 0 0 {name=MCM3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2130 0 1 {name=l197 lab=BOT3}
C {lab_pin.sym} 3100 2160 0 0 {name=l198 lab=VCMBG}
C {lab_pin.sym} 3140 2190 0 1 {name=l199 lab=VCM}
C {lab_pin.sym} 3140 2160 0 1 {name=l200 lab=VSS}
T {as MCM0} 3080 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3640 2160 0 0 {name=CU4 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 3640 2130 0 1 {name=l201 lab=TOP}
C {lab_pin.sym} 3640 2190 0 1 {name=l202 lab=BOT4}
T {unit} 3600 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2520 0 0 {name=MIN4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l203 lab=BOT4}
C {lab_pin.sym} -20 2520 0 0 {name=l204 lab=GATE}
C {lab_pin.sym} 20 2550 0 1 {name=l205 lab=VIN}
C {lab_pin.sym} 20 2520 0 1 {name=l206 lab=VSS}
T {as MIN0} -40 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2520 0 0 {name=MCM4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2490 0 1 {name=l207 lab=BOT4}
C {lab_pin.sym} 500 2520 0 0 {name=l208 lab=VCMBG}
C {lab_pin.sym} 540 2550 0 1 {name=l209 lab=VCM}
C {lab_pin.sym} 540 2520 0 1 {name=l210 lab=VSS}
T {as MCM0} 480 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2520 0 0 {name=CU5 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2490 0 1 {name=l211 lab=TOP}
C {lab_pin.sym} 1040 2550 0 1 {name=l212 lab=BOT5}
T {unit} 1000 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2520 0 0 {name=MIN5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2490 0 1 {name=l213 lab=BOT5}
C {lab_pin.sym} 1540 2520 0 0 {name=l214 lab=GATE}
C {lab_pin.sym} 1580 2550 0 1 {name=l215 lab=VIN}
C {lab_pin.sym} 1580 2520 0 1 {name=l216 lab=VSS}
T {as MIN0} 1520 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2520 0 0 {name=MCM5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2490 0 1 {name=l217 lab=BOT5}
C {lab_pin.sym} 2060 2520 0 0 {name=l218 lab=VCMBG}
C {lab_pin.sym} 2100 2550 0 1 {name=l219 lab=VCM}
C {lab_pin.sym} 2100 2520 0 1 {name=l220 lab=VSS}
T {as MCM0} 2040 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 2520 0 0 {name=CU6 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2490 0 1 {name=l221 lab=TOP}
C {lab_pin.sym} 2600 2550 0 1 {name=l222 lab=BOT6}
T {unit} 2560 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2520 0 0 {name=MIN6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2490 0 1 {name=l223 lab=BOT6}
C {lab_pin.sym} 3100 2520 0 0 {name=l224 lab=GATE}
C {lab_pin.sym} 3140 2550 0 1 {name=l225 lab=VIN}
C {lab_pin.sym} 3140 2520 0 1 {name=l226 lab=VSS}
T {as MIN0} 3080 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 2520 0 0 {name=MCM6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 2490 0 1 {name=l227 lab=BOT6}
C {lab_pin.sym} 3620 2520 0 0 {name=l228 lab=VCMAG}
C {lab_pin.sym} 3660 2550 0 1 {name=l229 lab=VCM}
C {lab_pin.sym} 3660 2520 0 1 {name=l230 lab=VSS}
T {as MCM0} 3600 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2880 0 0 {name=CU7 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2850 0 1 {name=l231 lab=TOP}
C {lab_pin.sym} 0 2910 0 1 {name=l232 lab=BOT7}
T {unit} -40 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2880 0 0 {name=MIN7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2850 0 1 {name=l233 lab=BOT7}
C {lab_pin.sym} 500 2880 0 0 {name=l234 lab=GATE}
C {lab_pin.sym} 540 2910 0 1 {name=l235 lab=VIN}
C {lab_pin.sym} 540 2880 0 1 {name=l236 lab=VSS}
T {as MIN0} 480 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2880 0 0 {name=MCM7 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2850 0 1 {name=l237 lab=BOT7}
C {lab_pin.sym} 1020 2880 0 0 {name=l238 lab=VCMAG}
C {lab_pin.sym} 1060 2910 0 1 {name=l239 lab=VCM}
C {lab_pin.sym} 1060 2880 0 1 {name=l240 lab=VSS}
T {as MCM0} 1000 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2880 0 0 {name=MHD0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2910 0 1 {name=l241 lab=HIB0}
C {lab_pin.sym} 1540 2880 0 0 {name=l242 lab=HI0}
C {lab_pin.sym} 1580 2850 0 1 {name=l243 lab=VDDA}
C {lab_pin.sym} 1580 2880 0 1 {name=l244 lab=VDDA}
T {HI driver} 1520 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2880 0 0 {name=MHN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2850 0 1 {name=l245 lab=HIB0}
C {lab_pin.sym} 2060 2880 0 0 {name=l246 lab=HI0}
C {lab_pin.sym} 2100 2910 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2100 2880 0 1 {name=l248 lab=VSS}
T {HI driver} 2040 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2880 0 0 {name=MHI0 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2910 0 1 {name=l249 lab=BOT0}
C {lab_pin.sym} 2580 2880 0 0 {name=l250 lab=HIB0}
C {lab_pin.sym} 2620 2850 0 1 {name=l251 lab=VREFP}
C {lab_pin.sym} 2620 2880 0 1 {name=l252 lab=VDDA}
T {PMOS for 0.8 V Vsg, 12u settles by START} 2560 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2880 0 0 {name=MLO0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2850 0 1 {name=l253 lab=BOT0}
C {lab_pin.sym} 3100 2880 0 0 {name=l254 lab=LO0}
C {lab_pin.sym} 3140 2910 0 1 {name=l255 lab=VREFN}
C {lab_pin.sym} 3140 2880 0 1 {name=l256 lab=VSS}
T {driven straight from LO, a gate load only} 3080 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 2880 0 0 {name=MHD1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 2910 0 1 {name=l257 lab=HIB1}
C {lab_pin.sym} 3620 2880 0 0 {name=l258 lab=HI1}
C {lab_pin.sym} 3660 2850 0 1 {name=l259 lab=VDDA}
C {lab_pin.sym} 3660 2880 0 1 {name=l260 lab=VDDA}
T {HI driver} 3600 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3240 0 0 {name=MHN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3210 0 1 {name=l261 lab=HIB1}
C {lab_pin.sym} -20 3240 0 0 {name=l262 lab=HI1}
C {lab_pin.sym} 20 3270 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 20 3240 0 1 {name=l264 lab=VSS}
T {HI driver} -40 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3240 0 0 {name=MHI1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3270 0 1 {name=l265 lab=BOT1}
C {lab_pin.sym} 500 3240 0 0 {name=l266 lab=HIB1}
C {lab_pin.sym} 540 3210 0 1 {name=l267 lab=VREFP}
C {lab_pin.sym} 540 3240 0 1 {name=l268 lab=VDDA}
T {as MHI0} 480 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3240 0 0 {name=MLO1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3210 0 1 {name=l269 lab=BOT1}
C {lab_pin.sym} 1020 3240 0 0 {name=l270 lab=LO1}
C {lab_pin.sym} 1060 3270 0 1 {name=l271 lab=VREFN}
C {lab_pin.sym} 1060 3240 0 1 {name=l272 lab=VSS}
T {as MLO0} 1000 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3240 0 0 {name=MHD2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3270 0 1 {name=l273 lab=HIB2}
C {lab_pin.sym} 1540 3240 0 0 {name=l274 lab=HI2}
C {lab_pin.sym} 1580 3210 0 1 {name=l275 lab=VDDA}
C {lab_pin.sym} 1580 3240 0 1 {name=l276 lab=VDDA}
T {HI driver} 1520 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 3240 0 0 {name=MHN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 3210 0 1 {name=l277 lab=HIB2}
C {lab_pin.sym} 2060 3240 0 0 {name=l278 lab=HI2}
C {lab_pin.sym} 2100 3270 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 2100 3240 0 1 {name=l280 lab=VSS}
T {HI driver} 2040 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3240 0 0 {name=MHI2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3270 0 1 {name=l281 lab=BOT2}
C {lab_pin.sym} 2580 3240 0 0 {name=l282 lab=HIB2}
C {lab_pin.sym} 2620 3210 0 1 {name=l283 lab=VREFP}
C {lab_pin.sym} 2620 3240 0 1 {name=l284 lab=VDDA}
T {as MHI0} 2560 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 3240 0 0 {name=MLO2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 3210 0 1 {name=l285 lab=BOT2}
C {lab_pin.sym} 3100 3240 0 0 {name=l286 lab=LO2}
C {lab_pin.sym} 3140 3270 0 1 {name=l287 lab=VREFN}
C {lab_pin.sym} 3140 3240 0 1 {name=l288 lab=VSS}
T {as MLO0} 3080 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 3240 0 0 {name=MHD3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 3270 0 1 {name=l289 lab=HIB3}
C {lab_pin.sym} 3620 3240 0 0 {name=l290 lab=HI3}
C {lab_pin.sym} 3660 3210 0 1 {name=l291 lab=VDDA}
C {lab_pin.sym} 3660 3240 0 1 {name=l292 lab=VDDA}
T {HI driver} 3600 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MHN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l293 lab=HIB3}
C {lab_pin.sym} -20 3600 0 0 {name=l294 lab=HI3}
C {lab_pin.sym} 20 3630 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 20 3600 0 1 {name=l296 lab=VSS}
T {HI driver} -40 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3600 0 0 {name=MHI3 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3630 0 1 {name=l297 lab=BOT3}
C {lab_pin.sym} 500 3600 0 0 {name=l298 lab=HIB3}
C {lab_pin.sym} 540 3570 0 1 {name=l299 lab=VREFP}
C {lab_pin.sym} 540 3600 0 1 {name=l300 lab=VDDA}
T {as MHI0} 480 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3600 0 0 {name=MLO3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3570 0 1 {name=l301 lab=BOT3}
C {lab_pin.sym} 1020 3600 0 0 {name=l302 lab=LO3}
C {lab_pin.sym} 1060 3630 0 1 {name=l303 lab=VREFN}
C {lab_pin.sym} 1060 3600 0 1 {name=l304 lab=VSS}
T {as MLO0} 1000 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3600 0 0 {name=MHD4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3630 0 1 {name=l305 lab=HIB4}
C {lab_pin.sym} 1540 3600 0 0 {name=l306 lab=HI4}
C {lab_pin.sym} 1580 3570 0 1 {name=l307 lab=VDDA}
C {lab_pin.sym} 1580 3600 0 1 {name=l308 lab=VDDA}
T {HI driver} 1520 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 3600 0 0 {name=MHN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 3570 0 1 {name=l309 lab=HIB4}
C {lab_pin.sym} 2060 3600 0 0 {name=l310 lab=HI4}
C {lab_pin.sym} 2100 3630 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 2100 3600 0 1 {name=l312 lab=VSS}
T {HI driver} 2040 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3600 0 0 {name=MHI4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 3630 0 1 {name=l313 lab=BOT4}
C {lab_pin.sym} 2580 3600 0 0 {name=l314 lab=HIB4}
C {lab_pin.sym} 2620 3570 0 1 {name=l315 lab=VREFP}
C {lab_pin.sym} 2620 3600 0 1 {name=l316 lab=VDDA}
T {as MHI0} 2560 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 3600 0 0 {name=MLO4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 3570 0 1 {name=l317 lab=BOT4}
C {lab_pin.sym} 3100 3600 0 0 {name=l318 lab=LO4}
C {lab_pin.sym} 3140 3630 0 1 {name=l319 lab=VREFN}
C {lab_pin.sym} 3140 3600 0 1 {name=l320 lab=VSS}
T {as MLO0} 3080 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 3600 0 0 {name=MHD5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 3630 0 1 {name=l321 lab=HIB5}
C {lab_pin.sym} 3620 3600 0 0 {name=l322 lab=HI5}
C {lab_pin.sym} 3660 3570 0 1 {name=l323 lab=VDDA}
C {lab_pin.sym} 3660 3600 0 1 {name=l324 lab=VDDA}
T {HI driver} 3600 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3960 0 0 {name=MHN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3930 0 1 {name=l325 lab=HIB5}
C {lab_pin.sym} -20 3960 0 0 {name=l326 lab=HI5}
C {lab_pin.sym} 20 3990 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 20 3960 0 1 {name=l328 lab=VSS}
T {HI driver} -40 4020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3960 0 0 {name=MHI5 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3990 0 1 {name=l329 lab=BOT5}
C {lab_pin.sym} 500 3960 0 0 {name=l330 lab=HIB5}
C {lab_pin.sym} 540 3930 0 1 {name=l331 lab=VREFP}
C {lab_pin.sym} 540 3960 0 1 {name=l332 lab=VDDA}
T {as MHI0} 480 4020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3960 0 0 {name=MLO5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3930 0 1 {name=l333 lab=BOT5}
C {lab_pin.sym} 1020 3960 0 0 {name=l334 lab=LO5}
C {lab_pin.sym} 1060 3990 0 1 {name=l335 lab=VREFN}
C {lab_pin.sym} 1060 3960 0 1 {name=l336 lab=VSS}
T {as MLO0} 1000 4020 0 0 0.2 0.2 {}
