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
C {opin.sym} -400 -180 0 0 {name=p_INTEG lab=INTEG}
C {iopin.sym} -400 -160 0 0 {name=p_VDDD lab=VDDD}
C {iopin.sym} -400 -140 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP10 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=1_s0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
T {D2S: one latch per edge, so the falling edges make no pulse} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MP11 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=1_s0}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=QPB}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=QP}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=QP}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=QP}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=QPB}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP20 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=VDDD}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=RP}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=2_s0}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP21 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=2_s0}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=QP}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=QPB}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN20 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=QPB}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=RP}
C {lab_pin.sym} 1460 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN21 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=QPB}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=QP}
C {lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP30 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=VDDD}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=3_s0}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MP31 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l37 lab=3_s0}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=QNB}
C {lab_pin.sym} 260 230 0 0 {name=l39 lab=QN}
C {lab_pin.sym} 260 200 0 0 {name=l40 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 200 0 0 {name=MN30 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l41 lab=QN}
C {lab_pin.sym} 460 200 0 0 {name=l42 lab=RST}
C {lab_pin.sym} 500 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 500 200 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MN31 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l45 lab=QN}
C {lab_pin.sym} 700 200 0 0 {name=l46 lab=QNB}
C {lab_pin.sym} 740 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 740 200 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MP40 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l49 lab=VDDD}
C {lab_pin.sym} 940 200 0 0 {name=l50 lab=RN}
C {lab_pin.sym} 980 230 0 0 {name=l51 lab=4_s0}
C {lab_pin.sym} 980 200 0 0 {name=l52 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP41 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=4_s0}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=QN}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=QNB}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MN40 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l57 lab=QNB}
C {lab_pin.sym} 1420 200 0 0 {name=l58 lab=RN}
C {lab_pin.sym} 1460 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1460 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MN41 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l61 lab=QNB}
C {lab_pin.sym} 1660 200 0 0 {name=l62 lab=QN}
C {lab_pin.sym} 1700 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1700 200 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPF1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=VDDD}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=QP}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=QPI}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=MNF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l69 lab=QPI}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=QP}
C {lab_pin.sym} 260 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 260 400 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=MPF2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l73 lab=VDDD}
C {lab_pin.sym} 460 400 0 0 {name=l74 lab=QPI}
C {lab_pin.sym} 500 430 0 0 {name=l75 lab=OFFP}
C {lab_pin.sym} 500 400 0 0 {name=l76 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MNF2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l77 lab=OFFP}
C {lab_pin.sym} 700 400 0 0 {name=l78 lab=QPI}
C {lab_pin.sym} 740 430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 740 400 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MPF3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l81 lab=VDDD}
C {lab_pin.sym} 940 400 0 0 {name=l82 lab=QN}
C {lab_pin.sym} 980 430 0 0 {name=l83 lab=QNI}
C {lab_pin.sym} 980 400 0 0 {name=l84 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNF3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l85 lab=QNI}
C {lab_pin.sym} 1180 400 0 0 {name=l86 lab=QN}
C {lab_pin.sym} 1220 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MPF4 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l89 lab=VDDD}
C {lab_pin.sym} 1420 400 0 0 {name=l90 lab=QNI}
C {lab_pin.sym} 1460 430 0 0 {name=l91 lab=OFFN}
C {lab_pin.sym} 1460 400 0 0 {name=l92 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MNF4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l93 lab=OFFN}
C {lab_pin.sym} 1660 400 0 0 {name=l94 lab=QNI}
C {lab_pin.sym} 1700 430 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1700 400 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPDP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=VDDD}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=QPB}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=QPD0}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VDDD}
T {turn-on edge: falls when the turn-off edge rises, so the window is abs(Tres) without offset} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=MNDP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l101 lab=QPD0}
C {lab_pin.sym} 220 600 0 0 {name=l102 lab=QPB}
C {lab_pin.sym} 260 630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 260 600 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=MPDP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l105 lab=VDDD}
C {lab_pin.sym} 460 600 0 0 {name=l106 lab=QPD0}
C {lab_pin.sym} 500 630 0 0 {name=l107 lab=QPD1}
C {lab_pin.sym} 500 600 0 0 {name=l108 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MNDP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l109 lab=QPD1}
C {lab_pin.sym} 700 600 0 0 {name=l110 lab=QPD0}
C {lab_pin.sym} 740 630 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MPDP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l113 lab=VDDD}
C {lab_pin.sym} 940 600 0 0 {name=l114 lab=QPD1}
C {lab_pin.sym} 980 630 0 0 {name=l115 lab=QPD2}
C {lab_pin.sym} 980 600 0 0 {name=l116 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNDP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l117 lab=QPD2}
C {lab_pin.sym} 1180 600 0 0 {name=l118 lab=QPD1}
C {lab_pin.sym} 1220 630 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MPDP3 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l121 lab=VDDD}
C {lab_pin.sym} 1420 600 0 0 {name=l122 lab=QPD2}
C {lab_pin.sym} 1460 630 0 0 {name=l123 lab=ONP}
C {lab_pin.sym} 1460 600 0 0 {name=l124 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MNDP3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l125 lab=ONP}
C {lab_pin.sym} 1660 600 0 0 {name=l126 lab=QPD2}
C {lab_pin.sym} 1700 630 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1700 600 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPDN0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=VDDD}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=QNB}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=QND0}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 800 0 0 {name=MNDN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l133 lab=QND0}
C {lab_pin.sym} 220 800 0 0 {name=l134 lab=QNB}
C {lab_pin.sym} 260 830 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 260 800 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 800 0 0 {name=MPDN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l137 lab=VDDD}
C {lab_pin.sym} 460 800 0 0 {name=l138 lab=QND0}
C {lab_pin.sym} 500 830 0 0 {name=l139 lab=QND1}
C {lab_pin.sym} 500 800 0 0 {name=l140 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MNDN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l141 lab=QND1}
C {lab_pin.sym} 700 800 0 0 {name=l142 lab=QND0}
C {lab_pin.sym} 740 830 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 740 800 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MPDN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l145 lab=VDDD}
C {lab_pin.sym} 940 800 0 0 {name=l146 lab=QND1}
C {lab_pin.sym} 980 830 0 0 {name=l147 lab=QND2}
C {lab_pin.sym} 980 800 0 0 {name=l148 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNDN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l149 lab=QND2}
C {lab_pin.sym} 1180 800 0 0 {name=l150 lab=QND1}
C {lab_pin.sym} 1220 830 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MPDN3 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l153 lab=VDDD}
C {lab_pin.sym} 1420 800 0 0 {name=l154 lab=QND2}
C {lab_pin.sym} 1460 830 0 0 {name=l155 lab=ONN}
C {lab_pin.sym} 1460 800 0 0 {name=l156 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=MNDN3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l157 lab=ONN}
C {lab_pin.sym} 1660 800 0 0 {name=l158 lab=QND2}
C {lab_pin.sym} 1700 830 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1700 800 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MSA1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=YS}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=OFFN}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=SA}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=VDDD}
T {to Y from RP until RN} 40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1000 0 0 {name=MSA2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l165 lab=SA}
C {lab_pin.sym} 220 1000 0 0 {name=l166 lab=ONP}
C {lab_pin.sym} 260 1030 0 0 {name=l167 lab=T}
C {lab_pin.sym} 260 1000 0 0 {name=l168 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1000 0 0 {name=MSB1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l169 lab=YS}
C {lab_pin.sym} 460 1000 0 0 {name=l170 lab=OFFP}
C {lab_pin.sym} 500 1030 0 0 {name=l171 lab=SB}
C {lab_pin.sym} 500 1000 0 0 {name=l172 lab=VDDD}
T {to Y from RN until RP} 520 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MSB2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l173 lab=SB}
C {lab_pin.sym} 700 1000 0 0 {name=l174 lab=ONN}
C {lab_pin.sym} 740 1030 0 0 {name=l175 lab=T}
C {lab_pin.sym} 740 1000 0 0 {name=l176 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MSC1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l177 lab=VD}
C {lab_pin.sym} 940 1000 0 0 {name=l178 lab=OFFP}
C {lab_pin.sym} 980 1030 0 0 {name=l179 lab=SC}
C {lab_pin.sym} 980 1000 0 0 {name=l180 lab=VDDD}
T {dump before the first edge} 1000 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MSC2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l181 lab=SC}
C {lab_pin.sym} 1180 1000 0 0 {name=l182 lab=OFFN}
C {lab_pin.sym} 1220 1030 0 0 {name=l183 lab=T}
C {lab_pin.sym} 1220 1000 0 0 {name=l184 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=MSK1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l185 lab=VD}
C {lab_pin.sym} 1420 1000 0 0 {name=l186 lab=ONP}
C {lab_pin.sym} 1460 1030 0 0 {name=l187 lab=SK}
C {lab_pin.sym} 1460 1000 0 0 {name=l188 lab=VDDD}
T {dump after the second edge} 1480 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1000 0 0 {name=MSK2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l189 lab=SK}
C {lab_pin.sym} 1660 1000 0 0 {name=l190 lab=ONN}
C {lab_pin.sym} 1700 1030 0 0 {name=l191 lab=T}
C {lab_pin.sym} 1700 1000 0 0 {name=l192 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MDA l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=YS}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=ONP}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=YS}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=VDDD}
T {dummies: their falling gates cancel the charge that the rising gates of MSA1 and MSB1 put on YS} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1200 0 0 {name=MDB l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l197 lab=YS}
C {lab_pin.sym} 220 1200 0 0 {name=l198 lab=ONN}
C {lab_pin.sym} 260 1230 0 0 {name=l199 lab=YS}
C {lab_pin.sym} 260 1200 0 0 {name=l200 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1200 0 0 {name=MYE l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l201 lab=Y}
C {lab_pin.sym} 460 1200 0 0 {name=l202 lab=RITC_ENB}
C {lab_pin.sym} 500 1230 0 0 {name=l203 lab=YS}
C {lab_pin.sym} 500 1200 0 0 {name=l204 lab=VDDD}
T {RITC_EN low sends the window to VDDD, so the current and its kick on VBN do not depend on the mode} 520 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MYD l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l205 lab=VDDD}
C {lab_pin.sym} 700 1200 0 0 {name=l206 lab=RITC_EN}
C {lab_pin.sym} 740 1230 0 0 {name=l207 lab=YS}
C {lab_pin.sym} 740 1200 0 0 {name=l208 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MVD l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l209 lab=VDDD}
C {lab_pin.sym} 940 1200 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 980 1230 0 0 {name=l211 lab=VD}
C {lab_pin.sym} 980 1200 0 0 {name=l212 lab=VDDD}
T {always on: the dumps see the same drop as the window path} 1000 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNF l=1u w=2u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l213 lab=T}
C {lab_pin.sym} 1180 1200 0 0 {name=l214 lab=VBN}
C {lab_pin.sym} 1220 1230 0 0 {name=l215 lab=SF}
C {lab_pin.sym} 1220 1200 0 0 {name=l216 lab=VSS}
T {13 VBN units fixed: steps of the binary trim stay under 8%} 1240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=MWF l=0.13u w=1.0u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 0 {name=l217 lab=SF}
C {lab_pin.sym} 1420 1200 0 0 {name=l218 lab=VDDD}
C {lab_pin.sym} 1460 1230 0 0 {name=l219 lab=E}
C {lab_pin.sym} 1460 1200 0 0 {name=l220 lab=VSS}
T {always on: same drop as the trim switches} 1480 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=MNT0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l221 lab=T}
C {lab_pin.sym} 1660 1200 0 0 {name=l222 lab=VBN}
C {lab_pin.sym} 1700 1230 0 0 {name=l223 lab=ST0}
C {lab_pin.sym} 1700 1200 0 0 {name=l224 lab=VSS}
T {binary trim units} 1720 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MWT0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=ST0}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=DT0}
C {lab_pin.sym} 20 1430 0 0 {name=l227 lab=E}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1400 0 0 {name=MNT1 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1370 0 0 {name=l229 lab=T}
C {lab_pin.sym} 220 1400 0 0 {name=l230 lab=VBN}
C {lab_pin.sym} 260 1430 0 0 {name=l231 lab=ST1}
C {lab_pin.sym} 260 1400 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1400 0 0 {name=MWT1 l=0.13u w=1.0u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=l233 lab=ST1}
C {lab_pin.sym} 460 1400 0 0 {name=l234 lab=DT1}
C {lab_pin.sym} 500 1430 0 0 {name=l235 lab=E}
C {lab_pin.sym} 500 1400 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1400 0 0 {name=MNT2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l237 lab=T}
C {lab_pin.sym} 700 1400 0 0 {name=l238 lab=VBN}
C {lab_pin.sym} 740 1430 0 0 {name=l239 lab=ST2}
C {lab_pin.sym} 740 1400 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=MWT2 l=0.13u w=1.0u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l241 lab=ST2}
C {lab_pin.sym} 940 1400 0 0 {name=l242 lab=DT2}
C {lab_pin.sym} 980 1430 0 0 {name=l243 lab=E}
C {lab_pin.sym} 980 1400 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MNT3 l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l245 lab=T}
C {lab_pin.sym} 1180 1400 0 0 {name=l246 lab=VBN}
C {lab_pin.sym} 1220 1430 0 0 {name=l247 lab=ST3}
C {lab_pin.sym} 1220 1400 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1400 0 0 {name=MWT3 l=0.13u w=1.0u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 0 {name=l249 lab=ST3}
C {lab_pin.sym} 1420 1400 0 0 {name=l250 lab=DT3}
C {lab_pin.sym} 1460 1430 0 0 {name=l251 lab=E}
C {lab_pin.sym} 1460 1400 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1400 0 0 {name=MPEB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 0 {name=l253 lab=VDDD}
C {lab_pin.sym} 1660 1400 0 0 {name=l254 lab=RITC_EN}
C {lab_pin.sym} 1700 1430 0 0 {name=l255 lab=RITC_ENB}
C {lab_pin.sym} 1700 1400 0 0 {name=l256 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNEB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l257 lab=RITC_ENB}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=RITC_EN}
C {lab_pin.sym} 20 1630 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1600 0 0 {name=MPEN0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1570 0 0 {name=l261 lab=VDDD}
C {lab_pin.sym} 220 1600 0 0 {name=l262 lab=RST}
C {lab_pin.sym} 260 1630 0 0 {name=l263 lab=EN_s0}
C {lab_pin.sym} 260 1600 0 0 {name=l264 lab=VDDD}
T {current flows from CLK rise until START only} 280 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1600 0 0 {name=MPEN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1570 0 0 {name=l265 lab=EN_s0}
C {lab_pin.sym} 460 1600 0 0 {name=l266 lab=START}
C {lab_pin.sym} 500 1630 0 0 {name=l267 lab=EN}
C {lab_pin.sym} 500 1600 0 0 {name=l268 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MNEN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l269 lab=EN}
C {lab_pin.sym} 700 1600 0 0 {name=l270 lab=RST}
C {lab_pin.sym} 740 1630 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 740 1600 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=MNEN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 0 {name=l273 lab=EN}
C {lab_pin.sym} 940 1600 0 0 {name=l274 lab=START}
C {lab_pin.sym} 980 1630 0 0 {name=l275 lab=VSS}
C {lab_pin.sym} 980 1600 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MEN l=0.13u w=1.0u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l277 lab=E}
C {lab_pin.sym} 1180 1600 0 0 {name=l278 lab=EN}
C {lab_pin.sym} 1220 1630 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1220 1600 0 0 {name=l280 lab=VSS}
T {carries the whole TVC current} 1240 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1600 0 0 {name=MPRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 0 {name=l281 lab=VDDD}
C {lab_pin.sym} 1420 1600 0 0 {name=l282 lab=RST}
C {lab_pin.sym} 1460 1630 0 0 {name=l283 lab=RSTB}
C {lab_pin.sym} 1460 1600 0 0 {name=l284 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1600 0 0 {name=MNRB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 0 {name=l285 lab=RSTB}
C {lab_pin.sym} 1660 1600 0 0 {name=l286 lab=RST}
C {lab_pin.sym} 1700 1630 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 1700 1600 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPY l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l289 lab=VDDD}
C {lab_pin.sym} -20 1800 0 0 {name=l290 lab=RSTB}
C {lab_pin.sym} 20 1830 0 0 {name=l291 lab=Y}
C {lab_pin.sym} 20 1800 0 0 {name=l292 lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 240 1800 0 0 {name=CY model=cap_cmim w=14.7e-6 l=14.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1770 0 0 {name=l293 lab=Y}
C {lab_pin.sym} 240 1830 0 0 {name=l294 lab=VSS}
T {with CC sets the ratio: X moves by the Y step times CC/(CC + CY)} 280 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 1800 0 0 {name=CC model=cap_cmim w=8.95e-6 l=8.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1770 0 0 {name=l295 lab=Y}
C {lab_pin.sym} 480 1830 0 0 {name=l296 lab=X}
T {couples the TVC step onto X} 520 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1800 0 0 {name=MNX l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1770 0 0 {name=l297 lab=X}
C {lab_pin.sym} 700 1800 0 0 {name=l298 lab=RST}
C {lab_pin.sym} 740 1830 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 740 1800 0 0 {name=l300 lab=VSS}
T {L 0.5u: X sits a little below VSS until START, keep the leakage low} 760 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1800 0 0 {name=MPR l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1770 0 0 {name=l301 lab=VDDD}
C {lab_pin.sym} 940 1800 0 0 {name=l302 lab=VBP}
C {lab_pin.sym} 980 1830 0 0 {name=l303 lab=R}
C {lab_pin.sym} 980 1800 0 0 {name=l304 lab=VDDD}
T {4 VBP units: ramp current, with CC and CY sets tnom near 1.1 ns in the stage} 1000 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPRS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l305 lab=R}
C {lab_pin.sym} 1180 1800 0 0 {name=l306 lab=STARTB}
C {lab_pin.sym} 1220 1830 0 0 {name=l307 lab=X}
C {lab_pin.sym} 1220 1800 0 0 {name=l308 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1800 0 0 {name=MPSB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 0 {name=l309 lab=VDDD}
C {lab_pin.sym} 1420 1800 0 0 {name=l310 lab=START}
C {lab_pin.sym} 1460 1830 0 0 {name=l311 lab=STARTB}
C {lab_pin.sym} 1460 1800 0 0 {name=l312 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1800 0 0 {name=MNSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 0 {name=l313 lab=STARTB}
C {lab_pin.sym} 1660 1800 0 0 {name=l314 lab=START}
C {lab_pin.sym} 1700 1830 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 1700 1800 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l317 lab=VDDD}
C {lab_pin.sym} -20 2000 0 0 {name=l318 lab=X}
C {lab_pin.sym} 20 2030 0 0 {name=l319 lab=XB}
C {lab_pin.sym} 20 2000 0 0 {name=l320 lab=VDDD}
T {threshold of the ramp} 40 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2000 0 0 {name=MNXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1970 0 0 {name=l321 lab=XB}
C {lab_pin.sym} 220 2000 0 0 {name=l322 lab=X}
C {lab_pin.sym} 260 2030 0 0 {name=l323 lab=VSS}
C {lab_pin.sym} 260 2000 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2000 0 0 {name=MPXX l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1970 0 0 {name=l325 lab=VDDD}
C {lab_pin.sym} 460 2000 0 0 {name=l326 lab=XB}
C {lab_pin.sym} 500 2030 0 0 {name=l327 lab=XX}
C {lab_pin.sym} 500 2000 0 0 {name=l328 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2000 0 0 {name=MNXX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1970 0 0 {name=l329 lab=XX}
C {lab_pin.sym} 700 2000 0 0 {name=l330 lab=XB}
C {lab_pin.sym} 740 2030 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 740 2000 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2000 0 0 {name=MPO0 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1970 0 0 {name=l333 lab=VDDD}
C {lab_pin.sym} 940 2000 0 0 {name=l334 lab=STARTB}
C {lab_pin.sym} 980 2030 0 0 {name=l335 lab=O_s0}
C {lab_pin.sym} 980 2000 0 0 {name=l336 lab=VDDD}
T {INTEG from START until X crosses the threshold} 1000 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MPO1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l337 lab=O_s0}
C {lab_pin.sym} 1180 2000 0 0 {name=l338 lab=XX}
C {lab_pin.sym} 1220 2030 0 0 {name=l339 lab=INTEG}
C {lab_pin.sym} 1220 2000 0 0 {name=l340 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2000 0 0 {name=MNO0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 0 {name=l341 lab=INTEG}
C {lab_pin.sym} 1420 2000 0 0 {name=l342 lab=STARTB}
C {lab_pin.sym} 1460 2030 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 1460 2000 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2000 0 0 {name=MNO1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1970 0 0 {name=l345 lab=INTEG}
C {lab_pin.sym} 1660 2000 0 0 {name=l346 lab=XX}
C {lab_pin.sym} 1700 2030 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 1700 2000 0 0 {name=l348 lab=VSS}
