v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_A lab=A}
C {ipin.sym} -400 -380 0 0 {name=p_B lab=B}
C {ipin.sym} -400 -360 0 0 {name=p_RST lab=RST}
C {opin.sym} -400 -340 0 0 {name=p_Q lab=Q}
C {opin.sym} -400 -320 0 0 {name=p_QB lab=QB}
C {iopin.sym} -400 -300 0 0 {name=p_VDDD lab=VDDD}
C {iopin.sym} -400 -280 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ai}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=XA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
T {cross-coupled NAND arbiter} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MP11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=VDDD}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=YB}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=XA}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=XA}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=ai}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=1_s0}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=1_s0}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=YB}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=VDDD}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=bi}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=YB}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=VDDD}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=XA}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=YB}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=YB}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=bi}
C {lab_pin.sym} 1460 30 0 0 {name=l27 lab=2_s0}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=2_s0}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=XA}
C {lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=VDDD}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=YB}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=YLOAD}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=VDDD}
T {dummy: gives YB the load that the hold latch puts on XA} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l37 lab=YLOAD}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=YB}
C {lab_pin.sym} 260 230 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 260 200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l41 lab=VDDD}
C {lab_pin.sym} 460 200 0 0 {name=l42 lab=RST}
C {lab_pin.sym} 500 230 0 0 {name=l43 lab=RSTB}
C {lab_pin.sym} 500 200 0 0 {name=l44 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l45 lab=RSTB}
C {lab_pin.sym} 700 200 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 740 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 740 200 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MP50 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l49 lab=VDDD}
C {lab_pin.sym} 940 200 0 0 {name=l50 lab=XA}
C {lab_pin.sym} 980 230 0 0 {name=l51 lab=Q}
C {lab_pin.sym} 980 200 0 0 {name=l52 lab=VDDD}
T {hold latch set directly by XA, two gates from A to Q} 1000 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP51 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=VDDD}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=QB}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=Q}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MN50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l57 lab=Q}
C {lab_pin.sym} 1420 200 0 0 {name=l58 lab=XA}
C {lab_pin.sym} 1460 230 0 0 {name=l59 lab=5_s0}
C {lab_pin.sym} 1460 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MN51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l61 lab=5_s0}
C {lab_pin.sym} 1660 200 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 1700 230 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1700 200 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP60 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=VDDD}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 20 430 0 0 {name=l67 lab=QB}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=MP61 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l69 lab=VDDD}
C {lab_pin.sym} 220 400 0 0 {name=l70 lab=RSTB}
C {lab_pin.sym} 260 430 0 0 {name=l71 lab=QB}
C {lab_pin.sym} 260 400 0 0 {name=l72 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MN60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 460 400 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 500 430 0 0 {name=l75 lab=6_s0}
C {lab_pin.sym} 500 400 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MN61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l77 lab=6_s0}
C {lab_pin.sym} 700 400 0 0 {name=l78 lab=RSTB}
C {lab_pin.sym} 740 430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 740 400 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=lin0_0 lab=VDDD}
C {lab_pin.sym} -20 600 0 0 {name=lin0_1 lab=A}
C {lab_pin.sym} 20 630 0 0 {name=lin0_2 lab=ab}
C {lab_pin.sym} 20 600 0 0 {name=lin0_3 lab=VDDD}
T {input buffers: each tap sees one gate pair whatever the arbiter decides} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=lin1_0 lab=ab}
C {lab_pin.sym} 220 600 0 0 {name=lin1_1 lab=A}
C {lab_pin.sym} 260 630 0 0 {name=lin1_2 lab=VSS}
C {lab_pin.sym} 260 600 0 0 {name=lin1_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=MPI2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=lin2_0 lab=VDDD}
C {lab_pin.sym} 460 600 0 0 {name=lin2_1 lab=ab}
C {lab_pin.sym} 500 630 0 0 {name=lin2_2 lab=ai}
C {lab_pin.sym} 500 600 0 0 {name=lin2_3 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=lin3_0 lab=ai}
C {lab_pin.sym} 700 600 0 0 {name=lin3_1 lab=ab}
C {lab_pin.sym} 740 630 0 0 {name=lin3_2 lab=VSS}
C {lab_pin.sym} 740 600 0 0 {name=lin3_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MPI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=lin4_0 lab=VDDD}
C {lab_pin.sym} 940 600 0 0 {name=lin4_1 lab=B}
C {lab_pin.sym} 980 630 0 0 {name=lin4_2 lab=bb}
C {lab_pin.sym} 980 600 0 0 {name=lin4_3 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=lin5_0 lab=bb}
C {lab_pin.sym} 1180 600 0 0 {name=lin5_1 lab=B}
C {lab_pin.sym} 1220 630 0 0 {name=lin5_2 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=lin5_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MPI6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=lin6_0 lab=VDDD}
C {lab_pin.sym} 1420 600 0 0 {name=lin6_1 lab=bb}
C {lab_pin.sym} 1460 630 0 0 {name=lin6_2 lab=bi}
C {lab_pin.sym} 1460 600 0 0 {name=lin6_3 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MNI7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=lin7_0 lab=bi}
C {lab_pin.sym} 1660 600 0 0 {name=lin7_1 lab=bb}
C {lab_pin.sym} 1700 630 0 0 {name=lin7_2 lab=VSS}
C {lab_pin.sym} 1700 600 0 0 {name=lin7_3 lab=VSS}
