v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_RP lab=RP}
C {ipin.sym} -400 -380 0 0 {name=p_RN lab=RN}
C {ipin.sym} -400 -360 0 0 {name=p_START lab=START}
C {ipin.sym} -400 -340 0 0 {name=p_RST lab=RST}
C {ipin.sym} -400 -320 0 0 {name=p_RITC_EN lab=RITC_EN}
C {ipin.sym} -400 -300 0 0 {name=p_DT0 lab=DT0}
C {ipin.sym} -400 -280 0 0 {name=p_DT1 lab=DT1}
C {ipin.sym} -400 -260 0 0 {name=p_DT2 lab=DT2}
C {ipin.sym} -400 -240 0 0 {name=p_DT3 lab=DT3}
C {ipin.sym} -400 -220 0 0 {name=p_VBN lab=VBN}
C {ipin.sym} -400 -200 0 0 {name=p_VBP lab=VBP}
C {iopin.sym} -400 -180 0 0 {name=p_RAMP lab=RAMP}
C {iopin.sym} -400 -160 0 0 {name=p_VDDD lab=VDDD}
C {iopin.sym} -400 -140 0 0 {name=p_VSS lab=VSS}
T {START is not used: CC adds Q to RAMP whenever the edges come} -400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPEN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RITC_EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
T {RITC_EN buffer, minimum} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNEN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=RITC_EN}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
T {RITC_EN buffer, minimum} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPEN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=VDDD}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VDDD}
T {as MPEN1} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNEN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
T {as MNEN1} 680 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPON1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=VDDD}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=VDDD}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=ONB}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VDDD}
T {same driver as ENB for the P mux} 920 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNON1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=ONB}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=VDDD}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VSS}
T {as MNEN1} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPON2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=VDDD}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=ONB}
C {lab_pin.sym} 1460 30 0 0 {name=l27 lab=ON}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=VDDD}
T {same driver as EN} 1400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNON2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=ON}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=ONB}
C {lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
T {as MNEN2} 1640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNPM l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=PI}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=ON}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=RP}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VSS}
T {P mux, 3u so the edge keeps its slope} -40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MPPM l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l37 lab=RP}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=ONB}
C {lab_pin.sym} 260 230 0 0 {name=l39 lab=PI}
C {lab_pin.sym} 260 200 0 0 {name=l40 lab=VDDD}
T {as MNPM} 200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MNPX l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l41 lab=PI}
C {lab_pin.sym} 460 200 0 0 {name=l42 lab=ONB}
C {lab_pin.sym} 500 230 0 0 {name=l43 lab=RN}
C {lab_pin.sym} 500 200 0 0 {name=l44 lab=VSS}
T {off, loads RN as MNNX loads RP} 440 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MPPX l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l45 lab=RN}
C {lab_pin.sym} 700 200 0 0 {name=l46 lab=ON}
C {lab_pin.sym} 740 230 0 0 {name=l47 lab=PI}
C {lab_pin.sym} 740 200 0 0 {name=l48 lab=VDDD}
T {as MNPX} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MNNM l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l49 lab=NI}
C {lab_pin.sym} 940 200 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 980 230 0 0 {name=l51 lab=RN}
C {lab_pin.sym} 980 200 0 0 {name=l52 lab=VSS}
T {N mux, as MNPM} 920 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPNM l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=RN}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=NI}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=VDDD}
T {as MPPM} 1160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MNNX l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l57 lab=NI}
C {lab_pin.sym} 1420 200 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 1460 230 0 0 {name=l59 lab=RP}
C {lab_pin.sym} 1460 200 0 0 {name=l60 lab=VSS}
T {RP to the N side with RITC off} 1400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MPNX l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l61 lab=RP}
C {lab_pin.sym} 1660 200 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 1700 230 0 0 {name=l63 lab=NI}
C {lab_pin.sym} 1700 200 0 0 {name=l64 lab=VDDD}
T {as MNNX} 1640 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPBP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=VDDD}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=PI}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=PJ}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDDD}
T {buffer, fanout 2} -40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=MNBP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l69 lab=PJ}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=PI}
C {lab_pin.sym} 260 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 260 400 0 0 {name=l72 lab=VSS}
T {buffer, fanout 2} 200 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=MPBP2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l73 lab=VDDD}
C {lab_pin.sym} 460 400 0 0 {name=l74 lab=PJ}
C {lab_pin.sym} 500 430 0 0 {name=l75 lab=PK}
C {lab_pin.sym} 500 400 0 0 {name=l76 lab=VDDD}
T {drives NOR and NAND, 6u} 440 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MNBP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l77 lab=PK}
C {lab_pin.sym} 700 400 0 0 {name=l78 lab=PJ}
C {lab_pin.sym} 740 430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 740 400 0 0 {name=l80 lab=VSS}
T {drives NOR and NAND} 680 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MPBN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l81 lab=VDDD}
C {lab_pin.sym} 940 400 0 0 {name=l82 lab=NI}
C {lab_pin.sym} 980 430 0 0 {name=l83 lab=NJ}
C {lab_pin.sym} 980 400 0 0 {name=l84 lab=VDDD}
T {as MPBP1} 920 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNBN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l85 lab=NJ}
C {lab_pin.sym} 1180 400 0 0 {name=l86 lab=NI}
C {lab_pin.sym} 1220 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l88 lab=VSS}
T {as MNBP1} 1160 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MPBN2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l89 lab=VDDD}
C {lab_pin.sym} 1420 400 0 0 {name=l90 lab=NJ}
C {lab_pin.sym} 1460 430 0 0 {name=l91 lab=NK}
C {lab_pin.sym} 1460 400 0 0 {name=l92 lab=VDDD}
T {as MPBP2} 1400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MNBN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l93 lab=NK}
C {lab_pin.sym} 1660 400 0 0 {name=l94 lab=NJ}
C {lab_pin.sym} 1700 430 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1700 400 0 0 {name=l96 lab=VSS}
T {as MNBP2} 1640 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=X1}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=PK}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VSS}
T {NOR pull-down, strong so the first edge alone sets X1} -40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=MNF2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l101 lab=X1}
C {lab_pin.sym} 220 600 0 0 {name=l102 lab=NK}
C {lab_pin.sym} 260 630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 260 600 0 0 {name=l104 lab=VSS}
T {as MNF1} 200 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=MPF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l105 lab=VDDD}
C {lab_pin.sym} 460 600 0 0 {name=l106 lab=PK}
C {lab_pin.sym} 500 630 0 0 {name=l107 lab=F1}
C {lab_pin.sym} 500 600 0 0 {name=l108 lab=VDDD}
T {NOR pull-up, weak: only resets X1 during RST} 440 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MPF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l109 lab=F1}
C {lab_pin.sym} 700 600 0 0 {name=l110 lab=NK}
C {lab_pin.sym} 740 630 0 0 {name=l111 lab=X1}
C {lab_pin.sym} 740 600 0 0 {name=l112 lab=VDDD}
T {as MPF1} 680 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MPF3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l113 lab=VDDD}
C {lab_pin.sym} 940 600 0 0 {name=l114 lab=NK}
C {lab_pin.sym} 980 630 0 0 {name=l115 lab=F3}
C {lab_pin.sym} 980 600 0 0 {name=l116 lab=VDDD}
T {mirror branch of MPF1 for symmetry} 920 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPF4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l117 lab=F3}
C {lab_pin.sym} 1180 600 0 0 {name=l118 lab=PK}
C {lab_pin.sym} 1220 630 0 0 {name=l119 lab=X1}
C {lab_pin.sym} 1220 600 0 0 {name=l120 lab=VDDD}
T {as MPF3} 1160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=MNS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l121 lab=X2}
C {lab_pin.sym} 1420 600 0 0 {name=l122 lab=PK}
C {lab_pin.sym} 1460 630 0 0 {name=l123 lab=S1}
C {lab_pin.sym} 1460 600 0 0 {name=l124 lab=VSS}
T {NAND, P on top in this branch} 1400 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MNS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l125 lab=S1}
C {lab_pin.sym} 1660 600 0 0 {name=l126 lab=NK}
C {lab_pin.sym} 1700 630 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1700 600 0 0 {name=l128 lab=VSS}
T {as MNS1} 1640 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=X2}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=NK}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=S3}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=VSS}
T {NAND, N on top: mirror branch} -40 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 800 0 0 {name=MNS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l133 lab=S3}
C {lab_pin.sym} 220 800 0 0 {name=l134 lab=PK}
C {lab_pin.sym} 260 830 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 260 800 0 0 {name=l136 lab=VSS}
T {as MNS3} 200 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 800 0 0 {name=MPS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l137 lab=VDDD}
C {lab_pin.sym} 460 800 0 0 {name=l138 lab=PK}
C {lab_pin.sym} 500 830 0 0 {name=l139 lab=X2}
C {lab_pin.sym} 500 800 0 0 {name=l140 lab=VDDD}
T {NAND pull-up, weak: resets X2 only} 440 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MPS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l141 lab=VDDD}
C {lab_pin.sym} 700 800 0 0 {name=l142 lab=NK}
C {lab_pin.sym} 740 830 0 0 {name=l143 lab=X2}
C {lab_pin.sym} 740 800 0 0 {name=l144 lab=VDDD}
T {as MPS1} 680 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MPOR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l145 lab=VDDD}
C {lab_pin.sym} 940 800 0 0 {name=l146 lab=X1}
C {lab_pin.sym} 980 830 0 0 {name=l147 lab=OR}
C {lab_pin.sym} 980 800 0 0 {name=l148 lab=VDDD}
T {OR, small load on X1} 920 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNOR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l149 lab=OR}
C {lab_pin.sym} 1180 800 0 0 {name=l150 lab=X1}
C {lab_pin.sym} 1220 830 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l152 lab=VSS}
T {OR} 1160 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MPH1 l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l153 lab=VDDD}
C {lab_pin.sym} 1420 800 0 0 {name=l154 lab=X2}
C {lab_pin.sym} 1460 830 0 0 {name=l155 lab=X2A}
C {lab_pin.sym} 1460 800 0 0 {name=l156 lab=VDDD}
T {L 0.4u: holds the second edge back about 40 ps} 1400 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=MNH1 l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l157 lab=X2A}
C {lab_pin.sym} 1660 800 0 0 {name=l158 lab=X2}
C {lab_pin.sym} 1700 830 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1700 800 0 0 {name=l160 lab=VSS}
T {as MPH1} 1640 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=VDDD}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=X2A}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=X2D}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=VDDD}
T {X2D, fanout 2} -40 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1000 0 0 {name=MNL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l165 lab=X2D}
C {lab_pin.sym} 220 1000 0 0 {name=l166 lab=X2A}
C {lab_pin.sym} 260 1030 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 260 1000 0 0 {name=l168 lab=VSS}
T {X2D} 200 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=MNY1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l169 lab=GY}
C {lab_pin.sym} 460 1000 0 0 {name=l170 lab=OR}
C {lab_pin.sym} 500 1030 0 0 {name=l171 lab=Y1}
C {lab_pin.sym} 500 1000 0 0 {name=l172 lab=VSS}
T {GY pull-down, 1u} 440 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MNY2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l173 lab=Y1}
C {lab_pin.sym} 700 1000 0 0 {name=l174 lab=X2D}
C {lab_pin.sym} 740 1030 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 740 1000 0 0 {name=l176 lab=VSS}
T {as MNY1} 680 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MPY1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l177 lab=VDDD}
C {lab_pin.sym} 940 1000 0 0 {name=l178 lab=OR}
C {lab_pin.sym} 980 1030 0 0 {name=l179 lab=GY}
C {lab_pin.sym} 980 1000 0 0 {name=l180 lab=VDDD}
T {GY pull-up} 920 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPY2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l181 lab=VDDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l182 lab=X2D}
C {lab_pin.sym} 1220 1030 0 0 {name=l183 lab=GY}
C {lab_pin.sym} 1220 1000 0 0 {name=l184 lab=VDDD}
T {as MPY1} 1160 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=MPGD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l185 lab=VDDD}
C {lab_pin.sym} 1420 1000 0 0 {name=l186 lab=GY}
C {lab_pin.sym} 1460 1030 0 0 {name=l187 lab=GD}
C {lab_pin.sym} 1460 1000 0 0 {name=l188 lab=VDDD}
T {GD inverter, fast} 1400 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1000 0 0 {name=MNGD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l189 lab=GD}
C {lab_pin.sym} 1660 1000 0 0 {name=l190 lab=GY}
C {lab_pin.sym} 1700 1030 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1700 1000 0 0 {name=l192 lab=VSS}
T {GD inverter} 1640 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MSY l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=S}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=GY}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=Y}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=VDDD}
T {switch to Y, 1u: Vsg about 0.65 V at 46 uA} -40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1200 0 0 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l197 lab=S}
C {lab_pin.sym} 220 1200 0 0 {name=l198 lab=GD}
C {lab_pin.sym} 260 1230 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 260 1200 0 0 {name=l200 lab=VDDD}
T {dump switch, as MSY} 200 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=MRY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l201 lab=Y}
C {lab_pin.sym} 460 1200 0 0 {name=l202 lab=RST}
C {lab_pin.sym} 500 1230 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 500 1200 0 0 {name=l204 lab=VSS}
T {Y reset, minimum} 440 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=CC model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l205 lab=Y}
C {lab_pin.sym} 720 1230 0 0 {name=l206 lab=RAMP}
T {80 fF: Y stays under 0.1 V at code 15 and 100 ps} 680 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1200 0 0 {name=CS model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1170 0 0 {name=l207 lab=S}
C {lab_pin.sym} 960 1230 0 0 {name=l208 lab=VSS}
T {30 fF: holds S within 0.1 V while the pair changes over} 920 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MC l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l209 lab=PO}
C {lab_pin.sym} 1180 1200 0 0 {name=l210 lab=VCAS}
C {lab_pin.sym} 1220 1230 0 0 {name=l211 lab=S}
C {lab_pin.sym} 1220 1200 0 0 {name=l212 lab=PO}
T {cascode, 8u L 0.3u, bulk to source for headroom} 1160 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MCD l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 0 {name=l213 lab=VDDD}
C {lab_pin.sym} 1420 1200 0 0 {name=l214 lab=VCAS}
C {lab_pin.sym} 1460 1230 0 0 {name=l215 lab=VCAS}
C {lab_pin.sym} 1460 1200 0 0 {name=l216 lab=VDDD}
T {cascode bias diode, W/L 1/4} 1400 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=MCB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l217 lab=VCAS}
C {lab_pin.sym} 1660 1200 0 0 {name=l218 lab=VBN}
C {lab_pin.sym} 1700 1230 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 1700 1200 0 0 {name=l220 lab=VSS}
T {cascode bias from VBN, about 3.5 uA} 1640 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MO l=1u w=2u ng=1 m=21 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l221 lab=VDDD}
C {lab_pin.sym} -20 1400 0 0 {name=l222 lab=NP}
C {lab_pin.sym} 20 1430 0 0 {name=l223 lab=PO}
C {lab_pin.sym} 20 1400 0 0 {name=l224 lab=VDDD}
T {output mirror, 21 units} -40 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1400 0 0 {name=MO2 l=1u w=1.96u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1370 0 0 {name=l225 lab=VDDD}
C {lab_pin.sym} 220 1400 0 0 {name=l226 lab=NP}
C {lab_pin.sym} 260 1430 0 0 {name=l227 lab=P2}
C {lab_pin.sym} 260 1400 0 0 {name=l228 lab=VDDD}
T {DT2 part, x1.32} 200 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1400 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=l229 lab=P2}
C {lab_pin.sym} 460 1400 0 0 {name=l230 lab=DT2B}
C {lab_pin.sym} 500 1430 0 0 {name=l231 lab=PO}
C {lab_pin.sym} 500 1400 0 0 {name=l232 lab=VDDD}
T {DT2 switch in the drain} 440 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=MDP l=1u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l233 lab=VDDD}
C {lab_pin.sym} 700 1400 0 0 {name=l234 lab=NP}
C {lab_pin.sym} 740 1430 0 0 {name=l235 lab=NP}
C {lab_pin.sym} 740 1400 0 0 {name=l236 lab=VDDD}
T {mirror diode, 5 units} 680 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1400 0 0 {name=MDP3 l=1u w=1.97u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l237 lab=VDDD}
C {lab_pin.sym} 940 1400 0 0 {name=l238 lab=NP}
C {lab_pin.sym} 980 1430 0 0 {name=l239 lab=P3}
C {lab_pin.sym} 980 1400 0 0 {name=l240 lab=VDDD}
T {cut off by DT3, x1.75} 920 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l241 lab=P3}
C {lab_pin.sym} 1180 1400 0 0 {name=l242 lab=DT3}
C {lab_pin.sym} 1220 1430 0 0 {name=l243 lab=NP}
C {lab_pin.sym} 1220 1400 0 0 {name=l244 lab=VDDD}
T {DT3 switch in the drain} 1160 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1400 0 0 {name=MNO l=2u w=0.5u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 0 {name=l245 lab=NP}
C {lab_pin.sym} 1420 1400 0 0 {name=l246 lab=ND}
C {lab_pin.sym} 1460 1430 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1460 1400 0 0 {name=l248 lab=VSS}
T {reference out, 13 units, L 2u} 1400 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1400 0 0 {name=MNO0 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 0 {name=l249 lab=N0}
C {lab_pin.sym} 1660 1400 0 0 {name=l250 lab=ND}
C {lab_pin.sym} 1700 1430 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 1700 1400 0 0 {name=l252 lab=VSS}
T {DT0 part, x1.073} 1640 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l253 lab=NP}
C {lab_pin.sym} -20 1600 0 0 {name=l254 lab=DT0}
C {lab_pin.sym} 20 1630 0 0 {name=l255 lab=N0}
C {lab_pin.sym} 20 1600 0 0 {name=l256 lab=VSS}
T {DT0 switch in the drain} -40 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1600 0 0 {name=MNDI l=2u w=0.5u ng=1 m=19 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1570 0 0 {name=l257 lab=ND}
C {lab_pin.sym} 220 1600 0 0 {name=l258 lab=ND}
C {lab_pin.sym} 260 1630 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 260 1600 0 0 {name=l260 lab=VSS}
T {reference diode, 19 units} 200 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1600 0 0 {name=MNDI1 l=2u w=0.541u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1570 0 0 {name=l261 lab=N1}
C {lab_pin.sym} 460 1600 0 0 {name=l262 lab=ND}
C {lab_pin.sym} 500 1630 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 500 1600 0 0 {name=l264 lab=VSS}
T {cut off by DT1, x1.15} 440 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l265 lab=ND}
C {lab_pin.sym} 700 1600 0 0 {name=l266 lab=DT1B}
C {lab_pin.sym} 740 1630 0 0 {name=l267 lab=N1}
C {lab_pin.sym} 740 1600 0 0 {name=l268 lab=VSS}
T {DT1 switch in the drain} 680 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1600 0 0 {name=MRF l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 0 {name=l269 lab=VDDD}
C {lab_pin.sym} 940 1600 0 0 {name=l270 lab=VBP}
C {lab_pin.sym} 980 1630 0 0 {name=l271 lab=ND}
C {lab_pin.sym} 980 1600 0 0 {name=l272 lab=VDDD}
T {IREF unit from VBP, 10 uA} 920 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MPT1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l273 lab=VDDD}
C {lab_pin.sym} 1180 1600 0 0 {name=l274 lab=DT1}
C {lab_pin.sym} 1220 1630 0 0 {name=l275 lab=DT1B}
C {lab_pin.sym} 1220 1600 0 0 {name=l276 lab=VDDD}
T {DT1 inverter, minimum} 1160 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1600 0 0 {name=MNT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 0 {name=l277 lab=DT1B}
C {lab_pin.sym} 1420 1600 0 0 {name=l278 lab=DT1}
C {lab_pin.sym} 1460 1630 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1460 1600 0 0 {name=l280 lab=VSS}
T {DT1 inverter} 1400 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1600 0 0 {name=MPT2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 0 {name=l281 lab=VDDD}
C {lab_pin.sym} 1660 1600 0 0 {name=l282 lab=DT2}
C {lab_pin.sym} 1700 1630 0 0 {name=l283 lab=DT2B}
C {lab_pin.sym} 1700 1600 0 0 {name=l284 lab=VDDD}
T {DT2 inverter, minimum} 1640 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l285 lab=DT2B}
C {lab_pin.sym} -20 1800 0 0 {name=l286 lab=DT2}
C {lab_pin.sym} 20 1830 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l288 lab=VSS}
T {DT2 inverter} -40 1860 0 0 0.2 0.2 {}
