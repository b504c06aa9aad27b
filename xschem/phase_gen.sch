v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 40 0 0 {name=p2 lab=DECIDED}
C {ipin.sym} -400 60 0 0 {name=p15 lab=CDRDY}
C {opin.sym} -400 80 0 0 {name=p3 lab=TOPSW}
C {opin.sym} -400 120 0 0 {name=p4 lab=TRACK}
C {opin.sym} -400 160 0 0 {name=p5 lab=VCMA}
C {opin.sym} -400 200 0 0 {name=p6 lab=VCMB}
C {opin.sym} -400 240 0 0 {name=p7 lab=VTCEN}
C {opin.sym} -400 280 0 0 {name=p8 lab=CRST}
C {opin.sym} -400 320 0 0 {name=p9 lab=DONE}
C {opin.sym} -400 360 0 0 {name=p10 lab=RSTOUT}
C {opin.sym} -400 400 0 0 {name=p11 lab=START}
C {opin.sym} -400 440 0 0 {name=p12 lab=RESV}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VDDD}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPTOP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TOPSW}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
T {W 8u/16u: one stage from CLK, so TOPSW falls first} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNTOP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=TOPSW}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPTRP0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=VDDD}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=TOPSW}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=track_pre}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=VDDD}
T {Wp 8u: TRACK falls after the TOPSW pin, rises after DONE, VCMA and VCMB fall} 550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPTRP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=VDDD}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=vcma_b}
C {lab_pin.sym} 720 30 0 0 {name=l15 lab=track_pre}
C {lab_pin.sym} 720 0 0 0 {name=l16 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPTRP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l17 lab=VDDD}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=vcmb_b}
C {lab_pin.sym} 920 30 0 0 {name=l19 lab=track_pre}
C {lab_pin.sym} 920 0 0 0 {name=l20 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MPTRP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l21 lab=VDDD}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=done_low}
C {lab_pin.sym} 1120 30 0 0 {name=l23 lab=track_pre}
C {lab_pin.sym} 1120 0 0 0 {name=l24 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MNTRP0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 0 {name=l25 lab=track_pre}
C {lab_pin.sym} 480 160 0 0 {name=l26 lab=TOPSW}
C {lab_pin.sym} 520 190 0 0 {name=l27 lab=trp_stack0}
C {lab_pin.sym} 520 160 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=MNTRP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l29 lab=trp_stack0}
C {lab_pin.sym} 480 320 0 0 {name=l30 lab=vcma_b}
C {lab_pin.sym} 520 350 0 0 {name=l31 lab=trp_stack1}
C {lab_pin.sym} 520 320 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 480 0 0 {name=MNTRP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l33 lab=trp_stack1}
C {lab_pin.sym} 480 480 0 0 {name=l34 lab=vcmb_b}
C {lab_pin.sym} 520 510 0 0 {name=l35 lab=trp_stack2}
C {lab_pin.sym} 520 480 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 640 0 0 {name=MNTRP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 0 {name=l37 lab=trp_stack2}
C {lab_pin.sym} 480 640 0 0 {name=l38 lab=done_low}
C {lab_pin.sym} 520 670 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 520 640 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPTRK l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l41 lab=VDDD}
C {lab_pin.sym} 2980 0 0 0 {name=l42 lab=track_pre}
C {lab_pin.sym} 3020 30 0 0 {name=l43 lab=TRACK}
C {lab_pin.sym} 3020 0 0 0 {name=l44 lab=VDDD}
T {W 8u/16u: 200 fF and the NOR gates below} 3050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 160 0 0 {name=MNTRK l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 130 0 0 {name=l45 lab=TRACK}
C {lab_pin.sym} 2980 160 0 0 {name=l46 lab=track_pre}
C {lab_pin.sym} 3020 190 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 3020 160 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MPCRS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l49 lab=VDDD}
C {lab_pin.sym} 3480 0 0 0 {name=l50 lab=track_pre}
C {lab_pin.sym} 3520 30 0 0 {name=l51 lab=CRST}
C {lab_pin.sym} 3520 0 0 0 {name=l52 lab=VDDD}
T {W 2u/4u: comparator, latch and D2S resets} 3550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 160 0 0 {name=MNCRS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 130 0 0 {name=l53 lab=CRST}
C {lab_pin.sym} 3480 160 0 0 {name=l54 lab=track_pre}
C {lab_pin.sym} 3520 190 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 3520 160 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MPCLKB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l57 lab=VDDD}
C {lab_pin.sym} 3980 0 0 0 {name=l58 lab=CLK}
C {lab_pin.sym} 4020 30 0 0 {name=l59 lab=clk_b}
C {lab_pin.sym} 4020 0 0 0 {name=l60 lab=VDDD}
T {W 2u/4u: VCMA gate, clk_t and the DONE reset} 4050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 160 0 0 {name=MNCLKB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 130 0 0 {name=l61 lab=clk_b}
C {lab_pin.sym} 3980 160 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 4020 190 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 4020 160 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MPCLKT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 0 {name=l65 lab=VDDD}
C {lab_pin.sym} 4480 0 0 0 {name=l66 lab=clk_b}
C {lab_pin.sym} 4520 30 0 0 {name=l67 lab=clk_t}
C {lab_pin.sym} 4520 0 0 0 {name=l68 lab=VDDD}
T {W 1u/2u: stop terms settle before TRACK falls} 4550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 160 0 0 {name=MNCLKT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 130 0 0 {name=l69 lab=clk_t}
C {lab_pin.sym} 4480 160 0 0 {name=l70 lab=clk_b}
C {lab_pin.sym} 4520 190 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 4520 160 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPVCA0 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l73 lab=VDDD}
C {lab_pin.sym} -20 1000 0 0 {name=l74 lab=clk_b}
C {lab_pin.sym} 20 1030 0 0 {name=l75 lab=vca_stack0}
C {lab_pin.sym} 20 1000 0 0 {name=l76 lab=VDDD}
T {Wp 16u in series: 200 fF} 50 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=MPVCA1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l77 lab=vca_stack0}
C {lab_pin.sym} -20 1160 0 0 {name=l78 lab=TRACK}
C {lab_pin.sym} 20 1190 0 0 {name=l79 lab=VCMA}
C {lab_pin.sym} 20 1160 0 0 {name=l80 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1320 0 0 {name=MNVCA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 0 {name=l81 lab=VCMA}
C {lab_pin.sym} 180 1320 0 0 {name=l82 lab=clk_b}
C {lab_pin.sym} 220 1350 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 220 1320 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1480 0 0 {name=MNVCA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1450 0 0 {name=l85 lab=VCMA}
C {lab_pin.sym} 180 1480 0 0 {name=l86 lab=TRACK}
C {lab_pin.sym} 220 1510 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 220 1480 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MPVCS0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l89 lab=VDDD}
C {lab_pin.sym} 980 1000 0 0 {name=l90 lab=done_b}
C {lab_pin.sym} 1020 1030 0 0 {name=l91 lab=vcmb_stop}
C {lab_pin.sym} 1020 1000 0 0 {name=l92 lab=VDDD}
T {W 3u/4u: settles before TRACK falls, ends VCMB quickly after DONE} 1050 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPVCS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l93 lab=VDDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l94 lab=clk_t}
C {lab_pin.sym} 1220 1030 0 0 {name=l95 lab=vcmb_stop}
C {lab_pin.sym} 1220 1000 0 0 {name=l96 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1160 0 0 {name=MNVCS0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 0 {name=l97 lab=vcmb_stop}
C {lab_pin.sym} 980 1160 0 0 {name=l98 lab=done_b}
C {lab_pin.sym} 1020 1190 0 0 {name=l99 lab=vcs_stack0}
C {lab_pin.sym} 1020 1160 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1320 0 0 {name=MNVCS1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1290 0 0 {name=l101 lab=vcs_stack0}
C {lab_pin.sym} 980 1320 0 0 {name=l102 lab=clk_t}
C {lab_pin.sym} 1020 1350 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1020 1320 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1000 0 0 {name=MPVCB0 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 970 0 0 {name=l105 lab=VDDD}
C {lab_pin.sym} 2480 1000 0 0 {name=l106 lab=vcmb_stop}
C {lab_pin.sym} 2520 1030 0 0 {name=l107 lab=vcb_stack0}
C {lab_pin.sym} 2520 1000 0 0 {name=l108 lab=VDDD}
T {Wp 16u in series: 200 fF} 2550 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1160 0 0 {name=MPVCB1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1130 0 0 {name=l109 lab=vcb_stack0}
C {lab_pin.sym} 2480 1160 0 0 {name=l110 lab=TRACK}
C {lab_pin.sym} 2520 1190 0 0 {name=l111 lab=VCMB}
C {lab_pin.sym} 2520 1160 0 0 {name=l112 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1320 0 0 {name=MNVCB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1290 0 0 {name=l113 lab=VCMB}
C {lab_pin.sym} 2680 1320 0 0 {name=l114 lab=vcmb_stop}
C {lab_pin.sym} 2720 1350 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2720 1320 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1480 0 0 {name=MNVCB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1450 0 0 {name=l117 lab=VCMB}
C {lab_pin.sym} 2680 1480 0 0 {name=l118 lab=TRACK}
C {lab_pin.sym} 2720 1510 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2720 1480 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1000 0 0 {name=MPRSS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 970 0 0 {name=l121 lab=VDDD}
C {lab_pin.sym} 3480 1000 0 0 {name=l122 lab=done_delay3}
C {lab_pin.sym} 3520 1030 0 0 {name=l123 lab=rstout_stop}
C {lab_pin.sym} 3520 1000 0 0 {name=l124 lab=VDDD}
T {Wn 2u: drives an 8u gate. RSTOUT ends three stages after DONE, ahead of CDRDY} 3550 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1000 0 0 {name=MPRSS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 970 0 0 {name=l125 lab=VDDD}
C {lab_pin.sym} 3680 1000 0 0 {name=l126 lab=clk_t}
C {lab_pin.sym} 3720 1030 0 0 {name=l127 lab=rstout_stop}
C {lab_pin.sym} 3720 1000 0 0 {name=l128 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1160 0 0 {name=MNRSS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1130 0 0 {name=l129 lab=rstout_stop}
C {lab_pin.sym} 3480 1160 0 0 {name=l130 lab=done_delay3}
C {lab_pin.sym} 3520 1190 0 0 {name=l131 lab=rss_stack0}
C {lab_pin.sym} 3520 1160 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1320 0 0 {name=MNRSS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1290 0 0 {name=l133 lab=rss_stack0}
C {lab_pin.sym} 3480 1320 0 0 {name=l134 lab=clk_t}
C {lab_pin.sym} 3520 1350 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 3520 1320 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPRSO0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l137 lab=VDDD}
C {lab_pin.sym} -20 2000 0 0 {name=l138 lab=rstout_stop}
C {lab_pin.sym} 20 2030 0 0 {name=l139 lab=rso_stack0}
C {lab_pin.sym} 20 2000 0 0 {name=l140 lab=VDDD}
T {Wp 8u in series: FIA and next-stage reset switches} 50 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MPRSO1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l141 lab=rso_stack0}
C {lab_pin.sym} -20 2160 0 0 {name=l142 lab=TRACK}
C {lab_pin.sym} 20 2190 0 0 {name=l143 lab=RSTOUT}
C {lab_pin.sym} 20 2160 0 0 {name=l144 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2320 0 0 {name=MNRSO0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2290 0 0 {name=l145 lab=RSTOUT}
C {lab_pin.sym} 180 2320 0 0 {name=l146 lab=rstout_stop}
C {lab_pin.sym} 220 2350 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 220 2320 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2480 0 0 {name=MNRSO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2450 0 0 {name=l149 lab=RSTOUT}
C {lab_pin.sym} 180 2480 0 0 {name=l150 lab=TRACK}
C {lab_pin.sym} 220 2510 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 220 2480 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=MPVCAB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l153 lab=VDDD}
C {lab_pin.sym} 980 2000 0 0 {name=l154 lab=VCMA}
C {lab_pin.sym} 1020 2030 0 0 {name=l155 lab=vcma_b}
C {lab_pin.sym} 1020 2000 0 0 {name=l156 lab=VDDD}
T {W 2u/1u: trips early on the slow VCMA rise} 1050 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2160 0 0 {name=MNVCAB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2130 0 0 {name=l157 lab=vcma_b}
C {lab_pin.sym} 980 2160 0 0 {name=l158 lab=VCMA}
C {lab_pin.sym} 1020 2190 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1020 2160 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=MPVCBB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l161 lab=VDDD}
C {lab_pin.sym} 1480 2000 0 0 {name=l162 lab=VCMB}
C {lab_pin.sym} 1520 2030 0 0 {name=l163 lab=vcmb_b}
C {lab_pin.sym} 1520 2000 0 0 {name=l164 lab=VDDD}
T {0.5u/1u: one gate, not timing critical} 1550 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2160 0 0 {name=MNVCBB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2130 0 0 {name=l165 lab=vcmb_b}
C {lab_pin.sym} 1480 2160 0 0 {name=l166 lab=VCMB}
C {lab_pin.sym} 1520 2190 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1520 2160 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2000 0 0 {name=MPDONL l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l169 lab=VDDD}
C {lab_pin.sym} 1980 2000 0 0 {name=l170 lab=DONE}
C {lab_pin.sym} 2020 2030 0 0 {name=l171 lab=done_low}
C {lab_pin.sym} 2020 2000 0 0 {name=l172 lab=VDDD}
T {L 0.4u: TRACK rises 0.65 ns or more after DONE falls, once the logic has released HI/LO} 2050 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2160 0 0 {name=MNDONL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2130 0 0 {name=l173 lab=done_low}
C {lab_pin.sym} 1980 2160 0 0 {name=l174 lab=DONE}
C {lab_pin.sym} 2020 2190 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2020 2160 0 0 {name=l176 lab=VSS}
T {8u: both VTC enables, from the VCMA pin until CLK fall} 2550 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2160 0 0 {name=MPVTC1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2130 0 0 {name=l181 lab=VDDD}
C {lab_pin.sym} 2480 2160 0 0 {name=l182 lab=vcma_b}
C {lab_pin.sym} 2520 2190 0 0 {name=l183 lab=VTCEN}
C {lab_pin.sym} 2520 2160 0 0 {name=l184 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2480 0 0 {name=MNVTC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2450 0 0 {name=l189 lab=VTCEN}
C {lab_pin.sym} 2680 2480 0 0 {name=l190 lab=vcma_b}
C {lab_pin.sym} 2720 2510 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2720 2480 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2000 0 0 {name=MPSET0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1970 0 0 {name=l193 lab=VDDD}
C {lab_pin.sym} 3480 2000 0 0 {name=l194 lab=done_q}
C {lab_pin.sym} 3520 2030 0 0 {name=l195 lab=set_stack0}
C {lab_pin.sym} 3520 2000 0 0 {name=l196 lab=VDDD}
T {Wn 2u: DECIDED sets quickly} 3550 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2160 0 0 {name=MPSET1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2130 0 0 {name=l197 lab=set_stack0}
C {lab_pin.sym} 3480 2160 0 0 {name=l198 lab=DECIDED}
C {lab_pin.sym} 3520 2190 0 0 {name=l199 lab=done_b}
C {lab_pin.sym} 3520 2160 0 0 {name=l200 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 2320 0 0 {name=MNSET0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 2290 0 0 {name=l201 lab=done_b}
C {lab_pin.sym} 3680 2320 0 0 {name=l202 lab=done_q}
C {lab_pin.sym} 3720 2350 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 3720 2320 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 2480 0 0 {name=MNSET1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 2450 0 0 {name=l205 lab=done_b}
C {lab_pin.sym} 3680 2480 0 0 {name=l206 lab=DECIDED}
C {lab_pin.sym} 3720 2510 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 3720 2480 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPRES0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l209 lab=VDDD}
C {lab_pin.sym} -20 3000 0 0 {name=l210 lab=clk_b}
C {lab_pin.sym} 20 3030 0 0 {name=l211 lab=res_stack0}
C {lab_pin.sym} 20 3000 0 0 {name=l212 lab=VDDD}
T {Cleared as CLK falls. Reset wins while DECIDED is still high} 50 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3160 0 0 {name=MPRES1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3130 0 0 {name=l213 lab=res_stack0}
C {lab_pin.sym} -20 3160 0 0 {name=l214 lab=done_b}
C {lab_pin.sym} 20 3190 0 0 {name=l215 lab=done_q}
C {lab_pin.sym} 20 3160 0 0 {name=l216 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3320 0 0 {name=MNRES0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3290 0 0 {name=l217 lab=done_q}
C {lab_pin.sym} 180 3320 0 0 {name=l218 lab=clk_b}
C {lab_pin.sym} 220 3350 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 220 3320 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3480 0 0 {name=MNRES1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3450 0 0 {name=l221 lab=done_q}
C {lab_pin.sym} 180 3480 0 0 {name=l222 lab=done_b}
C {lab_pin.sym} 220 3510 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 220 3480 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3000 0 0 {name=MPDON0 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 0 {name=l225 lab=VDDD}
C {lab_pin.sym} 980 3000 0 0 {name=l226 lab=clk_b}
C {lab_pin.sym} 1020 3030 0 0 {name=l227 lab=don_stack0}
C {lab_pin.sym} 1020 3000 0 0 {name=l228 lab=VDDD}
T {Output copy of done_q. Wp 12u in series: 200 fF} 1050 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3160 0 0 {name=MPDON1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3130 0 0 {name=l229 lab=don_stack0}
C {lab_pin.sym} 980 3160 0 0 {name=l230 lab=done_b}
C {lab_pin.sym} 1020 3190 0 0 {name=l231 lab=DONE}
C {lab_pin.sym} 1020 3160 0 0 {name=l232 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3320 0 0 {name=MNDON0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3290 0 0 {name=l233 lab=DONE}
C {lab_pin.sym} 1180 3320 0 0 {name=l234 lab=clk_b}
C {lab_pin.sym} 1220 3350 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 1220 3320 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3480 0 0 {name=MNDON1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3450 0 0 {name=l237 lab=DONE}
C {lab_pin.sym} 1180 3480 0 0 {name=l238 lab=done_b}
C {lab_pin.sym} 1220 3510 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1220 3480 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3000 0 0 {name=MPDLY1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 0 {name=l241 lab=VDDD}
C {lab_pin.sym} 1980 3000 0 0 {name=l242 lab=done_q}
C {lab_pin.sym} 2020 3030 0 0 {name=l243 lab=done_delay1}
C {lab_pin.sym} 2020 3000 0 0 {name=l244 lab=VDDD}
T {0.5u/1u: about 60 ps a stage} 2050 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3160 0 0 {name=MNDLY1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3130 0 0 {name=l245 lab=done_delay1}
C {lab_pin.sym} 1980 3160 0 0 {name=l246 lab=done_q}
C {lab_pin.sym} 2020 3190 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 2020 3160 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 3000 0 0 {name=MPDLY2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2970 0 0 {name=l249 lab=VDDD}
C {lab_pin.sym} 2480 3000 0 0 {name=l250 lab=done_delay1}
C {lab_pin.sym} 2520 3030 0 0 {name=l251 lab=done_delay2}
C {lab_pin.sym} 2520 3000 0 0 {name=l252 lab=VDDD}
T {W 1u/2u: drives the VTCEN gate} 2550 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3160 0 0 {name=MNDLY2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 3130 0 0 {name=l253 lab=done_delay2}
C {lab_pin.sym} 2480 3160 0 0 {name=l254 lab=done_delay1}
C {lab_pin.sym} 2520 3190 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 2520 3160 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3000 0 0 {name=MPDLY3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2970 0 0 {name=l257 lab=VDDD}
C {lab_pin.sym} 2980 3000 0 0 {name=l258 lab=done_delay2}
C {lab_pin.sym} 3020 3030 0 0 {name=l259 lab=done_delay3}
C {lab_pin.sym} 3020 3000 0 0 {name=l260 lab=VDDD}
T {0.5u/1u: delay stage} 3050 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3160 0 0 {name=MNDLY3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3130 0 0 {name=l261 lab=done_delay3}
C {lab_pin.sym} 2980 3160 0 0 {name=l262 lab=done_delay2}
C {lab_pin.sym} 3020 3190 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 3020 3160 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 3000 0 0 {name=MPDLY4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2970 0 0 {name=l265 lab=VDDD}
C {lab_pin.sym} 3480 3000 0 0 {name=l266 lab=done_delay3}
C {lab_pin.sym} 3520 3030 0 0 {name=l267 lab=done_delay4}
C {lab_pin.sym} 3520 3000 0 0 {name=l268 lab=VDDD}
T {0.5u/1u: delay stage} 3550 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3160 0 0 {name=MNDLY4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 3130 0 0 {name=l269 lab=done_delay4}
C {lab_pin.sym} 3480 3160 0 0 {name=l270 lab=done_delay3}
C {lab_pin.sym} 3520 3190 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 3520 3160 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4000 0 0 {name=MPSTA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3970 0 0 {name=l305 lab=VDDD}
C {lab_pin.sym} 980 4000 0 0 {name=l306 lab=CDRDY}
C {lab_pin.sym} 1020 4030 0 0 {name=l307 lab=start_b}
C {lab_pin.sym} 1020 4000 0 0 {name=l308 lab=VDDD}
T {CDRDY on the device next to start_b, so START follows it by two gates} 1050 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4000 0 0 {name=MPSTA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3970 0 0 {name=l309 lab=VDDD}
C {lab_pin.sym} 1180 4000 0 0 {name=l310 lab=done_delay4}
C {lab_pin.sym} 1220 4030 0 0 {name=l311 lab=start_b}
C {lab_pin.sym} 1220 4000 0 0 {name=l312 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 4000 0 0 {name=MPSTA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3970 0 0 {name=l313 lab=VDDD}
C {lab_pin.sym} 1380 4000 0 0 {name=l314 lab=clk_t}
C {lab_pin.sym} 1420 4030 0 0 {name=l315 lab=start_b}
C {lab_pin.sym} 1420 4000 0 0 {name=l316 lab=VDDD}
T {Wn 3u: three in series. START waits for RSTOUT to end and ends as CLK falls} 1450 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4160 0 0 {name=MNSTA0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4130 0 0 {name=l317 lab=start_b}
C {lab_pin.sym} 980 4160 0 0 {name=l318 lab=CDRDY}
C {lab_pin.sym} 1020 4190 0 0 {name=l319 lab=sta_stack0}
C {lab_pin.sym} 1020 4160 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4320 0 0 {name=MNSTA1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4290 0 0 {name=l321 lab=sta_stack0}
C {lab_pin.sym} 980 4320 0 0 {name=l322 lab=done_delay4}
C {lab_pin.sym} 1020 4350 0 0 {name=l323 lab=sta_stack1}
C {lab_pin.sym} 1020 4320 0 0 {name=l324 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4480 0 0 {name=MNSTA2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4450 0 0 {name=l325 lab=sta_stack1}
C {lab_pin.sym} 980 4480 0 0 {name=l326 lab=clk_t}
C {lab_pin.sym} 1020 4510 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 1020 4480 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 4000 0 0 {name=MPSTA l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 3970 0 0 {name=l329 lab=VDDD}
C {lab_pin.sym} 2980 4000 0 0 {name=l330 lab=start_b}
C {lab_pin.sym} 3020 4030 0 0 {name=l331 lab=START}
C {lab_pin.sym} 3020 4000 0 0 {name=l332 lab=VDDD}
T {W 6u/12u: cut-off clock input, 200 fF, one edge after CDRDY} 3050 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 4160 0 0 {name=MNSTA l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 4130 0 0 {name=l333 lab=START}
C {lab_pin.sym} 2980 4160 0 0 {name=l334 lab=start_b}
C {lab_pin.sym} 3020 4190 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 3020 4160 0 0 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 4000 0 0 {name=MPRC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 3970 0 0 {name=l337 lab=VDDD}
C {lab_pin.sym} 3480 4000 0 0 {name=l338 lab=clk_b}
C {lab_pin.sym} 3520 4030 0 0 {name=l339 lab=rc_node}
C {lab_pin.sym} 3520 4000 0 0 {name=l340 lab=VDDD}
T {W 1u: recharges the RC node while CLK is high} 3550 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 4400 0 0 {name=MNRC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 4370 0 0 {name=l341 lab=rc_bottom}
C {lab_pin.sym} 3480 4400 0 0 {name=l342 lab=clk_b}
C {lab_pin.sym} 3520 4430 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 3520 4400 0 0 {name=l344 lab=VSS}
T {W 1u: far below the resistor} 3550 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 4200 0 0 {name=R1 w=0.5e-6 l=56e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 4170 0 0 {name=l345 lab=rc_node}
C {lab_pin.sym} 3700 4230 0 0 {name=l346 lab=rc_bottom}
T {R1 l 56u (about 30 kOhm) with C1 100 fF: RESV ends 3.7 ns after CLK fall at typ, 0.55 ns before CLK rise at slow} 3700 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3850 4200 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3850 4170 0 0 {name=l347 lab=rc_node}
C {lab_pin.sym} 3850 4230 0 0 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 4000 0 0 {name=MPRCS1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 3970 0 0 {name=l349 lab=VDDD}
C {lab_pin.sym} 4480 4000 0 0 {name=l350 lab=rc_node}
C {lab_pin.sym} 4520 4030 0 0 {name=l351 lab=rc_late}
C {lab_pin.sym} 4520 4000 0 0 {name=l352 lab=VDDD}
T {L 0.5u: limits crowbar on the slow ramp} 4550 3980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 4160 0 0 {name=MNRCS1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 4130 0 0 {name=l353 lab=rc_late}
C {lab_pin.sym} 4480 4160 0 0 {name=l354 lab=rc_node}
C {lab_pin.sym} 4520 4190 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 4520 4160 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5000 0 0 {name=MPRCS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4970 0 0 {name=l357 lab=VDDD}
C {lab_pin.sym} -20 5000 0 0 {name=l358 lab=rc_late}
C {lab_pin.sym} 20 5030 0 0 {name=l359 lab=rc_sharp}
C {lab_pin.sym} 20 5000 0 0 {name=l360 lab=VDDD}
T {0.5u/1u: squares the edge} 50 4980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5160 0 0 {name=MNRCS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5130 0 0 {name=l361 lab=rc_sharp}
C {lab_pin.sym} -20 5160 0 0 {name=l362 lab=rc_late}
C {lab_pin.sym} 20 5190 0 0 {name=l363 lab=VSS}
C {lab_pin.sym} 20 5160 0 0 {name=l364 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 5000 0 0 {name=MPRSV0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 4970 0 0 {name=l365 lab=VDDD}
C {lab_pin.sym} 480 5000 0 0 {name=l366 lab=clk_b}
C {lab_pin.sym} 520 5030 0 0 {name=l367 lab=resv_b}
C {lab_pin.sym} 520 5000 0 0 {name=l368 lab=VDDD}
T {1u/2u: drives the RESV stage} 550 4980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 5000 0 0 {name=MPRSV1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 4970 0 0 {name=l369 lab=VDDD}
C {lab_pin.sym} 680 5000 0 0 {name=l370 lab=rc_sharp}
C {lab_pin.sym} 720 5030 0 0 {name=l371 lab=resv_b}
C {lab_pin.sym} 720 5000 0 0 {name=l372 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 5160 0 0 {name=MNRSV0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 5130 0 0 {name=l373 lab=resv_b}
C {lab_pin.sym} 480 5160 0 0 {name=l374 lab=clk_b}
C {lab_pin.sym} 520 5190 0 0 {name=l375 lab=rsv_stack0}
C {lab_pin.sym} 520 5160 0 0 {name=l376 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 5320 0 0 {name=MNRSV1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 5290 0 0 {name=l377 lab=rsv_stack0}
C {lab_pin.sym} 480 5320 0 0 {name=l378 lab=rc_sharp}
C {lab_pin.sym} 520 5350 0 0 {name=l379 lab=VSS}
C {lab_pin.sym} 520 5320 0 0 {name=l380 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 5000 0 0 {name=MPRSV l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 4970 0 0 {name=l381 lab=VDDD}
C {lab_pin.sym} 1980 5000 0 0 {name=l382 lab=resv_b}
C {lab_pin.sym} 2020 5030 0 0 {name=l383 lab=RESV}
C {lab_pin.sym} 2020 5000 0 0 {name=l384 lab=VDDD}
T {W 3u/6u: reservoir switch gates} 2050 4980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5160 0 0 {name=MNRSV l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 5130 0 0 {name=l385 lab=RESV}
C {lab_pin.sym} 1980 5160 0 0 {name=l386 lab=resv_b}
C {lab_pin.sym} 2020 5190 0 0 {name=l387 lab=VSS}
C {lab_pin.sym} 2020 5160 0 0 {name=l388 lab=VSS}
