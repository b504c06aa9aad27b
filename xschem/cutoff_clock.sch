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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP10 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=1_s0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
T {D2S: one latch per edge, so falling edges make no pulse. Strong: each output drives two W 4u switches} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MP11 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP20 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=VDDD}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=RP}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=2_s0}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP21 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP30 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=VDDD}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=RST}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=3_s0}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MP31 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MP40 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l49 lab=VDDD}
C {lab_pin.sym} 940 200 0 0 {name=l50 lab=RN}
C {lab_pin.sym} 980 230 0 0 {name=l51 lab=4_s0}
C {lab_pin.sym} 980 200 0 0 {name=l52 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP41 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPA1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=T}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=QPB}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=MA}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDDD}
T {to Y from RP until RN: window abs(Tres) plus one gate, a fixed offset. The current is steered, never stopped, so the stacks stay in saturation} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=MPA2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l69 lab=MA}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=QN}
C {lab_pin.sym} 260 430 0 0 {name=l71 lab=Y}
C {lab_pin.sym} 260 400 0 0 {name=l72 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=MPB1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l73 lab=T}
C {lab_pin.sym} 460 400 0 0 {name=l74 lab=QNB}
C {lab_pin.sym} 500 430 0 0 {name=l75 lab=MB}
C {lab_pin.sym} 500 400 0 0 {name=l76 lab=VDDD}
T {to Y from RN until RP} 520 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MPB2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l77 lab=MB}
C {lab_pin.sym} 700 400 0 0 {name=l78 lab=QP}
C {lab_pin.sym} 740 430 0 0 {name=l79 lab=Y}
C {lab_pin.sym} 740 400 0 0 {name=l80 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MPC1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l81 lab=T}
C {lab_pin.sym} 940 400 0 0 {name=l82 lab=QP}
C {lab_pin.sym} 980 430 0 0 {name=l83 lab=MC}
C {lab_pin.sym} 980 400 0 0 {name=l84 lab=VDDD}
T {dump while both latches are clear} 1000 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPC2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l85 lab=MC}
C {lab_pin.sym} 1180 400 0 0 {name=l86 lab=QN}
C {lab_pin.sym} 1220 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l88 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MPK1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l89 lab=T}
C {lab_pin.sym} 1420 400 0 0 {name=l90 lab=QPB}
C {lab_pin.sym} 1460 430 0 0 {name=l91 lab=MK}
C {lab_pin.sym} 1460 400 0 0 {name=l92 lab=VDDD}
T {dump once both are set} 1480 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=MPK2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l93 lab=MK}
C {lab_pin.sym} 1660 400 0 0 {name=l94 lab=QNB}
C {lab_pin.sym} 1700 430 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1700 400 0 0 {name=l96 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=VDDD}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=DT0}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=DT0B}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VDDD}
T {trim bits are static} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=MND0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l101 lab=DT0B}
C {lab_pin.sym} 220 600 0 0 {name=l102 lab=DT0}
C {lab_pin.sym} 260 630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 260 600 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l105 lab=VDDD}
C {lab_pin.sym} 460 600 0 0 {name=l106 lab=DT1}
C {lab_pin.sym} 500 630 0 0 {name=l107 lab=DT1B}
C {lab_pin.sym} 500 600 0 0 {name=l108 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l109 lab=DT1B}
C {lab_pin.sym} 700 600 0 0 {name=l110 lab=DT1}
C {lab_pin.sym} 740 630 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l113 lab=VDDD}
C {lab_pin.sym} 940 600 0 0 {name=l114 lab=DT2}
C {lab_pin.sym} 980 630 0 0 {name=l115 lab=DT2B}
C {lab_pin.sym} 980 600 0 0 {name=l116 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l117 lab=DT2B}
C {lab_pin.sym} 1180 600 0 0 {name=l118 lab=DT2}
C {lab_pin.sym} 1220 630 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MPD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l121 lab=VDDD}
C {lab_pin.sym} 1420 600 0 0 {name=l122 lab=DT3}
C {lab_pin.sym} 1460 630 0 0 {name=l123 lab=DT3B}
C {lab_pin.sym} 1460 600 0 0 {name=l124 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MND3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l125 lab=DT3B}
C {lab_pin.sym} 1660 600 0 0 {name=l126 lab=DT3}
C {lab_pin.sym} 1700 630 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1700 600 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPE0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=VDDD}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=RITC_EN}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=E_s0}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=VDDD}
T {RITC_EN low clamps Y until START, so X still takes Y's reset level and tnom is unchanged} 40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 800 0 0 {name=MPE1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l133 lab=E_s0}
C {lab_pin.sym} 220 800 0 0 {name=l134 lab=START}
C {lab_pin.sym} 260 830 0 0 {name=l135 lab=CLAMP}
C {lab_pin.sym} 260 800 0 0 {name=l136 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=MNE0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l137 lab=CLAMP}
C {lab_pin.sym} 460 800 0 0 {name=l138 lab=RITC_EN}
C {lab_pin.sym} 500 830 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 500 800 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MNE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l141 lab=CLAMP}
C {lab_pin.sym} 700 800 0 0 {name=l142 lab=START}
C {lab_pin.sym} 740 830 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 740 800 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=MPS l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l145 lab=VDDD}
C {lab_pin.sym} 940 800 0 0 {name=l146 lab=START}
C {lab_pin.sym} 980 830 0 0 {name=l147 lab=STARTB}
C {lab_pin.sym} 980 800 0 0 {name=l148 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l149 lab=STARTB}
C {lab_pin.sym} 1180 800 0 0 {name=l150 lab=START}
C {lab_pin.sym} 1220 830 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MPF0 l=1u w=4u ng=1 m=13 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l153 lab=VDDD}
C {lab_pin.sym} 1420 800 0 0 {name=l154 lab=VBP}
C {lab_pin.sym} 1460 830 0 0 {name=l155 lab=T}
C {lab_pin.sym} 1460 800 0 0 {name=l156 lab=VDDD}
T {13 VBP units fixed: with the binary DAC the steps stay under 8%} 1480 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 800 0 0 {name=MPB00 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l157 lab=VDDD}
C {lab_pin.sym} 1660 800 0 0 {name=l158 lab=VBP}
C {lab_pin.sym} 1700 830 0 0 {name=l159 lab=DB0}
C {lab_pin.sym} 1700 800 0 0 {name=l160 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPW0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=DB0}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=DT0B}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=T}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=VDDD}
T {DAC switch} 40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1000 0 0 {name=MPB10 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l165 lab=VDDD}
C {lab_pin.sym} 220 1000 0 0 {name=l166 lab=VBP}
C {lab_pin.sym} 260 1030 0 0 {name=l167 lab=DB1}
C {lab_pin.sym} 260 1000 0 0 {name=l168 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1000 0 0 {name=MPW1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l169 lab=DB1}
C {lab_pin.sym} 460 1000 0 0 {name=l170 lab=DT1B}
C {lab_pin.sym} 500 1030 0 0 {name=l171 lab=T}
C {lab_pin.sym} 500 1000 0 0 {name=l172 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MPB20 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l173 lab=VDDD}
C {lab_pin.sym} 700 1000 0 0 {name=l174 lab=VBP}
C {lab_pin.sym} 740 1030 0 0 {name=l175 lab=DB2}
C {lab_pin.sym} 740 1000 0 0 {name=l176 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MPW2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l177 lab=DB2}
C {lab_pin.sym} 940 1000 0 0 {name=l178 lab=DT2B}
C {lab_pin.sym} 980 1030 0 0 {name=l179 lab=T}
C {lab_pin.sym} 980 1000 0 0 {name=l180 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPB30 l=1u w=4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l181 lab=VDDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l182 lab=VBP}
C {lab_pin.sym} 1220 1030 0 0 {name=l183 lab=DB3}
C {lab_pin.sym} 1220 1000 0 0 {name=l184 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=MPW3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l185 lab=DB3}
C {lab_pin.sym} 1420 1000 0 0 {name=l186 lab=DT3B}
C {lab_pin.sym} 1460 1030 0 0 {name=l187 lab=T}
C {lab_pin.sym} 1460 1000 0 0 {name=l188 lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 1680 1000 0 0 {name=CQ model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 970 0 0 {name=l189 lab=Y}
C {lab_pin.sym} 1680 1030 0 0 {name=l190 lab=VSS}
T {holds the TVC charge until START} 1720 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l191 lab=Y}
C {lab_pin.sym} -20 1200 0 0 {name=l192 lab=RST}
C {lab_pin.sym} 20 1230 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1200 0 0 {name=MNZ l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l195 lab=Y}
C {lab_pin.sym} 220 1200 0 0 {name=l196 lab=CLAMP}
C {lab_pin.sym} 260 1230 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 260 1200 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1200 0 0 {name=MPX l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l199 lab=VDDD}
C {lab_pin.sym} 460 1200 0 0 {name=l200 lab=START}
C {lab_pin.sym} 500 1230 0 0 {name=l201 lab=X}
C {lab_pin.sym} 500 1200 0 0 {name=l202 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MPSH l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l203 lab=X}
C {lab_pin.sym} 700 1200 0 0 {name=l204 lab=STARTB}
C {lab_pin.sym} 740 1230 0 0 {name=l205 lab=Y}
C {lab_pin.sym} 740 1200 0 0 {name=l206 lab=VDDD}
T {shares the TVC charge onto X at START} 760 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1200 0 0 {name=CX model=cap_cmim w=21.7e-6 l=21.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1170 0 0 {name=l207 lab=X}
C {lab_pin.sym} 960 1230 0 0 {name=l208 lab=VSS}
T {with the VTC2 current sets tnom = 1 ns} 1000 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNV1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l209 lab=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l210 lab=START}
C {lab_pin.sym} 1220 1230 0 0 {name=l211 lab=V2}
C {lab_pin.sym} 1220 1200 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=MNV2 l=1u w=2u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 0 {name=l213 lab=V2}
C {lab_pin.sym} 1420 1200 0 0 {name=l214 lab=VBN}
C {lab_pin.sym} 1460 1230 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1460 1200 0 0 {name=l216 lab=VSS}
T {40 VBN units: fixed VTC2 current} 1480 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=MPXI l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l217 lab=VDDD}
C {lab_pin.sym} 1660 1200 0 0 {name=l218 lab=X}
C {lab_pin.sym} 1700 1230 0 0 {name=l219 lab=XB}
C {lab_pin.sym} 1700 1200 0 0 {name=l220 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNXI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l221 lab=XB}
C {lab_pin.sym} -20 1400 0 0 {name=l222 lab=X}
C {lab_pin.sym} 20 1430 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1400 0 0 {name=MPO0 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1370 0 0 {name=l225 lab=VDDD}
C {lab_pin.sym} 220 1400 0 0 {name=l226 lab=STARTB}
C {lab_pin.sym} 260 1430 0 0 {name=l227 lab=O_s0}
C {lab_pin.sym} 260 1400 0 0 {name=l228 lab=VDDD}
T {INTEG from START until X crosses the inverter threshold} 280 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1400 0 0 {name=MPO1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=l229 lab=O_s0}
C {lab_pin.sym} 460 1400 0 0 {name=l230 lab=XB}
C {lab_pin.sym} 500 1430 0 0 {name=l231 lab=INTEG}
C {lab_pin.sym} 500 1400 0 0 {name=l232 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1400 0 0 {name=MNO0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l233 lab=INTEG}
C {lab_pin.sym} 700 1400 0 0 {name=l234 lab=STARTB}
C {lab_pin.sym} 740 1430 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 740 1400 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=MNO1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l237 lab=INTEG}
C {lab_pin.sym} 940 1400 0 0 {name=l238 lab=XB}
C {lab_pin.sym} 980 1430 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 980 1400 0 0 {name=l240 lab=VSS}
