v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_A lab=A}
C {ipin.sym} -400 40 0 0 {name=p_B lab=B}
C {opin.sym} -400 80 0 0 {name=p_Y lab=Y}
C {iopin.sym} -400 120 0 0 {name=p_VDDD lab=VDDD}
C {iopin.sym} -400 160 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=yb_s}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
T {W 1u/1u: each input loads its tap as a delay cell input does} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=yb_s}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=YB}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=YB}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VSS}
T {falls on the earlier of A and B} 520 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=YB}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 lab=VDDD}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=YB}
C {lab_pin.sym} 980 30 0 0 {name=l19 lab=Y1}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=VDDD}
T {five stages cover the arbiter's decision time, input buffers included} 1000 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=Y1}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=YB}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 lab=VDDD}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=Y1}
C {lab_pin.sym} 1460 30 0 0 {name=l27 lab=Y2}
C {lab_pin.sym} 1460 0 0 0 {name=l28 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 lab=Y2}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=Y1}
C {lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l33 lab=VDDD}
C {lab_pin.sym} 1900 0 0 0 {name=l34 lab=Y2}
C {lab_pin.sym} 1940 30 0 0 {name=l35 lab=Y3}
C {lab_pin.sym} 1940 0 0 0 {name=l36 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l37 lab=Y3}
C {lab_pin.sym} 2140 0 0 0 {name=l38 lab=Y2}
C {lab_pin.sym} 2180 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2180 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=VDDD}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=Y3}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=Y4}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l45 lab=Y4}
C {lab_pin.sym} 220 200 0 0 {name=l46 lab=Y3}
C {lab_pin.sym} 260 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 260 200 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l49 lab=VDDD}
C {lab_pin.sym} 460 200 0 0 {name=l50 lab=Y4}
C {lab_pin.sym} 500 230 0 0 {name=l51 lab=Y}
C {lab_pin.sym} 500 200 0 0 {name=l52 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l53 lab=Y}
C {lab_pin.sym} 700 200 0 0 {name=l54 lab=Y4}
C {lab_pin.sym} 740 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 740 200 0 0 {name=l56 lab=VSS}
