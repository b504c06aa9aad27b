v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p_IN lab=IN}
C {ipin.sym} -400 -380 0 0 {name=p_EN lab=EN}
C {ipin.sym} -400 -360 0 0 {name=p_VBNV lab=VBNV}
C {opin.sym} -400 -340 0 0 {name=p_OUT lab=OUT}
C {iopin.sym} -400 -320 0 0 {name=p_VDDD lab=VDDD}
C {iopin.sym} -400 -300 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDD}
T {precharge while EN is low} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=X}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 260 30 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
T {W 4u: Y within 20 mV of X at the trip. With 2u, Kvtc at ss, 1.26 V, 0 C sat 3.6 % low} 280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MN2 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=S}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=VSS}
T {W 7u L 0.13u: gm R about 2.5 with R1. L 0.13u gives g a slight rise with temperature that offsets the trip's. The bias block's replica MR1 must follow this device} 520 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1 w=0.5e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=S}
C {lab_pin.sym} 720 30 0 0 {name=l14 lab=VSS}
T {rppd L 8u, about 4.2 kOhm: g near 0.6/R, so Kvtc follows R as IREF does} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN3 l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l15 lab=Y}
C {lab_pin.sym} 940 0 0 0 {name=l16 lab=VBNV}
C {lab_pin.sym} 980 30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=VSS}
T {3 VBNV units, as the bias block's diode: with MN2 they add up to the trim DAC's current} 1000 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=4.6e-6 l=4.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=X}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=VSS}
T {4.6 um with the first inverter's gates: the stage's thresholds in place at mid code, typical} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP4 l=0.2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l21 lab=VDDD}
C {lab_pin.sym} 1420 0 0 0 {name=l22 lab=X}
C {lab_pin.sym} 1460 30 0 0 {name=l23 lab=XB}
C {lab_pin.sym} 1460 0 0 0 {name=l24 lab=VDDD}
T {first inverter W 3u L 0.2u, pmos as wide as nmos. At L 0.13u its trip followed VDDD by different amounts at ss and ff, and Kvtc with it. Its gates are part of the ramp capacitance} 1480 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN4 l=0.2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l25 lab=XB}
C {lab_pin.sym} 1660 0 0 0 {name=l26 lab=X}
C {lab_pin.sym} 1700 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l29 lab=VDDD}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=XC}
C {lab_pin.sym} 20 200 0 0 {name=l32 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MN5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l33 lab=XC}
C {lab_pin.sym} 220 200 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 260 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 260 200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MP6 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l37 lab=VDDD}
C {lab_pin.sym} 460 200 0 0 {name=l38 lab=XC}
C {lab_pin.sym} 500 230 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 500 200 0 0 {name=l40 lab=VDDD}
T {drives the chain and three comparators. MN5 and MP6 sized up so the edge leaves soon after the trip} 520 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MN6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 700 200 0 0 {name=l42 lab=XC}
C {lab_pin.sym} 740 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 740 200 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=R2 w=0.5e-6 l=83e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l45 lab=Y}
C {lab_pin.sym} 960 230 0 0 {name=l46 lab=VSS}
T {rppd L 83u, about 43 kOhm: its current Y/R rises with VDDD, which holds Kvtc (swing over current squared) over the supply} 1000 130 0 0 0.2 0.2 {}
