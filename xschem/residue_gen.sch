v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_P0 lab=P0}
C {ipin.sym} -400 -380 0 0 {name=p_P1 lab=P1}
C {ipin.sym} -400 -360 0 0 {name=p_P2 lab=P2}
C {ipin.sym} -400 -340 0 0 {name=p_P3 lab=P3}
C {ipin.sym} -400 -320 0 0 {name=p_N0 lab=N0}
C {ipin.sym} -400 -300 0 0 {name=p_N1 lab=N1}
C {ipin.sym} -400 -280 0 0 {name=p_N2 lab=N2}
C {ipin.sym} -400 -260 0 0 {name=p_N3 lab=N3}
C {ipin.sym} -400 -240 0 0 {name=p_TH0 lab=TH0}
C {ipin.sym} -400 -220 0 0 {name=p_TH1 lab=TH1}
C {ipin.sym} -400 -200 0 0 {name=p_TH2 lab=TH2}
C {ipin.sym} -400 -180 0 0 {name=p_TH3 lab=TH3}
C {ipin.sym} -400 -160 0 0 {name=p_TH4 lab=TH4}
C {ipin.sym} -400 -140 0 0 {name=p_TH5 lab=TH5}
C {ipin.sym} -400 -120 0 0 {name=p_VBN lab=VBN}
C {ipin.sym} -400 -100 0 0 {name=p_VBP lab=VBP}
C {opin.sym} -400 -80 0 0 {name=p_RP lab=RP}
C {opin.sym} -400 -60 0 0 {name=p_RN lab=RN}
C {iopin.sym} -400 -40 0 0 {name=p_VDDD lab=VDDD}
C {iopin.sym} -400 -20 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPP41 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=P3}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=P4A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
T {delay_cell copies continue the chain: Td = 4 Tu, alike on both sides} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNP41 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=P4A}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=P3}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=P4T}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MNP42 l=1u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=P4T}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPP43 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=VDDD}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=P4A}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=PD0}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNP43 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=PD0}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=P4A}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPP51 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=VDDD}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=PD0}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=P5A}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MNP51 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=P5A}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=PD0}
C {lab_pin.sym} 1460 30 0 0 {name=l27 lab=P5T}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNP52 l=1u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=P5T}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPP53 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=VDDD}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=P5A}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=PD1}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MNP53 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l37 lab=PD1}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=P5A}
C {lab_pin.sym} 260 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 260 200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MPP61 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l41 lab=VDDD}
C {lab_pin.sym} 460 200 0 0 {name=l42 lab=PD1}
C {lab_pin.sym} 500 230 0 0 {name=l43 lab=P6A}
C {lab_pin.sym} 500 200 0 0 {name=l44 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MNP61 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l45 lab=P6A}
C {lab_pin.sym} 700 200 0 0 {name=l46 lab=PD1}
C {lab_pin.sym} 740 230 0 0 {name=l47 lab=P6T}
C {lab_pin.sym} 740 200 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MNP62 l=1u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l49 lab=P6T}
C {lab_pin.sym} 940 200 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 980 230 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPP63 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=VDDD}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=P6A}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=PD2}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MNP63 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l57 lab=PD2}
C {lab_pin.sym} 1420 200 0 0 {name=l58 lab=P6A}
C {lab_pin.sym} 1460 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1460 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MPP71 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l61 lab=VDDD}
C {lab_pin.sym} 1660 200 0 0 {name=l62 lab=PD2}
C {lab_pin.sym} 1700 230 0 0 {name=l63 lab=P7A}
C {lab_pin.sym} 1700 200 0 0 {name=l64 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNP71 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=P7A}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=PD2}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=P7T}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=MNP72 l=1u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l69 lab=P7T}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 260 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 260 400 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=MPP73 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l73 lab=VDDD}
C {lab_pin.sym} 460 400 0 0 {name=l74 lab=P7A}
C {lab_pin.sym} 500 430 0 0 {name=l75 lab=PD3}
C {lab_pin.sym} 500 400 0 0 {name=l76 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MNP73 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l77 lab=PD3}
C {lab_pin.sym} 700 400 0 0 {name=l78 lab=P7A}
C {lab_pin.sym} 740 430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 740 400 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=MPN41 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=l81 lab=VDDD}
C {lab_pin.sym} 940 400 0 0 {name=l82 lab=N3}
C {lab_pin.sym} 980 430 0 0 {name=l83 lab=N4A}
C {lab_pin.sym} 980 400 0 0 {name=l84 lab=VDDD}
T {delay_cell copies continue the chain: Td = 4 Tu, alike on both sides} 1000 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNN41 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l85 lab=N4A}
C {lab_pin.sym} 1180 400 0 0 {name=l86 lab=N3}
C {lab_pin.sym} 1220 430 0 0 {name=l87 lab=N4T}
C {lab_pin.sym} 1220 400 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MNN42 l=1u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l89 lab=N4T}
C {lab_pin.sym} 1420 400 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 1460 430 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1460 400 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=MPN43 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l93 lab=VDDD}
C {lab_pin.sym} 1660 400 0 0 {name=l94 lab=N4A}
C {lab_pin.sym} 1700 430 0 0 {name=l95 lab=ND0}
C {lab_pin.sym} 1700 400 0 0 {name=l96 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNN43 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l97 lab=ND0}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=N4A}
C {lab_pin.sym} 20 630 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=MPN51 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l101 lab=VDDD}
C {lab_pin.sym} 220 600 0 0 {name=l102 lab=ND0}
C {lab_pin.sym} 260 630 0 0 {name=l103 lab=N5A}
C {lab_pin.sym} 260 600 0 0 {name=l104 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=MNN51 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l105 lab=N5A}
C {lab_pin.sym} 460 600 0 0 {name=l106 lab=ND0}
C {lab_pin.sym} 500 630 0 0 {name=l107 lab=N5T}
C {lab_pin.sym} 500 600 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MNN52 l=1u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l109 lab=N5T}
C {lab_pin.sym} 700 600 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 740 630 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MPN53 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l113 lab=VDDD}
C {lab_pin.sym} 940 600 0 0 {name=l114 lab=N5A}
C {lab_pin.sym} 980 630 0 0 {name=l115 lab=ND1}
C {lab_pin.sym} 980 600 0 0 {name=l116 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNN53 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l117 lab=ND1}
C {lab_pin.sym} 1180 600 0 0 {name=l118 lab=N5A}
C {lab_pin.sym} 1220 630 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MPN61 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=l121 lab=VDDD}
C {lab_pin.sym} 1420 600 0 0 {name=l122 lab=ND1}
C {lab_pin.sym} 1460 630 0 0 {name=l123 lab=N6A}
C {lab_pin.sym} 1460 600 0 0 {name=l124 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MNN61 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l125 lab=N6A}
C {lab_pin.sym} 1660 600 0 0 {name=l126 lab=ND1}
C {lab_pin.sym} 1700 630 0 0 {name=l127 lab=N6T}
C {lab_pin.sym} 1700 600 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNN62 l=1u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l129 lab=N6T}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=VBN}
C {lab_pin.sym} 20 830 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 800 0 0 {name=MPN63 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l133 lab=VDDD}
C {lab_pin.sym} 220 800 0 0 {name=l134 lab=N6A}
C {lab_pin.sym} 260 830 0 0 {name=l135 lab=ND2}
C {lab_pin.sym} 260 800 0 0 {name=l136 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=MNN63 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 0 {name=l137 lab=ND2}
C {lab_pin.sym} 460 800 0 0 {name=l138 lab=N6A}
C {lab_pin.sym} 500 830 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 500 800 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MPN71 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l141 lab=VDDD}
C {lab_pin.sym} 700 800 0 0 {name=l142 lab=ND2}
C {lab_pin.sym} 740 830 0 0 {name=l143 lab=N7A}
C {lab_pin.sym} 740 800 0 0 {name=l144 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MNN71 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l145 lab=N7A}
C {lab_pin.sym} 940 800 0 0 {name=l146 lab=ND2}
C {lab_pin.sym} 980 830 0 0 {name=l147 lab=N7T}
C {lab_pin.sym} 980 800 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNN72 l=1u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l149 lab=N7T}
C {lab_pin.sym} 1180 800 0 0 {name=l150 lab=VBN}
C {lab_pin.sym} 1220 830 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 800 0 0 {name=MPN73 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 770 0 0 {name=l153 lab=VDDD}
C {lab_pin.sym} 1420 800 0 0 {name=l154 lab=N7A}
C {lab_pin.sym} 1460 830 0 0 {name=l155 lab=ND3}
C {lab_pin.sym} 1460 800 0 0 {name=l156 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=MNN73 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l157 lab=ND3}
C {lab_pin.sym} 1660 800 0 0 {name=l158 lab=N7A}
C {lab_pin.sym} 1700 830 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1700 800 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPLP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 lab=VDDD}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=PD3}
C {lab_pin.sym} 20 1030 0 0 {name=l163 lab=VDDD}
C {lab_pin.sym} 20 1000 0 0 {name=l164 lab=VDDD}
T {dummy next-cell input: the last extension cell sees the load of the others} 40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1000 0 0 {name=MNLP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 970 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l166 lab=PD3}
C {lab_pin.sym} 260 1030 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 260 1000 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1000 0 0 {name=MPLN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 0 {name=l169 lab=VDDD}
C {lab_pin.sym} 460 1000 0 0 {name=l170 lab=ND3}
C {lab_pin.sym} 500 1030 0 0 {name=l171 lab=VDDD}
C {lab_pin.sym} 500 1000 0 0 {name=l172 lab=VDDD}
T {dummy next-cell input: the last extension cell sees the load of the others} 520 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MNLN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 700 1000 0 0 {name=l174 lab=ND3}
C {lab_pin.sym} 740 1030 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 740 1000 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=MPTB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 0 {name=l177 lab=VDDD}
C {lab_pin.sym} 940 1000 0 0 {name=l178 lab=TH0}
C {lab_pin.sym} 980 1030 0 0 {name=l179 lab=TH0B}
C {lab_pin.sym} 980 1000 0 0 {name=l180 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNTB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l181 lab=TH0B}
C {lab_pin.sym} 1180 1000 0 0 {name=l182 lab=TH0}
C {lab_pin.sym} 1220 1030 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=MPTB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l185 lab=VDDD}
C {lab_pin.sym} 1420 1000 0 0 {name=l186 lab=TH1}
C {lab_pin.sym} 1460 1030 0 0 {name=l187 lab=TH1B}
C {lab_pin.sym} 1460 1000 0 0 {name=l188 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1000 0 0 {name=MNTB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l189 lab=TH1B}
C {lab_pin.sym} 1660 1000 0 0 {name=l190 lab=TH1}
C {lab_pin.sym} 1700 1030 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1700 1000 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPTB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=VDDD}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=TH2}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=TH2B}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1200 0 0 {name=MNTB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 0 {name=l197 lab=TH2B}
C {lab_pin.sym} 220 1200 0 0 {name=l198 lab=TH2}
C {lab_pin.sym} 260 1230 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 260 1200 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1200 0 0 {name=MPTB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l201 lab=VDDD}
C {lab_pin.sym} 460 1200 0 0 {name=l202 lab=TH3}
C {lab_pin.sym} 500 1230 0 0 {name=l203 lab=TH3B}
C {lab_pin.sym} 500 1200 0 0 {name=l204 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MNTB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l205 lab=TH3B}
C {lab_pin.sym} 700 1200 0 0 {name=l206 lab=TH3}
C {lab_pin.sym} 740 1230 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 740 1200 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MPTB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l209 lab=VDDD}
C {lab_pin.sym} 940 1200 0 0 {name=l210 lab=TH4}
C {lab_pin.sym} 980 1230 0 0 {name=l211 lab=TH4B}
C {lab_pin.sym} 980 1200 0 0 {name=l212 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNTB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l213 lab=TH4B}
C {lab_pin.sym} 1180 1200 0 0 {name=l214 lab=TH4}
C {lab_pin.sym} 1220 1230 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MPTB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 0 {name=l217 lab=VDDD}
C {lab_pin.sym} 1420 1200 0 0 {name=l218 lab=TH5}
C {lab_pin.sym} 1460 1230 0 0 {name=l219 lab=TH5B}
C {lab_pin.sym} 1460 1200 0 0 {name=l220 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=MNTB5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l221 lab=TH5B}
C {lab_pin.sym} 1660 1200 0 0 {name=l222 lab=TH5}
C {lab_pin.sym} 1700 1230 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1700 1200 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPSP00 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l225 lab=VDDD}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=PD0}
C {lab_pin.sym} 20 1430 0 0 {name=l227 lab=GP0}
C {lab_pin.sym} 20 1400 0 0 {name=l228 lab=VDDD}
T {three inputs on every tap so all paths match} 40 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1400 0 0 {name=MPSP01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1370 0 0 {name=l229 lab=VDDD}
C {lab_pin.sym} 220 1400 0 0 {name=l230 lab=TH3B}
C {lab_pin.sym} 260 1430 0 0 {name=l231 lab=GP0}
C {lab_pin.sym} 260 1400 0 0 {name=l232 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1400 0 0 {name=MPSP02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=l233 lab=VDDD}
C {lab_pin.sym} 460 1400 0 0 {name=l234 lab=VDDD}
C {lab_pin.sym} 500 1430 0 0 {name=l235 lab=GP0}
C {lab_pin.sym} 500 1400 0 0 {name=l236 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1400 0 0 {name=MNSP00 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l237 lab=GP0}
C {lab_pin.sym} 700 1400 0 0 {name=l238 lab=PD0}
C {lab_pin.sym} 740 1430 0 0 {name=l239 lab=SP0_s0}
C {lab_pin.sym} 740 1400 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1400 0 0 {name=MNSP01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l241 lab=SP0_s0}
C {lab_pin.sym} 940 1400 0 0 {name=l242 lab=TH3B}
C {lab_pin.sym} 980 1430 0 0 {name=l243 lab=SP0_s1}
C {lab_pin.sym} 980 1400 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MNSP02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l245 lab=SP0_s1}
C {lab_pin.sym} 1180 1400 0 0 {name=l246 lab=VDDD}
C {lab_pin.sym} 1220 1430 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1400 0 0 {name=MPSP10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 0 {name=l249 lab=VDDD}
C {lab_pin.sym} 1420 1400 0 0 {name=l250 lab=PD1}
C {lab_pin.sym} 1460 1430 0 0 {name=l251 lab=GP1}
C {lab_pin.sym} 1460 1400 0 0 {name=l252 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1400 0 0 {name=MPSP11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 0 {name=l253 lab=VDDD}
C {lab_pin.sym} 1660 1400 0 0 {name=l254 lab=TH3}
C {lab_pin.sym} 1700 1430 0 0 {name=l255 lab=GP1}
C {lab_pin.sym} 1700 1400 0 0 {name=l256 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPSP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l257 lab=VDDD}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=TH4B}
C {lab_pin.sym} 20 1630 0 0 {name=l259 lab=GP1}
C {lab_pin.sym} 20 1600 0 0 {name=l260 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1600 0 0 {name=MNSP10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1570 0 0 {name=l261 lab=GP1}
C {lab_pin.sym} 220 1600 0 0 {name=l262 lab=PD1}
C {lab_pin.sym} 260 1630 0 0 {name=l263 lab=SP1_s0}
C {lab_pin.sym} 260 1600 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1600 0 0 {name=MNSP11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1570 0 0 {name=l265 lab=SP1_s0}
C {lab_pin.sym} 460 1600 0 0 {name=l266 lab=TH3}
C {lab_pin.sym} 500 1630 0 0 {name=l267 lab=SP1_s1}
C {lab_pin.sym} 500 1600 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MNSP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l269 lab=SP1_s1}
C {lab_pin.sym} 700 1600 0 0 {name=l270 lab=TH4B}
C {lab_pin.sym} 740 1630 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 740 1600 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1600 0 0 {name=MPSP20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 0 {name=l273 lab=VDDD}
C {lab_pin.sym} 940 1600 0 0 {name=l274 lab=PD2}
C {lab_pin.sym} 980 1630 0 0 {name=l275 lab=GP2}
C {lab_pin.sym} 980 1600 0 0 {name=l276 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MPSP21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l277 lab=VDDD}
C {lab_pin.sym} 1180 1600 0 0 {name=l278 lab=TH4}
C {lab_pin.sym} 1220 1630 0 0 {name=l279 lab=GP2}
C {lab_pin.sym} 1220 1600 0 0 {name=l280 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1600 0 0 {name=MPSP22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 0 {name=l281 lab=VDDD}
C {lab_pin.sym} 1420 1600 0 0 {name=l282 lab=TH5B}
C {lab_pin.sym} 1460 1630 0 0 {name=l283 lab=GP2}
C {lab_pin.sym} 1460 1600 0 0 {name=l284 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1600 0 0 {name=MNSP20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 0 {name=l285 lab=GP2}
C {lab_pin.sym} 1660 1600 0 0 {name=l286 lab=PD2}
C {lab_pin.sym} 1700 1630 0 0 {name=l287 lab=SP2_s0}
C {lab_pin.sym} 1700 1600 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNSP21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l289 lab=SP2_s0}
C {lab_pin.sym} -20 1800 0 0 {name=l290 lab=TH4}
C {lab_pin.sym} 20 1830 0 0 {name=l291 lab=SP2_s1}
C {lab_pin.sym} 20 1800 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1800 0 0 {name=MNSP22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1770 0 0 {name=l293 lab=SP2_s1}
C {lab_pin.sym} 220 1800 0 0 {name=l294 lab=TH5B}
C {lab_pin.sym} 260 1830 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 260 1800 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1800 0 0 {name=MPSP30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1770 0 0 {name=l297 lab=VDDD}
C {lab_pin.sym} 460 1800 0 0 {name=l298 lab=PD3}
C {lab_pin.sym} 500 1830 0 0 {name=l299 lab=GP3}
C {lab_pin.sym} 500 1800 0 0 {name=l300 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1800 0 0 {name=MPSP31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1770 0 0 {name=l301 lab=VDDD}
C {lab_pin.sym} 700 1800 0 0 {name=l302 lab=TH5}
C {lab_pin.sym} 740 1830 0 0 {name=l303 lab=GP3}
C {lab_pin.sym} 740 1800 0 0 {name=l304 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1800 0 0 {name=MPSP32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1770 0 0 {name=l305 lab=VDDD}
C {lab_pin.sym} 940 1800 0 0 {name=l306 lab=VDDD}
C {lab_pin.sym} 980 1830 0 0 {name=l307 lab=GP3}
C {lab_pin.sym} 980 1800 0 0 {name=l308 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MNSP30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l309 lab=GP3}
C {lab_pin.sym} 1180 1800 0 0 {name=l310 lab=PD3}
C {lab_pin.sym} 1220 1830 0 0 {name=l311 lab=SP3_s0}
C {lab_pin.sym} 1220 1800 0 0 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1800 0 0 {name=MNSP31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 0 {name=l313 lab=SP3_s0}
C {lab_pin.sym} 1420 1800 0 0 {name=l314 lab=TH5}
C {lab_pin.sym} 1460 1830 0 0 {name=l315 lab=SP3_s1}
C {lab_pin.sym} 1460 1800 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1800 0 0 {name=MNSP32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 0 {name=l317 lab=SP3_s1}
C {lab_pin.sym} 1660 1800 0 0 {name=l318 lab=VDDD}
C {lab_pin.sym} 1700 1830 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 1700 1800 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPOP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l321 lab=VDDD}
C {lab_pin.sym} -20 2000 0 0 {name=l322 lab=GP0}
C {lab_pin.sym} 20 2030 0 0 {name=l323 lab=PM}
C {lab_pin.sym} 20 2000 0 0 {name=l324 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2000 0 0 {name=MPOP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1970 0 0 {name=l325 lab=VDDD}
C {lab_pin.sym} 220 2000 0 0 {name=l326 lab=GP1}
C {lab_pin.sym} 260 2030 0 0 {name=l327 lab=PM}
C {lab_pin.sym} 260 2000 0 0 {name=l328 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2000 0 0 {name=MPOP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1970 0 0 {name=l329 lab=VDDD}
C {lab_pin.sym} 460 2000 0 0 {name=l330 lab=GP2}
C {lab_pin.sym} 500 2030 0 0 {name=l331 lab=PM}
C {lab_pin.sym} 500 2000 0 0 {name=l332 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2000 0 0 {name=MPOP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1970 0 0 {name=l333 lab=VDDD}
C {lab_pin.sym} 700 2000 0 0 {name=l334 lab=GP3}
C {lab_pin.sym} 740 2030 0 0 {name=l335 lab=PM}
C {lab_pin.sym} 740 2000 0 0 {name=l336 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2000 0 0 {name=MNOP0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1970 0 0 {name=l337 lab=PM}
C {lab_pin.sym} 940 2000 0 0 {name=l338 lab=GP0}
C {lab_pin.sym} 980 2030 0 0 {name=l339 lab=OP_s0}
C {lab_pin.sym} 980 2000 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MNOP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l341 lab=OP_s0}
C {lab_pin.sym} 1180 2000 0 0 {name=l342 lab=GP1}
C {lab_pin.sym} 1220 2030 0 0 {name=l343 lab=OP_s1}
C {lab_pin.sym} 1220 2000 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2000 0 0 {name=MNOP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 0 {name=l345 lab=OP_s1}
C {lab_pin.sym} 1420 2000 0 0 {name=l346 lab=GP2}
C {lab_pin.sym} 1460 2030 0 0 {name=l347 lab=OP_s2}
C {lab_pin.sym} 1460 2000 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2000 0 0 {name=MNOP3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1970 0 0 {name=l349 lab=OP_s2}
C {lab_pin.sym} 1660 2000 0 0 {name=l350 lab=GP3}
C {lab_pin.sym} 1700 2030 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 1700 2000 0 0 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPSN00 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l353 lab=VDDD}
C {lab_pin.sym} -20 2200 0 0 {name=l354 lab=ND0}
C {lab_pin.sym} 20 2230 0 0 {name=l355 lab=GN0}
C {lab_pin.sym} 20 2200 0 0 {name=l356 lab=VDDD}
T {three inputs on every tap so all paths match} 40 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2200 0 0 {name=MPSN01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2170 0 0 {name=l357 lab=VDDD}
C {lab_pin.sym} 220 2200 0 0 {name=l358 lab=TH2}
C {lab_pin.sym} 260 2230 0 0 {name=l359 lab=GN0}
C {lab_pin.sym} 260 2200 0 0 {name=l360 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2200 0 0 {name=MPSN02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2170 0 0 {name=l361 lab=VDDD}
C {lab_pin.sym} 460 2200 0 0 {name=l362 lab=VDDD}
C {lab_pin.sym} 500 2230 0 0 {name=l363 lab=GN0}
C {lab_pin.sym} 500 2200 0 0 {name=l364 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2200 0 0 {name=MNSN00 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2170 0 0 {name=l365 lab=GN0}
C {lab_pin.sym} 700 2200 0 0 {name=l366 lab=ND0}
C {lab_pin.sym} 740 2230 0 0 {name=l367 lab=SN0_s0}
C {lab_pin.sym} 740 2200 0 0 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2200 0 0 {name=MNSN01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2170 0 0 {name=l369 lab=SN0_s0}
C {lab_pin.sym} 940 2200 0 0 {name=l370 lab=TH2}
C {lab_pin.sym} 980 2230 0 0 {name=l371 lab=SN0_s1}
C {lab_pin.sym} 980 2200 0 0 {name=l372 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=MNSN02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l373 lab=SN0_s1}
C {lab_pin.sym} 1180 2200 0 0 {name=l374 lab=VDDD}
C {lab_pin.sym} 1220 2230 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 1220 2200 0 0 {name=l376 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2200 0 0 {name=MPSN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2170 0 0 {name=l377 lab=VDDD}
C {lab_pin.sym} 1420 2200 0 0 {name=l378 lab=ND1}
C {lab_pin.sym} 1460 2230 0 0 {name=l379 lab=GN1}
C {lab_pin.sym} 1460 2200 0 0 {name=l380 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2200 0 0 {name=MPSN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2170 0 0 {name=l381 lab=VDDD}
C {lab_pin.sym} 1660 2200 0 0 {name=l382 lab=TH2B}
C {lab_pin.sym} 1700 2230 0 0 {name=l383 lab=GN1}
C {lab_pin.sym} 1700 2200 0 0 {name=l384 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPSN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l385 lab=VDDD}
C {lab_pin.sym} -20 2400 0 0 {name=l386 lab=TH1}
C {lab_pin.sym} 20 2430 0 0 {name=l387 lab=GN1}
C {lab_pin.sym} 20 2400 0 0 {name=l388 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2400 0 0 {name=MNSN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2370 0 0 {name=l389 lab=GN1}
C {lab_pin.sym} 220 2400 0 0 {name=l390 lab=ND1}
C {lab_pin.sym} 260 2430 0 0 {name=l391 lab=SN1_s0}
C {lab_pin.sym} 260 2400 0 0 {name=l392 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2400 0 0 {name=MNSN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2370 0 0 {name=l393 lab=SN1_s0}
C {lab_pin.sym} 460 2400 0 0 {name=l394 lab=TH2B}
C {lab_pin.sym} 500 2430 0 0 {name=l395 lab=SN1_s1}
C {lab_pin.sym} 500 2400 0 0 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2400 0 0 {name=MNSN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 0 {name=l397 lab=SN1_s1}
C {lab_pin.sym} 700 2400 0 0 {name=l398 lab=TH1}
C {lab_pin.sym} 740 2430 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 740 2400 0 0 {name=l400 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2400 0 0 {name=MPSN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 0 {name=l401 lab=VDDD}
C {lab_pin.sym} 940 2400 0 0 {name=l402 lab=ND2}
C {lab_pin.sym} 980 2430 0 0 {name=l403 lab=GN2}
C {lab_pin.sym} 980 2400 0 0 {name=l404 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MPSN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l405 lab=VDDD}
C {lab_pin.sym} 1180 2400 0 0 {name=l406 lab=TH1B}
C {lab_pin.sym} 1220 2430 0 0 {name=l407 lab=GN2}
C {lab_pin.sym} 1220 2400 0 0 {name=l408 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2400 0 0 {name=MPSN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2370 0 0 {name=l409 lab=VDDD}
C {lab_pin.sym} 1420 2400 0 0 {name=l410 lab=TH0}
C {lab_pin.sym} 1460 2430 0 0 {name=l411 lab=GN2}
C {lab_pin.sym} 1460 2400 0 0 {name=l412 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2400 0 0 {name=MNSN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 0 {name=l413 lab=GN2}
C {lab_pin.sym} 1660 2400 0 0 {name=l414 lab=ND2}
C {lab_pin.sym} 1700 2430 0 0 {name=l415 lab=SN2_s0}
C {lab_pin.sym} 1700 2400 0 0 {name=l416 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNSN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l417 lab=SN2_s0}
C {lab_pin.sym} -20 2600 0 0 {name=l418 lab=TH1B}
C {lab_pin.sym} 20 2630 0 0 {name=l419 lab=SN2_s1}
C {lab_pin.sym} 20 2600 0 0 {name=l420 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2600 0 0 {name=MNSN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2570 0 0 {name=l421 lab=SN2_s1}
C {lab_pin.sym} 220 2600 0 0 {name=l422 lab=TH0}
C {lab_pin.sym} 260 2630 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 260 2600 0 0 {name=l424 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2600 0 0 {name=MPSN30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2570 0 0 {name=l425 lab=VDDD}
C {lab_pin.sym} 460 2600 0 0 {name=l426 lab=ND3}
C {lab_pin.sym} 500 2630 0 0 {name=l427 lab=GN3}
C {lab_pin.sym} 500 2600 0 0 {name=l428 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2600 0 0 {name=MPSN31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2570 0 0 {name=l429 lab=VDDD}
C {lab_pin.sym} 700 2600 0 0 {name=l430 lab=TH0B}
C {lab_pin.sym} 740 2630 0 0 {name=l431 lab=GN3}
C {lab_pin.sym} 740 2600 0 0 {name=l432 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2600 0 0 {name=MPSN32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2570 0 0 {name=l433 lab=VDDD}
C {lab_pin.sym} 940 2600 0 0 {name=l434 lab=VDDD}
C {lab_pin.sym} 980 2630 0 0 {name=l435 lab=GN3}
C {lab_pin.sym} 980 2600 0 0 {name=l436 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MNSN30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l437 lab=GN3}
C {lab_pin.sym} 1180 2600 0 0 {name=l438 lab=ND3}
C {lab_pin.sym} 1220 2630 0 0 {name=l439 lab=SN3_s0}
C {lab_pin.sym} 1220 2600 0 0 {name=l440 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2600 0 0 {name=MNSN31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2570 0 0 {name=l441 lab=SN3_s0}
C {lab_pin.sym} 1420 2600 0 0 {name=l442 lab=TH0B}
C {lab_pin.sym} 1460 2630 0 0 {name=l443 lab=SN3_s1}
C {lab_pin.sym} 1460 2600 0 0 {name=l444 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2600 0 0 {name=MNSN32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 0 {name=l445 lab=SN3_s1}
C {lab_pin.sym} 1660 2600 0 0 {name=l446 lab=VDDD}
C {lab_pin.sym} 1700 2630 0 0 {name=l447 lab=VSS}
C {lab_pin.sym} 1700 2600 0 0 {name=l448 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPON0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l449 lab=VDDD}
C {lab_pin.sym} -20 2800 0 0 {name=l450 lab=GN0}
C {lab_pin.sym} 20 2830 0 0 {name=l451 lab=NM}
C {lab_pin.sym} 20 2800 0 0 {name=l452 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2800 0 0 {name=MPON1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2770 0 0 {name=l453 lab=VDDD}
C {lab_pin.sym} 220 2800 0 0 {name=l454 lab=GN1}
C {lab_pin.sym} 260 2830 0 0 {name=l455 lab=NM}
C {lab_pin.sym} 260 2800 0 0 {name=l456 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2800 0 0 {name=MPON2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2770 0 0 {name=l457 lab=VDDD}
C {lab_pin.sym} 460 2800 0 0 {name=l458 lab=GN2}
C {lab_pin.sym} 500 2830 0 0 {name=l459 lab=NM}
C {lab_pin.sym} 500 2800 0 0 {name=l460 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2800 0 0 {name=MPON3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2770 0 0 {name=l461 lab=VDDD}
C {lab_pin.sym} 700 2800 0 0 {name=l462 lab=GN3}
C {lab_pin.sym} 740 2830 0 0 {name=l463 lab=NM}
C {lab_pin.sym} 740 2800 0 0 {name=l464 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2800 0 0 {name=MNON0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2770 0 0 {name=l465 lab=NM}
C {lab_pin.sym} 940 2800 0 0 {name=l466 lab=GN0}
C {lab_pin.sym} 980 2830 0 0 {name=l467 lab=ON_s0}
C {lab_pin.sym} 980 2800 0 0 {name=l468 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=MNON1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l469 lab=ON_s0}
C {lab_pin.sym} 1180 2800 0 0 {name=l470 lab=GN1}
C {lab_pin.sym} 1220 2830 0 0 {name=l471 lab=ON_s1}
C {lab_pin.sym} 1220 2800 0 0 {name=l472 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2800 0 0 {name=MNON2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2770 0 0 {name=l473 lab=ON_s1}
C {lab_pin.sym} 1420 2800 0 0 {name=l474 lab=GN2}
C {lab_pin.sym} 1460 2830 0 0 {name=l475 lab=ON_s2}
C {lab_pin.sym} 1460 2800 0 0 {name=l476 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2800 0 0 {name=MNON3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2770 0 0 {name=l477 lab=ON_s2}
C {lab_pin.sym} 1660 2800 0 0 {name=l478 lab=GN3}
C {lab_pin.sym} 1700 2830 0 0 {name=l479 lab=VSS}
C {lab_pin.sym} 1700 2800 0 0 {name=l480 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPH1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l481 lab=VDDD}
C {lab_pin.sym} -20 3000 0 0 {name=l482 lab=PM}
C {lab_pin.sym} 20 3030 0 0 {name=l483 lab=HA}
C {lab_pin.sym} 20 3000 0 0 {name=l484 lab=VDDD}
T {P side: a half_delay. Cap 2.33u, not the chain's: RP sees a light load, the chain head a heavy one} 40 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 3000 0 0 {name=MNH1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2970 0 0 {name=l485 lab=HA}
C {lab_pin.sym} 220 3000 0 0 {name=l486 lab=PM}
C {lab_pin.sym} 260 3030 0 0 {name=l487 lab=HT}
C {lab_pin.sym} 260 3000 0 0 {name=l488 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3000 0 0 {name=MNH2 l=1u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2970 0 0 {name=l489 lab=HT}
C {lab_pin.sym} 460 3000 0 0 {name=l490 lab=VBN}
C {lab_pin.sym} 500 3030 0 0 {name=l491 lab=VSS}
C {lab_pin.sym} 500 3000 0 0 {name=l492 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 3000 0 0 {name=CH model=cap_cmim w=2.33e-6 l=2.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2970 0 0 {name=l493 lab=HA}
C {lab_pin.sym} 720 3030 0 0 {name=l494 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3000 0 0 {name=MPH3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2970 0 0 {name=l495 lab=VDDD}
C {lab_pin.sym} 940 3000 0 0 {name=l496 lab=HA}
C {lab_pin.sym} 980 3030 0 0 {name=l497 lab=RP}
C {lab_pin.sym} 980 3000 0 0 {name=l498 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=MNH3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l499 lab=RP}
C {lab_pin.sym} 1180 3000 0 0 {name=l500 lab=HA}
C {lab_pin.sym} 1220 3030 0 0 {name=l501 lab=VSS}
C {lab_pin.sym} 1220 3000 0 0 {name=l502 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1440 3000 0 0 {name=CB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 2970 0 0 {name=l503 lab=VBN}
C {lab_pin.sym} 1440 3030 0 0 {name=l504 lab=VSS}
T {10u square: holds VBN while eighteen cells switch} 1480 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3000 0 0 {name=MPK1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2970 0 0 {name=l505 lab=VDDD}
C {lab_pin.sym} 1660 3000 0 0 {name=l506 lab=NM}
C {lab_pin.sym} 1700 3030 0 0 {name=l507 lab=KA}
C {lab_pin.sym} 1700 3000 0 0 {name=l508 lab=VDDD}
T {N side: a delay_cell, so RP - RN carries the extra Tu/2 only} 1720 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MNK1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l509 lab=KA}
C {lab_pin.sym} -20 3200 0 0 {name=l510 lab=NM}
C {lab_pin.sym} 20 3230 0 0 {name=l511 lab=KT}
C {lab_pin.sym} 20 3200 0 0 {name=l512 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 3200 0 0 {name=MNK2 l=1u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 3170 0 0 {name=l513 lab=KT}
C {lab_pin.sym} 220 3200 0 0 {name=l514 lab=VBN}
C {lab_pin.sym} 260 3230 0 0 {name=l515 lab=VSS}
C {lab_pin.sym} 260 3200 0 0 {name=l516 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3200 0 0 {name=MPK3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 3170 0 0 {name=l517 lab=VDDD}
C {lab_pin.sym} 460 3200 0 0 {name=l518 lab=KA}
C {lab_pin.sym} 500 3230 0 0 {name=l519 lab=RN}
C {lab_pin.sym} 500 3200 0 0 {name=l520 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3200 0 0 {name=MNK3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3170 0 0 {name=l521 lab=RN}
C {lab_pin.sym} 700 3200 0 0 {name=l522 lab=KA}
C {lab_pin.sym} 740 3230 0 0 {name=l523 lab=VSS}
C {lab_pin.sym} 740 3200 0 0 {name=l524 lab=VSS}
