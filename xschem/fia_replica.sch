v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=START}
C {ipin.sym} -400 40 0 0 {name=p2 lab=RST}
C {iopin.sym} -400 80 0 0 {name=p3 lab=RAMP}
C {opin.sym} -400 120 0 0 {name=p4 lab=INTEG}
C {ipin.sym} -400 160 0 0 {name=p5 lab=RESV}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VBN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VREFP}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VREFN}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VCM}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VDDD}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RXH1 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VREFP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=XH}
T {ladder unit} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RXH2 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=15}
C {lab_pin.sym} 520 -30 0 1 {name=l3 lab=XH}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=VCM}
T {15 units in parallel, so Vx/2 is 1/16 of VREFP - VCM} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RXL2 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=15}
C {lab_pin.sym} 1040 -30 0 1 {name=l5 lab=VCM}
C {lab_pin.sym} 1040 30 0 1 {name=l6 lab=XL}
T {as RXH2} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RXL1 w=0.5u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l7 lab=XL}
C {lab_pin.sym} 1560 30 0 1 {name=l8 lab=VREFN}
T {ladder unit} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=CXH model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 1 {name=l9 lab=XH}
C {lab_pin.sym} 2080 30 0 1 {name=l10 lab=VSS}
T {tap decoupling, about a CDAC top plate} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CXL model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l11 lab=XL}
C {lab_pin.sym} 2600 30 0 1 {name=l12 lab=VSS}
T {as CXH} 2560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=MV1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 30 0 1 {name=l13 lab=RESVB}
C {lab_pin.sym} 3100 0 0 0 {name=l14 lab=RESV}
C {lab_pin.sym} 3140 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 3140 0 0 1 {name=l16 lab=VDDA}
T {RESV inverter, light load} 3080 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 0 0 0 {name=MV2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 -30 0 1 {name=l17 lab=RESVB}
C {lab_pin.sym} 3620 0 0 0 {name=l18 lab=RESV}
C {lab_pin.sym} 3660 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 3660 0 0 1 {name=l20 lab=VSS}
T {inverter nmos} 3600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 360 0 0 {name=CRES model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 330 0 1 {name=l21 lab=RRT}
C {lab_pin.sym} 0 390 0 1 {name=l22 lab=RRB}
T {2 pF floating reservoir} -40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=MRT l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 1 {name=l23 lab=RRT}
C {lab_pin.sym} 500 360 0 0 {name=l24 lab=RESVB}
C {lab_pin.sym} 540 330 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 540 360 0 1 {name=l26 lab=VDDA}
T {recharge to VDDA within CLK low} 480 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=MRB l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l27 lab=RRB}
C {lab_pin.sym} 1020 360 0 0 {name=l28 lab=RESV}
C {lab_pin.sym} 1060 390 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1060 360 0 1 {name=l30 lab=VSS}
T {recharge to VSS} 1000 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=MNA l=0.15u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l31 lab=NCA}
C {lab_pin.sym} 1540 360 0 0 {name=l32 lab=XH}
C {lab_pin.sym} 1580 390 0 1 {name=l33 lab=RRB}
C {lab_pin.sym} 1580 360 0 1 {name=l34 lab=VSS}
T {input, L 0.15u has the most gm per input C at slow} 1520 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 360 0 0 {name=MNCA l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 330 0 1 {name=l35 lab=RAMP}
C {lab_pin.sym} 2060 360 0 0 {name=l36 lab=GN}
C {lab_pin.sym} 2100 390 0 1 {name=l37 lab=NCA}
C {lab_pin.sym} 2100 360 0 1 {name=l38 lab=VSS}
T {cascode, cut off at its gate} 2040 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 360 0 0 {name=MPCA l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 390 0 1 {name=l39 lab=RAMP}
C {lab_pin.sym} 2580 360 0 0 {name=l40 lab=GP}
C {lab_pin.sym} 2620 330 0 1 {name=l41 lab=PCA}
C {lab_pin.sym} 2620 360 0 1 {name=l42 lab=RRT}
T {cascode in the reservoir well} 2560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 360 0 0 {name=MPA l=0.15u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 390 0 1 {name=l43 lab=PCA}
C {lab_pin.sym} 3100 360 0 0 {name=l44 lab=XH}
C {lab_pin.sym} 3140 330 0 1 {name=l45 lab=RRT}
C {lab_pin.sym} 3140 360 0 1 {name=l46 lab=RRT}
T {input, twice the nmos so the reservoir splits evenly} 3080 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 360 0 0 {name=MNB l=0.15u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 330 0 1 {name=l47 lab=NCB}
C {lab_pin.sym} 3620 360 0 0 {name=l48 lab=XL}
C {lab_pin.sym} 3660 390 0 1 {name=l49 lab=RRB}
C {lab_pin.sym} 3660 360 0 1 {name=l50 lab=VSS}
T {input, L 0.15u has the most gm per input C at slow} 3600 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MNCB l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l51 lab=RAMPB}
C {lab_pin.sym} -20 720 0 0 {name=l52 lab=GN}
C {lab_pin.sym} 20 750 0 1 {name=l53 lab=NCB}
C {lab_pin.sym} 20 720 0 1 {name=l54 lab=VSS}
T {cascode, cut off at its gate} -40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=MPCB l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l55 lab=RAMPB}
C {lab_pin.sym} 500 720 0 0 {name=l56 lab=GP}
C {lab_pin.sym} 540 690 0 1 {name=l57 lab=PCB}
C {lab_pin.sym} 540 720 0 1 {name=l58 lab=RRT}
T {cascode in the reservoir well} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 720 0 0 {name=MPB l=0.15u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l59 lab=PCB}
C {lab_pin.sym} 1020 720 0 0 {name=l60 lab=XL}
C {lab_pin.sym} 1060 690 0 1 {name=l61 lab=RRT}
C {lab_pin.sym} 1060 720 0 1 {name=l62 lab=RRT}
T {input, twice the nmos so the reservoir splits evenly} 1000 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 720 0 0 {name=CRA model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 690 0 1 {name=l63 lab=RAMP}
C {lab_pin.sym} 1560 750 0 1 {name=l64 lab=VSS}
T {sets C_RAMP with the drains and the comparator} 1520 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 720 0 0 {name=CRB model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 690 0 1 {name=l65 lab=RAMPB}
C {lab_pin.sym} 2080 750 0 1 {name=l66 lab=VSS}
T {as CRA} 2040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 720 0 0 {name=MPRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 750 0 1 {name=l67 lab=RAMP}
C {lab_pin.sym} 2580 720 0 0 {name=l68 lab=PREB}
C {lab_pin.sym} 2620 690 0 1 {name=l69 lab=VREFP}
C {lab_pin.sym} 2620 720 0 1 {name=l70 lab=VDDA}
T {RAMP precharge, pass gate so the injections cancel} 2560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 720 0 0 {name=MNRA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 690 0 1 {name=l71 lab=RAMP}
C {lab_pin.sym} 3100 720 0 0 {name=l72 lab=PRE}
C {lab_pin.sym} 3140 750 0 1 {name=l73 lab=VREFP}
C {lab_pin.sym} 3140 720 0 1 {name=l74 lab=VSS}
T {RAMP precharge nmos} 3080 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 720 0 0 {name=MPRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 750 0 1 {name=l75 lab=RAMPB}
C {lab_pin.sym} 3620 720 0 0 {name=l76 lab=PREB}
C {lab_pin.sym} 3660 690 0 1 {name=l77 lab=VREFN}
C {lab_pin.sym} 3660 720 0 1 {name=l78 lab=VDDA}
T {RAMPB precharge, same pass gate} 3600 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=MNRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l79 lab=RAMPB}
C {lab_pin.sym} -20 1080 0 0 {name=l80 lab=PRE}
C {lab_pin.sym} 20 1110 0 1 {name=l81 lab=VREFN}
C {lab_pin.sym} 20 1080 0 1 {name=l82 lab=VSS}
T {RAMPB precharge nmos} -40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1080 0 0 {name=RC1 w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1050 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 520 1110 0 1 {name=l84 lab=VCN}
T {cascode bias divider, 61 uA: low impedance so the gates settle within a conversion after start-up} 480 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1080 0 0 {name=RC2 w=0.5u l=11.83u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1050 0 1 {name=l85 lab=VCN}
C {lab_pin.sym} 1040 1110 0 1 {name=l86 lab=VCP}
T {sets the pmos cascode gate} 1000 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1080 0 0 {name=RC3 w=0.5u l=14.33u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1050 0 1 {name=l87 lab=VCP}
C {lab_pin.sym} 1560 1110 0 1 {name=l88 lab=VSS}
T {divider foot} 1520 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 1080 0 0 {name=CCN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1050 0 1 {name=l89 lab=VCN}
C {lab_pin.sym} 2080 1110 0 1 {name=l90 lab=VSS}
T {takes the gate charge of each edge} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1080 0 0 {name=CCP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1050 0 1 {name=l91 lab=VCP}
C {lab_pin.sym} 2600 1110 0 1 {name=l92 lab=VSS}
T {as CCN} 2560 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 1080 0 0 {name=MI1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 1110 0 1 {name=l93 lab=INTB}
C {lab_pin.sym} 3100 1080 0 0 {name=l94 lab=RUN}
C {lab_pin.sym} 3140 1050 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 3140 1080 0 1 {name=l96 lab=VDDA}
T {integrate inverter} 3080 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1080 0 0 {name=MI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1050 0 1 {name=l97 lab=INTB}
C {lab_pin.sym} 3620 1080 0 0 {name=l98 lab=RUN}
C {lab_pin.sym} 3660 1110 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 3660 1080 0 1 {name=l100 lab=VSS}
T {inverter nmos} 3600 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l101 lab=INTD}
C {lab_pin.sym} -20 1440 0 0 {name=l102 lab=VDDA}
C {lab_pin.sym} 20 1470 0 1 {name=l103 lab=RUN}
C {lab_pin.sym} 20 1440 0 1 {name=l104 lab=VSS}
T {pass gate, matches the inverter delay} -40 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=MI4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 1 {name=l105 lab=INTD}
C {lab_pin.sym} 500 1440 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 540 1410 0 1 {name=l107 lab=RUN}
C {lab_pin.sym} 540 1440 0 1 {name=l108 lab=VDDA}
T {pass gate pmos} 480 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1440 0 0 {name=MGN1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l109 lab=GN}
C {lab_pin.sym} 1020 1440 0 0 {name=l110 lab=INTB}
C {lab_pin.sym} 1060 1410 0 1 {name=l111 lab=VCN}
C {lab_pin.sym} 1060 1440 0 1 {name=l112 lab=VCN}
T {nmos cascode gate to VCN, own well so Vsg is the full VCN} 1000 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1440 0 0 {name=MGN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1410 0 1 {name=l113 lab=GN}
C {lab_pin.sym} 1540 1440 0 0 {name=l114 lab=INTB}
C {lab_pin.sym} 1580 1470 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1580 1440 0 1 {name=l116 lab=VSS}
T {nmos cascode gate to VSS, cut-off} 1520 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1440 0 0 {name=MGP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 1 {name=l117 lab=GP}
C {lab_pin.sym} 2060 1440 0 0 {name=l118 lab=INTD}
C {lab_pin.sym} 2100 1410 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 2100 1440 0 1 {name=l120 lab=VDDA}
T {pmos cascode gate to VDDA, cut-off} 2040 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1440 0 0 {name=MGP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1410 0 1 {name=l121 lab=GP}
C {lab_pin.sym} 2580 1440 0 0 {name=l122 lab=INTD}
C {lab_pin.sym} 2620 1470 0 1 {name=l123 lab=VCP}
C {lab_pin.sym} 2620 1440 0 1 {name=l124 lab=VSS}
T {pmos cascode gate to VCP} 2560 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1440 0 0 {name=MCT l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1410 0 1 {name=l125 lab=CT}
C {lab_pin.sym} 3100 1440 0 0 {name=l126 lab=VBN}
C {lab_pin.sym} 3140 1470 0 1 {name=l127 lab=CS}
C {lab_pin.sym} 3140 1440 0 1 {name=l128 lab=VSS}
T {comparator tail, six IREF units} 3080 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1440 0 0 {name=MCS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1410 0 1 {name=l129 lab=CS}
C {lab_pin.sym} 3620 1440 0 0 {name=l130 lab=START}
C {lab_pin.sym} 3660 1470 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 3660 1440 0 1 {name=l132 lab=VSS}
T {tail on from START only} 3600 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MC1 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l133 lab=X1}
C {lab_pin.sym} -20 1800 0 0 {name=l134 lab=RAMP}
C {lab_pin.sym} 20 1830 0 1 {name=l135 lab=CT}
C {lab_pin.sym} 20 1800 0 1 {name=l136 lab=VSS}
T {input, wide for a low overdrive, steers within 0.1 V} -40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=MC2 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l137 lab=X2}
C {lab_pin.sym} 500 1800 0 0 {name=l138 lab=RAMPB}
C {lab_pin.sym} 540 1830 0 1 {name=l139 lab=CT}
C {lab_pin.sym} 540 1800 0 1 {name=l140 lab=VSS}
T {RAMPB side, so the start kick on both outputs cancels} 480 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 1 {name=l141 lab=X2}
C {lab_pin.sym} 1020 1800 0 0 {name=l142 lab=X2}
C {lab_pin.sym} 1060 1770 0 1 {name=l143 lab=VDDD}
C {lab_pin.sym} 1060 1800 0 1 {name=l144 lab=VDDD}
T {mirror diode, small for a fast pole} 1000 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1800 0 0 {name=MC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1830 0 1 {name=l145 lab=X1}
C {lab_pin.sym} 1540 1800 0 0 {name=l146 lab=X2}
C {lab_pin.sym} 1580 1770 0 1 {name=l147 lab=VDDD}
C {lab_pin.sym} 1580 1800 0 1 {name=l148 lab=VDDD}
T {mirror output, X1 rises at the crossing} 1520 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1800 0 0 {name=MCB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 1 {name=l149 lab=X2}
C {lab_pin.sym} 2060 1800 0 0 {name=l150 lab=VBN}
C {lab_pin.sym} 2100 1830 0 1 {name=l151 lab=CS}
C {lab_pin.sym} 2100 1800 0 1 {name=l152 lab=VSS}
T {one unit keeps the mirror awake, X1 leads the crossing by about 10 mV} 2040 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1800 0 0 {name=MCD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 1 {name=l153 lab=X1}
C {lab_pin.sym} 2580 1800 0 0 {name=l154 lab=STARTB}
C {lab_pin.sym} 2620 1830 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2620 1800 0 1 {name=l156 lab=VSS}
T {holds X1 low while the tail is off} 2560 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1800 0 0 {name=MCK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1770 0 1 {name=l157 lab=VDDD}
C {lab_pin.sym} 3100 1800 0 0 {name=l158 lab=VREFP}
C {lab_pin.sym} 3140 1830 0 1 {name=l159 lab=X1}
C {lab_pin.sym} 3140 1800 0 1 {name=l160 lab=VSS}
T {clamps X1 near 0.3 V so the tail never drops out} 3080 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1800 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 1830 0 1 {name=l161 lab=STARTB}
C {lab_pin.sym} 3620 1800 0 0 {name=l162 lab=START}
C {lab_pin.sym} 3660 1770 0 1 {name=l163 lab=VDDD}
C {lab_pin.sym} 3660 1800 0 1 {name=l164 lab=VDDD}
T {START inverter} 3600 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l165 lab=STARTB}
C {lab_pin.sym} -20 2160 0 0 {name=l166 lab=START}
C {lab_pin.sym} 20 2190 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 20 2160 0 1 {name=l168 lab=VSS}
T {inverter nmos} -40 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2160 0 0 {name=MQP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2190 0 1 {name=l169 lab=RSTB}
C {lab_pin.sym} 500 2160 0 0 {name=l170 lab=RST}
C {lab_pin.sym} 540 2130 0 1 {name=l171 lab=VDDD}
C {lab_pin.sym} 540 2160 0 1 {name=l172 lab=VDDD}
T {RST inverter} 480 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2160 0 0 {name=MQN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2130 0 1 {name=l173 lab=RSTB}
C {lab_pin.sym} 1020 2160 0 0 {name=l174 lab=RST}
C {lab_pin.sym} 1060 2190 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1060 2160 0 1 {name=l176 lab=VSS}
T {inverter nmos} 1000 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2160 0 0 {name=ML1P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2190 0 1 {name=l177 lab=ML1_m}
C {lab_pin.sym} 1540 2160 0 0 {name=l178 lab=X1}
C {lab_pin.sym} 1580 2130 0 1 {name=l179 lab=VDDD}
C {lab_pin.sym} 1580 2160 0 1 {name=l180 lab=VDDD}
T {latch NOR, X1 input drives it straight} 1520 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2160 0 0 {name=ML1P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2190 0 1 {name=l181 lab=LIVE}
C {lab_pin.sym} 2060 2160 0 0 {name=l182 lab=HELD}
C {lab_pin.sym} 2100 2130 0 1 {name=l183 lab=ML1_m}
C {lab_pin.sym} 2100 2160 0 1 {name=l184 lab=VDDD}
T {latch NOR stack} 2040 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2160 0 0 {name=ML1N1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2130 0 1 {name=l185 lab=LIVE}
C {lab_pin.sym} 2580 2160 0 0 {name=l186 lab=X1}
C {lab_pin.sym} 2620 2190 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2620 2160 0 1 {name=l188 lab=VSS}
T {falls at the crossing} 2560 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2160 0 0 {name=ML1N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2130 0 1 {name=l189 lab=LIVE}
C {lab_pin.sym} 3100 2160 0 0 {name=l190 lab=HELD}
C {lab_pin.sym} 3140 2190 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 3140 2160 0 1 {name=l192 lab=VSS}
T {holds LIVE low after the crossing} 3080 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 2160 0 0 {name=ML2P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 2190 0 1 {name=l193 lab=ML2_m}
C {lab_pin.sym} 3620 2160 0 0 {name=l194 lab=LIVE}
C {lab_pin.sym} 3660 2130 0 1 {name=l195 lab=VDDD}
C {lab_pin.sym} 3660 2160 0 1 {name=l196 lab=VDDD}
T {latch NOR} 3600 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2520 0 0 {name=ML2P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2550 0 1 {name=l197 lab=HELD}
C {lab_pin.sym} -20 2520 0 0 {name=l198 lab=RST}
C {lab_pin.sym} 20 2490 0 1 {name=l199 lab=ML2_m}
C {lab_pin.sym} 20 2520 0 1 {name=l200 lab=VDDD}
T {latch NOR stack} -40 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2520 0 0 {name=ML2N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2490 0 1 {name=l201 lab=HELD}
C {lab_pin.sym} 500 2520 0 0 {name=l202 lab=LIVE}
C {lab_pin.sym} 540 2550 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 540 2520 0 1 {name=l204 lab=VSS}
T {latch NOR} 480 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2520 0 0 {name=ML2N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2490 0 1 {name=l205 lab=HELD}
C {lab_pin.sym} 1020 2520 0 0 {name=l206 lab=RST}
C {lab_pin.sym} 1060 2550 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1060 2520 0 1 {name=l208 lab=VSS}
T {RST clears the latch} 1000 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2520 0 0 {name=MPCPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2550 0 1 {name=l209 lab=PRE}
C {lab_pin.sym} 1540 2520 0 0 {name=l210 lab=RSTB}
C {lab_pin.sym} 1580 2490 0 1 {name=l211 lab=VDDD}
C {lab_pin.sym} 1580 2520 0 1 {name=l212 lab=VDDD}
T {precharge until RST falls, so the charge that the cut-off clock adds before START stays on RAMP} 1520 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2520 0 0 {name=MPCNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2490 0 1 {name=l217 lab=PRE}
C {lab_pin.sym} 2580 2520 0 0 {name=l218 lab=RSTB}
C {lab_pin.sym} 2620 2550 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2620 2520 0 1 {name=l220 lab=VSS}
T {inverter} 2560 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 2520 0 0 {name=MPIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 2550 0 1 {name=l225 lab=PREB}
C {lab_pin.sym} 3620 2520 0 0 {name=l226 lab=PRE}
C {lab_pin.sym} 3660 2490 0 1 {name=l227 lab=VDDD}
C {lab_pin.sym} 3660 2520 0 1 {name=l228 lab=VDDD}
T {precharge gate drive} 3600 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2880 0 0 {name=MPIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l229 lab=PREB}
C {lab_pin.sym} -20 2880 0 0 {name=l230 lab=PRE}
C {lab_pin.sym} 20 2910 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 20 2880 0 1 {name=l232 lab=VSS}
T {inverter nmos} -40 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2880 0 0 {name=MO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2910 0 1 {name=l233 lab=RUNB}
C {lab_pin.sym} 500 2880 0 0 {name=l234 lab=START}
C {lab_pin.sym} 540 2850 0 1 {name=l235 lab=VDDD}
C {lab_pin.sym} 540 2880 0 1 {name=l236 lab=VDDD}
T {NAND3 of START, LIVE and not RST} 480 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2880 0 0 {name=MO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2910 0 1 {name=l237 lab=RUNB}
C {lab_pin.sym} 1020 2880 0 0 {name=l238 lab=LIVE}
C {lab_pin.sym} 1060 2850 0 1 {name=l239 lab=VDDD}
C {lab_pin.sym} 1060 2880 0 1 {name=l240 lab=VDDD}
T {cut-off edge} 1000 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2880 0 0 {name=MO3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2910 0 1 {name=l241 lab=RUNB}
C {lab_pin.sym} 1540 2880 0 0 {name=l242 lab=RSTB}
C {lab_pin.sym} 1580 2850 0 1 {name=l243 lab=VDDD}
C {lab_pin.sym} 1580 2880 0 1 {name=l244 lab=VDDD}
T {NAND3 pmos} 1520 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2880 0 0 {name=MO4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2850 0 1 {name=l245 lab=RUNB}
C {lab_pin.sym} 2060 2880 0 0 {name=l246 lab=START}
C {lab_pin.sym} 2100 2910 0 1 {name=l247 lab=MO_a}
C {lab_pin.sym} 2100 2880 0 1 {name=l248 lab=VSS}
T {NAND3 stack, START edge} 2040 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2880 0 0 {name=MO5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2850 0 1 {name=l249 lab=MO_a}
C {lab_pin.sym} 2580 2880 0 0 {name=l250 lab=LIVE}
C {lab_pin.sym} 2620 2910 0 1 {name=l251 lab=MO_b}
C {lab_pin.sym} 2620 2880 0 1 {name=l252 lab=VSS}
T {NAND3 stack} 2560 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2880 0 0 {name=MO6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2850 0 1 {name=l253 lab=MO_b}
C {lab_pin.sym} 3100 2880 0 0 {name=l254 lab=RSTB}
C {lab_pin.sym} 3140 2910 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 3140 2880 0 1 {name=l256 lab=VSS}
T {NAND3 stack} 3080 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 2880 0 0 {name=MB2P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 2910 0 1 {name=l257 lab=RUN}
C {lab_pin.sym} 3620 2880 0 0 {name=l258 lab=RUNB}
C {lab_pin.sym} 3660 2850 0 1 {name=l259 lab=VDDD}
C {lab_pin.sym} 3660 2880 0 1 {name=l260 lab=VDDD}
T {drives the replica's own cascode drivers} 3600 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3240 0 0 {name=MB2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3210 0 1 {name=l261 lab=RUN}
C {lab_pin.sym} -20 3240 0 0 {name=l262 lab=RUNB}
C {lab_pin.sym} 20 3270 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 20 3240 0 1 {name=l264 lab=VSS}
T {inverter nmos} -40 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3240 0 0 {name=MD1P l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3270 0 1 {name=l265 lab=SDB}
C {lab_pin.sym} 500 3240 0 0 {name=l266 lab=START}
C {lab_pin.sym} 540 3210 0 1 {name=l267 lab=VDDD}
C {lab_pin.sym} 540 3240 0 1 {name=l268 lab=VDDD}
T {START delay, one L 0.3u stage} 480 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3240 0 0 {name=MD1N l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3210 0 1 {name=l269 lab=SDB}
C {lab_pin.sym} 1020 3240 0 0 {name=l270 lab=START}
C {lab_pin.sym} 1060 3270 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 1060 3240 0 1 {name=l272 lab=VSS}
T {inverter nmos} 1000 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3240 0 0 {name=MF1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3270 0 1 {name=l273 lab=MF_a}
C {lab_pin.sym} 1540 3240 0 0 {name=l274 lab=SDB}
C {lab_pin.sym} 1580 3210 0 1 {name=l275 lab=VDDD}
C {lab_pin.sym} 1580 3240 0 1 {name=l276 lab=VDDD}
T {INTEG rises one stage after the replica starts, which takes out part of the fixed cut-off delay} 1520 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3240 0 0 {name=MF2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 3270 0 1 {name=l277 lab=INTEG}
C {lab_pin.sym} 2060 3240 0 0 {name=l278 lab=RUNB}
C {lab_pin.sym} 2100 3210 0 1 {name=l279 lab=MF_a}
C {lab_pin.sym} 2100 3240 0 1 {name=l280 lab=VDDD}
T {NOR2 stack} 2040 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 3240 0 0 {name=MF3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 3210 0 1 {name=l281 lab=INTEG}
C {lab_pin.sym} 2580 3240 0 0 {name=l282 lab=RUNB}
C {lab_pin.sym} 2620 3270 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 2620 3240 0 1 {name=l284 lab=VSS}
T {cut-off edge into the FIA} 2560 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 3240 0 0 {name=MF4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 3210 0 1 {name=l285 lab=INTEG}
C {lab_pin.sym} 3100 3240 0 0 {name=l286 lab=SDB}
C {lab_pin.sym} 3140 3270 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 3140 3240 0 1 {name=l288 lab=VSS}
T {NOR2 pull-down} 3080 3300 0 0 0.2 0.2 {}
