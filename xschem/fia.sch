v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=INTEG}
C {ipin.sym} -400 200 0 0 {name=p6 lab=RSTOUT}
C {ipin.sym} -400 240 0 0 {name=p7 lab=RESV}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VCM}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=RESVB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RESV}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {RESV inverter, light load} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MV2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=RESVB}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=RESV}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {inverter NMOS} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CRES model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l9 lab=RT}
C {lab_pin.sym} 1040 30 0 1 {name=l10 lab=RB}
T {3 pF floating reservoir, 6% droop at typ} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MRT l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l11 lab=RT}
C {lab_pin.sym} 1540 0 0 0 {name=l12 lab=RESVB}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1580 0 0 1 {name=l14 lab=VDDA}
T {recharge to VDDA} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MRB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l15 lab=RB}
C {lab_pin.sym} 2060 0 0 0 {name=l16 lab=RESV}
C {lab_pin.sym} 2100 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 2100 0 0 1 {name=l18 lab=VSS}
T {recharge to VSS} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MNP l=0.15u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l19 lab=NCP}
C {lab_pin.sym} 2580 0 0 0 {name=l20 lab=INP}
C {lab_pin.sym} 2620 30 0 1 {name=l21 lab=RB}
C {lab_pin.sym} 2620 0 0 1 {name=l22 lab=VSS}
T {L 0.15u for gm per input C, loses headroom at ss 0 C} 2560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 0 0 0 {name=MNCP l=0.13u w=52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 1 {name=l23 lab=DNP}
C {lab_pin.sym} 3100 0 0 0 {name=l24 lab=VCN}
C {lab_pin.sym} 3140 30 0 1 {name=l25 lab=NCP}
C {lab_pin.sym} 3140 0 0 1 {name=l26 lab=VSS}
T {cascode 4x input width} 3080 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 0 0 0 {name=MPCP l=0.13u w=64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 30 0 1 {name=l27 lab=DPP}
C {lab_pin.sym} 3620 0 0 0 {name=l28 lab=VCP}
C {lab_pin.sym} 3660 -30 0 1 {name=l29 lab=PCP}
C {lab_pin.sym} 3660 0 0 1 {name=l30 lab=VDDA}
T {cascode 4x input width} 3600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPP l=0.15u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l31 lab=PCP}
C {lab_pin.sym} -20 360 0 0 {name=l32 lab=INP}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=RT}
C {lab_pin.sym} 20 360 0 1 {name=l34 lab=VDDA}
T {W 1.2x NMOS, wider raises Cin more than gm} -40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=MONP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} 500 360 0 0 {name=l36 lab=INTG}
C {lab_pin.sym} 540 390 0 1 {name=l37 lab=DNP}
C {lab_pin.sym} 540 360 0 1 {name=l38 lab=VSS}
T {cut-off switch in the current path} 480 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=MOPP l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l39 lab=OUTP}
C {lab_pin.sym} 1020 360 0 0 {name=l40 lab=INTG}
C {lab_pin.sym} 1060 390 0 1 {name=l41 lab=DPP}
C {lab_pin.sym} 1060 360 0 1 {name=l42 lab=VSS}
T {6u: passes the high side, keeps the PMOS cascode out of triode} 1000 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=MNN l=0.15u w=13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l43 lab=NCN}
C {lab_pin.sym} 1540 360 0 0 {name=l44 lab=INN}
C {lab_pin.sym} 1580 390 0 1 {name=l45 lab=RB}
C {lab_pin.sym} 1580 360 0 1 {name=l46 lab=VSS}
T {L 0.15u for gm per input C, loses headroom at ss 0 C} 1520 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 360 0 0 {name=MNCN l=0.13u w=52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 330 0 1 {name=l47 lab=DNN}
C {lab_pin.sym} 2060 360 0 0 {name=l48 lab=VCN}
C {lab_pin.sym} 2100 390 0 1 {name=l49 lab=NCN}
C {lab_pin.sym} 2100 360 0 1 {name=l50 lab=VSS}
T {cascode 4x input width} 2040 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 360 0 0 {name=MPCN l=0.13u w=64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 390 0 1 {name=l51 lab=DPN}
C {lab_pin.sym} 2580 360 0 0 {name=l52 lab=VCP}
C {lab_pin.sym} 2620 330 0 1 {name=l53 lab=PCN}
C {lab_pin.sym} 2620 360 0 1 {name=l54 lab=VDDA}
T {cascode 4x input width} 2560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 360 0 0 {name=MPN l=0.15u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 390 0 1 {name=l55 lab=PCN}
C {lab_pin.sym} 3100 360 0 0 {name=l56 lab=INN}
C {lab_pin.sym} 3140 330 0 1 {name=l57 lab=RT}
C {lab_pin.sym} 3140 360 0 1 {name=l58 lab=VDDA}
T {W 1.2x NMOS, wider raises Cin more than gm} 3080 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 360 0 0 {name=MONN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 330 0 1 {name=l59 lab=OUTN}
C {lab_pin.sym} 3620 360 0 0 {name=l60 lab=INTG}
C {lab_pin.sym} 3660 390 0 1 {name=l61 lab=DNN}
C {lab_pin.sym} 3660 360 0 1 {name=l62 lab=VSS}
T {cut-off switch in the current path} 3600 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MOPN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l63 lab=OUTN}
C {lab_pin.sym} -20 720 0 0 {name=l64 lab=INTG}
C {lab_pin.sym} 20 750 0 1 {name=l65 lab=DPN}
C {lab_pin.sym} 20 720 0 1 {name=l66 lab=VSS}
T {6u: passes the high side, keeps the PMOS cascode out of triode} -40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 720 0 0 {name=RC1 w=0.5u l=103.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 690 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 520 750 0 1 {name=l68 lab=VCN}
T {divider at 10 uA, VCN 0.66 V, VCP 0.42 V: splits the stack headroom} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 720 0 0 {name=RC2 w=0.5u l=46u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 690 0 1 {name=l69 lab=VCN}
C {lab_pin.sym} 1040 750 0 1 {name=l70 lab=VCP}
T {24 kOhm} 1000 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 720 0 0 {name=RC3 w=0.5u l=80.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 690 0 1 {name=l71 lab=VCP}
C {lab_pin.sym} 1560 750 0 1 {name=l72 lab=VSS}
T {42 kOhm} 1520 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 720 0 0 {name=CCN model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 690 0 1 {name=l73 lab=VCN}
C {lab_pin.sym} 2080 750 0 1 {name=l74 lab=VSS}
T {holds the cascode gates at the start kick} 2040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 720 0 0 {name=CCP model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 690 0 1 {name=l75 lab=VCP}
C {lab_pin.sym} 2600 750 0 1 {name=l76 lab=VSS}
T {as CCN} 2560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 720 0 0 {name=MI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 750 0 1 {name=l77 lab=I_enb}
C {lab_pin.sym} 3100 720 0 0 {name=l78 lab=INTEG}
C {lab_pin.sym} 3140 690 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 3140 720 0 1 {name=l80 lab=VDDA}
T {enable inverter, sized for the pull-downs} 3080 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 720 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 690 0 1 {name=l81 lab=I_enb}
C {lab_pin.sym} 3620 720 0 0 {name=l82 lab=INTEG}
C {lab_pin.sym} 3660 750 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 3660 720 0 1 {name=l84 lab=VSS}
T {inverter NMOS} 3600 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l85 lab=I_top}
C {lab_pin.sym} -20 1080 0 0 {name=l86 lab=INTG}
C {lab_pin.sym} 20 1050 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 20 1080 0 1 {name=l88 lab=I_top}
T {recharges the boost cap while the gate is low} -40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1080 0 0 {name=MI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1050 0 1 {name=l89 lab=I_bot}
C {lab_pin.sym} 500 1080 0 0 {name=l90 lab=I_enb}
C {lab_pin.sym} 540 1110 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 540 1080 0 1 {name=l92 lab=VSS}
T {cap bottom to VSS while off} 480 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1080 0 0 {name=MI5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1050 0 1 {name=l93 lab=I_bot}
C {lab_pin.sym} 1020 1080 0 0 {name=l94 lab=INTG}
C {lab_pin.sym} 1060 1110 0 1 {name=l95 lab=VCM}
C {lab_pin.sym} 1060 1080 0 1 {name=l96 lab=VSS}
T {lifts the cap bottom to the source at turn-on} 1000 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1080 0 0 {name=MI6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1110 0 1 {name=l97 lab=INTG}
C {lab_pin.sym} 1540 1080 0 0 {name=l98 lab=I_pg}
C {lab_pin.sym} 1580 1050 0 1 {name=l99 lab=I_top}
C {lab_pin.sym} 1580 1080 0 1 {name=l100 lab=I_top}
T {passes the boosted top plate to the gate} 1520 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1080 0 0 {name=MI7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1050 0 1 {name=l101 lab=I_pg}
C {lab_pin.sym} 2060 1080 0 0 {name=l102 lab=INTEG}
C {lab_pin.sym} 2100 1110 0 1 {name=l103 lab=I_bot}
C {lab_pin.sym} 2100 1080 0 1 {name=l104 lab=VSS}
T {must overcome the weak PMOS at turn-on} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1080 0 0 {name=MI8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1110 0 1 {name=l105 lab=I_pg}
C {lab_pin.sym} 2580 1080 0 0 {name=l106 lab=INTEG}
C {lab_pin.sym} 2620 1050 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 2620 1080 0 1 {name=l108 lab=VDDA}
T {parks the pass gate at VDDA while off} 2560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1080 0 0 {name=MI9 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1050 0 1 {name=l109 lab=INTG}
C {lab_pin.sym} 3100 1080 0 0 {name=l110 lab=VDDA}
C {lab_pin.sym} 3140 1110 0 1 {name=l111 lab=I_mid}
C {lab_pin.sym} 3140 1080 0 1 {name=l112 lab=VSS}
T {cascode, keeps Vds of the pull-down under VDDA} 3080 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1080 0 0 {name=MI10 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1050 0 1 {name=l113 lab=I_mid}
C {lab_pin.sym} 3620 1080 0 0 {name=l114 lab=I_enb}
C {lab_pin.sym} 3660 1110 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 3660 1080 0 1 {name=l116 lab=VSS}
T {pull-down, 5u for a fast turn-off} 3600 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CI model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 1 {name=l117 lab=I_top}
C {lab_pin.sym} 0 1470 0 1 {name=l118 lab=I_bot}
T {boost cap, several times the gate load} -40 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 1 {name=l119 lab=R_enb}
C {lab_pin.sym} 500 1440 0 0 {name=l120 lab=RSTOUT}
C {lab_pin.sym} 540 1410 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 540 1440 0 1 {name=l122 lab=VDDA}
T {enable inverter, sized for the pull-downs} 480 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1440 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l123 lab=R_enb}
C {lab_pin.sym} 1020 1440 0 0 {name=l124 lab=RSTOUT}
C {lab_pin.sym} 1060 1470 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1060 1440 0 1 {name=l126 lab=VSS}
T {inverter NMOS} 1000 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1440 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 1 {name=l127 lab=R_top}
C {lab_pin.sym} 1540 1440 0 0 {name=l128 lab=RSTG}
C {lab_pin.sym} 1580 1410 0 1 {name=l129 lab=VDDA}
C {lab_pin.sym} 1580 1440 0 1 {name=l130 lab=R_top}
T {recharges the boost cap while the gate is low} 1520 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1440 0 0 {name=MR4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1410 0 1 {name=l131 lab=R_bot}
C {lab_pin.sym} 2060 1440 0 0 {name=l132 lab=R_enb}
C {lab_pin.sym} 2100 1470 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2100 1440 0 1 {name=l134 lab=VSS}
T {cap bottom to VSS while off} 2040 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1440 0 0 {name=MR5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1410 0 1 {name=l135 lab=R_bot}
C {lab_pin.sym} 2580 1440 0 0 {name=l136 lab=RSTG}
C {lab_pin.sym} 2620 1470 0 1 {name=l137 lab=VCM}
C {lab_pin.sym} 2620 1440 0 1 {name=l138 lab=VSS}
T {lifts the cap bottom to the source at turn-on} 2560 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1440 0 0 {name=MR6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1470 0 1 {name=l139 lab=RSTG}
C {lab_pin.sym} 3100 1440 0 0 {name=l140 lab=R_pg}
C {lab_pin.sym} 3140 1410 0 1 {name=l141 lab=R_top}
C {lab_pin.sym} 3140 1440 0 1 {name=l142 lab=R_top}
T {passes the boosted top plate to the gate} 3080 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1440 0 0 {name=MR7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1410 0 1 {name=l143 lab=R_pg}
C {lab_pin.sym} 3620 1440 0 0 {name=l144 lab=RSTOUT}
C {lab_pin.sym} 3660 1470 0 1 {name=l145 lab=R_bot}
C {lab_pin.sym} 3660 1440 0 1 {name=l146 lab=VSS}
T {must overcome the weak PMOS at turn-on} 3600 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MR8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=R_pg}
C {lab_pin.sym} -20 1800 0 0 {name=l148 lab=RSTOUT}
C {lab_pin.sym} 20 1770 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 20 1800 0 1 {name=l150 lab=VDDA}
T {parks the pass gate at VDDA while off} -40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=MR9 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l151 lab=RSTG}
C {lab_pin.sym} 500 1800 0 0 {name=l152 lab=VDDA}
C {lab_pin.sym} 540 1830 0 1 {name=l153 lab=R_mid}
C {lab_pin.sym} 540 1800 0 1 {name=l154 lab=VSS}
T {cascode, keeps Vds of the pull-down under VDDA} 480 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MR10 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l155 lab=R_mid}
C {lab_pin.sym} 1020 1800 0 0 {name=l156 lab=R_enb}
C {lab_pin.sym} 1060 1830 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 1060 1800 0 1 {name=l158 lab=VSS}
T {pull-down, 5u for a fast turn-off} 1000 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1800 0 0 {name=CR model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 1 {name=l159 lab=R_top}
C {lab_pin.sym} 1560 1830 0 1 {name=l160 lab=R_bot}
T {boost cap, several times the gate load} 1520 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1800 0 0 {name=MRSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 1 {name=l161 lab=OUTP}
C {lab_pin.sym} 2060 1800 0 0 {name=l162 lab=RSTG}
C {lab_pin.sym} 2100 1830 0 1 {name=l163 lab=VCM}
C {lab_pin.sym} 2100 1800 0 1 {name=l164 lab=VSS}
T {reset, boosted gate} 2040 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1800 0 0 {name=MRSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 1 {name=l165 lab=OUTN}
C {lab_pin.sym} 2580 1800 0 0 {name=l166 lab=RSTG}
C {lab_pin.sym} 2620 1830 0 1 {name=l167 lab=VCM}
C {lab_pin.sym} 2620 1800 0 1 {name=l168 lab=VSS}
T {as MRSP} 2560 1860 0 0 0.2 0.2 {}
