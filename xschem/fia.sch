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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MV1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=RESVB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RESV}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {RESV inverter, light load} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MV2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=RESVB}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=RESV}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {inverter nmos} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CRES model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l9 lab=RT}
C {lab_pin.sym} 1040 30 0 1 {name=l10 lab=RB}
T {2 pF floating reservoir} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MRT l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l11 lab=RT}
C {lab_pin.sym} 1540 0 0 0 {name=l12 lab=RESVB}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1580 0 0 1 {name=l14 lab=VDDA}
T {recharge to VDDA within CLK low} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MRB l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l15 lab=RB}
C {lab_pin.sym} 2060 0 0 0 {name=l16 lab=RESV}
C {lab_pin.sym} 2100 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 2100 0 0 1 {name=l18 lab=VSS}
T {recharge to VSS} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MNP l=0.15u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l19 lab=NCP}
C {lab_pin.sym} 2580 0 0 0 {name=l20 lab=INP}
C {lab_pin.sym} 2620 30 0 1 {name=l21 lab=RB}
C {lab_pin.sym} 2620 0 0 1 {name=l22 lab=VSS}
T {input, L 0.15u has the most gm per input C at slow} 2560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 0 0 0 {name=MNCP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 1 {name=l23 lab=OUTP}
C {lab_pin.sym} 3100 0 0 0 {name=l24 lab=GN}
C {lab_pin.sym} 3140 30 0 1 {name=l25 lab=NCP}
C {lab_pin.sym} 3140 0 0 1 {name=l26 lab=VSS}
T {cascode, cut off at its gate} 3080 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 0 0 0 {name=MPCP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 30 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 3620 0 0 0 {name=l28 lab=GP}
C {lab_pin.sym} 3660 -30 0 1 {name=l29 lab=PCP}
C {lab_pin.sym} 3660 0 0 1 {name=l30 lab=RT}
T {cascode in the reservoir well} 3600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPP l=0.15u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l31 lab=PCP}
C {lab_pin.sym} -20 360 0 0 {name=l32 lab=INP}
C {lab_pin.sym} 20 330 0 1 {name=l33 lab=RT}
C {lab_pin.sym} 20 360 0 1 {name=l34 lab=RT}
T {input, twice the nmos so the reservoir splits evenly} -40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=MNN l=0.15u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l35 lab=NCN}
C {lab_pin.sym} 500 360 0 0 {name=l36 lab=INN}
C {lab_pin.sym} 540 390 0 1 {name=l37 lab=RB}
C {lab_pin.sym} 540 360 0 1 {name=l38 lab=VSS}
T {input, L 0.15u has the most gm per input C at slow} 480 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=MNCN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l39 lab=OUTN}
C {lab_pin.sym} 1020 360 0 0 {name=l40 lab=GN}
C {lab_pin.sym} 1060 390 0 1 {name=l41 lab=NCN}
C {lab_pin.sym} 1060 360 0 1 {name=l42 lab=VSS}
T {cascode, cut off at its gate} 1000 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 360 0 0 {name=MPCN l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 390 0 1 {name=l43 lab=OUTN}
C {lab_pin.sym} 1540 360 0 0 {name=l44 lab=GP}
C {lab_pin.sym} 1580 330 0 1 {name=l45 lab=PCN}
C {lab_pin.sym} 1580 360 0 1 {name=l46 lab=RT}
T {cascode in the reservoir well} 1520 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 360 0 0 {name=MPN l=0.15u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 390 0 1 {name=l47 lab=PCN}
C {lab_pin.sym} 2060 360 0 0 {name=l48 lab=INN}
C {lab_pin.sym} 2100 330 0 1 {name=l49 lab=RT}
C {lab_pin.sym} 2100 360 0 1 {name=l50 lab=RT}
T {input, twice the nmos so the reservoir splits evenly} 2040 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 360 0 0 {name=RC1 w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 330 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 2600 390 0 1 {name=l52 lab=VCN}
T {cascode bias divider, 61 uA: low impedance so the gates settle within a conversion after start-up} 2560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3120 360 0 0 {name=RC2 w=0.5u l=11.83u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 330 0 1 {name=l53 lab=VCN}
C {lab_pin.sym} 3120 390 0 1 {name=l54 lab=VCP}
T {sets the pmos cascode gate} 3080 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3640 360 0 0 {name=RC3 w=0.5u l=14.33u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3640 330 0 1 {name=l55 lab=VCP}
C {lab_pin.sym} 3640 390 0 1 {name=l56 lab=VSS}
T {divider foot} 3600 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=CCN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 690 0 1 {name=l57 lab=VCN}
C {lab_pin.sym} 0 750 0 1 {name=l58 lab=VSS}
T {takes the gate charge of each edge} -40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 720 0 0 {name=CCP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=l59 lab=VCP}
C {lab_pin.sym} 520 750 0 1 {name=l60 lab=VSS}
T {as CCN} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 720 0 0 {name=MI1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l61 lab=INTB}
C {lab_pin.sym} 1020 720 0 0 {name=l62 lab=INTEG}
C {lab_pin.sym} 1060 690 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 1060 720 0 1 {name=l64 lab=VDDA}
T {integrate inverter} 1000 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 720 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l65 lab=INTB}
C {lab_pin.sym} 1540 720 0 0 {name=l66 lab=INTEG}
C {lab_pin.sym} 1580 750 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1580 720 0 1 {name=l68 lab=VSS}
T {inverter nmos} 1520 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 720 0 0 {name=MI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 690 0 1 {name=l69 lab=INTD}
C {lab_pin.sym} 2060 720 0 0 {name=l70 lab=VDDA}
C {lab_pin.sym} 2100 750 0 1 {name=l71 lab=INTEG}
C {lab_pin.sym} 2100 720 0 1 {name=l72 lab=VSS}
T {pass gate, matches the inverter delay} 2040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 720 0 0 {name=MI4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 750 0 1 {name=l73 lab=INTD}
C {lab_pin.sym} 2580 720 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 2620 690 0 1 {name=l75 lab=INTEG}
C {lab_pin.sym} 2620 720 0 1 {name=l76 lab=VDDA}
T {pass gate pmos} 2560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 720 0 0 {name=MGN1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 750 0 1 {name=l77 lab=GN}
C {lab_pin.sym} 3100 720 0 0 {name=l78 lab=INTB}
C {lab_pin.sym} 3140 690 0 1 {name=l79 lab=VCN}
C {lab_pin.sym} 3140 720 0 1 {name=l80 lab=VCN}
T {nmos cascode gate to VCN, own well so Vsg is the full VCN} 3080 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 720 0 0 {name=MGN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 690 0 1 {name=l81 lab=GN}
C {lab_pin.sym} 3620 720 0 0 {name=l82 lab=INTB}
C {lab_pin.sym} 3660 750 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 3660 720 0 1 {name=l84 lab=VSS}
T {nmos cascode gate to VSS, cut-off} 3600 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MGP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1110 0 1 {name=l85 lab=GP}
C {lab_pin.sym} -20 1080 0 0 {name=l86 lab=INTD}
C {lab_pin.sym} 20 1050 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 20 1080 0 1 {name=l88 lab=VDDA}
T {pmos cascode gate to VDDA, cut-off} -40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1080 0 0 {name=MGP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1050 0 1 {name=l89 lab=GP}
C {lab_pin.sym} 500 1080 0 0 {name=l90 lab=INTD}
C {lab_pin.sym} 540 1110 0 1 {name=l91 lab=VCP}
C {lab_pin.sym} 540 1080 0 1 {name=l92 lab=VSS}
T {pmos cascode gate to VCP} 480 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1080 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 1 {name=l93 lab=R_enb}
C {lab_pin.sym} 1020 1080 0 0 {name=l94 lab=RSTOUT}
C {lab_pin.sym} 1060 1050 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 1060 1080 0 1 {name=l96 lab=VDDA}
T {enable inverter} 1000 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1080 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1050 0 1 {name=l97 lab=R_enb}
C {lab_pin.sym} 1540 1080 0 0 {name=l98 lab=RSTOUT}
C {lab_pin.sym} 1580 1110 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1580 1080 0 1 {name=l100 lab=VSS}
T {inverter nmos} 1520 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1080 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1110 0 1 {name=l101 lab=R_top}
C {lab_pin.sym} 2060 1080 0 0 {name=l102 lab=RSTG}
C {lab_pin.sym} 2100 1050 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 2100 1080 0 1 {name=l104 lab=R_top}
T {recharges the boost cap while the gate is low} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1080 0 0 {name=MR4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1050 0 1 {name=l105 lab=R_bot}
C {lab_pin.sym} 2580 1080 0 0 {name=l106 lab=R_enb}
C {lab_pin.sym} 2620 1110 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2620 1080 0 1 {name=l108 lab=VSS}
T {cap bottom to VSS while off} 2560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1080 0 0 {name=MR5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1050 0 1 {name=l109 lab=R_bot}
C {lab_pin.sym} 3100 1080 0 0 {name=l110 lab=RSTG}
C {lab_pin.sym} 3140 1110 0 1 {name=l111 lab=VCM}
C {lab_pin.sym} 3140 1080 0 1 {name=l112 lab=VSS}
T {lifts the cap bottom to VCM, gate within VCM + VDDA} 3080 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1080 0 0 {name=MR6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1110 0 1 {name=l113 lab=RSTG}
C {lab_pin.sym} 3620 1080 0 0 {name=l114 lab=R_pg}
C {lab_pin.sym} 3660 1050 0 1 {name=l115 lab=R_top}
C {lab_pin.sym} 3660 1080 0 1 {name=l116 lab=R_top}
T {passes the boosted top plate to the gate} 3600 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MR7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l117 lab=R_pg}
C {lab_pin.sym} -20 1440 0 0 {name=l118 lab=RSTOUT}
C {lab_pin.sym} 20 1470 0 1 {name=l119 lab=R_bot}
C {lab_pin.sym} 20 1440 0 1 {name=l120 lab=VSS}
T {must overcome the weak pmos at turn-on} -40 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=MR8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 1 {name=l121 lab=R_pg}
C {lab_pin.sym} 500 1440 0 0 {name=l122 lab=RSTOUT}
C {lab_pin.sym} 540 1410 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 540 1440 0 1 {name=l124 lab=VDDA}
T {parks the pass gate at VDDA while off} 480 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1440 0 0 {name=MR9 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1410 0 1 {name=l125 lab=RSTG}
C {lab_pin.sym} 1020 1440 0 0 {name=l126 lab=VDDA}
C {lab_pin.sym} 1060 1470 0 1 {name=l127 lab=R_mid}
C {lab_pin.sym} 1060 1440 0 1 {name=l128 lab=VSS}
T {cascode, keeps Vds of the pull-down under VDDA} 1000 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1440 0 0 {name=MR10 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1410 0 1 {name=l129 lab=R_mid}
C {lab_pin.sym} 1540 1440 0 0 {name=l130 lab=R_enb}
C {lab_pin.sym} 1580 1470 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1580 1440 0 1 {name=l132 lab=VSS}
T {pull-down} 1520 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 1440 0 0 {name=CR model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1410 0 1 {name=l133 lab=R_top}
C {lab_pin.sym} 2080 1470 0 1 {name=l134 lab=R_bot}
T {boost cap, several times the gate load} 2040 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1440 0 0 {name=MRSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1410 0 1 {name=l135 lab=OUTP}
C {lab_pin.sym} 2580 1440 0 0 {name=l136 lab=RSTG}
C {lab_pin.sym} 2620 1470 0 1 {name=l137 lab=VCM}
C {lab_pin.sym} 2620 1440 0 1 {name=l138 lab=VSS}
T {output reset, boosted gate} 2560 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1440 0 0 {name=MRSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1410 0 1 {name=l139 lab=OUTN}
C {lab_pin.sym} 3100 1440 0 0 {name=l140 lab=RSTG}
C {lab_pin.sym} 3140 1470 0 1 {name=l141 lab=VCM}
C {lab_pin.sym} 3140 1440 0 1 {name=l142 lab=VSS}
T {as MRSP} 3080 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3640 1440 0 0 {name=CLP model=cap_cmim w=4.9u l=4.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3640 1410 0 1 {name=l143 lab=OUTP}
C {lab_pin.sym} 3640 1470 0 1 {name=l144 lab=VSS}
T {load trim, sets the gain against the replica's C_RAMP} 3600 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CLN model=cap_cmim w=4.9u l=4.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l145 lab=OUTN}
C {lab_pin.sym} 0 1830 0 1 {name=l146 lab=VSS}
T {as CLP} -40 1860 0 0 0.2 0.2 {}
