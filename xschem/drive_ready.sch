v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 40 0 0 {name=p2 lab=RDY}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VCM}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=HIB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {copy of a unit's HI pre-driver} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=HIB}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {as MND of the unit} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MDRV l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=DBOT}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=HIB}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=VREFP}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VDDA}
T {copy of a unit's HI driver} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CU model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l13 lab=DBOT}
C {lab_pin.sym} 1560 30 0 1 {name=l14 lab=VCM}
T {60 fF unit, top plate near VCM as in the array} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MPARK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l15 lab=DBOT}
C {lab_pin.sym} 2060 0 0 0 {name=l16 lab=HIB}
C {lab_pin.sym} 2100 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 2100 0 0 1 {name=l18 lab=VSS}
T {parks the dummy plate at VSS between drives, so it swings rail to VREFP} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l19 lab=SB}
C {lab_pin.sym} -20 360 0 0 {name=l20 lab=DBOT}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=VDDD}
C {lab_pin.sym} 20 360 0 1 {name=l22 lab=VDDD}
T {weak, so the sense threshold sits near 0.5 V, about two thirds of the plate's swing} -40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=MNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l23 lab=SB}
C {lab_pin.sym} 500 360 0 0 {name=l24 lab=DBOT}
C {lab_pin.sym} 540 390 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 540 360 0 1 {name=l26 lab=VSS}
T {sense} 480 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 360 0 0 {name=MPT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 390 0 1 {name=l27 lab=S1}
C {lab_pin.sym} 1020 360 0 0 {name=l28 lab=SB}
C {lab_pin.sym} 1060 330 0 1 {name=l29 lab=VDDD}
C {lab_pin.sym} 1060 360 0 1 {name=l30 lab=VDDD}
T {minimum: the sense edge already trails the units' settling} 1000 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=MNT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l31 lab=S1}
C {lab_pin.sym} 1540 360 0 0 {name=l32 lab=SB}
C {lab_pin.sym} 1580 390 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1580 360 0 1 {name=l34 lab=VSS}
T {as MPT1} 1520 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 360 0 0 {name=MPT2 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 390 0 1 {name=l35 lab=RDYB}
C {lab_pin.sym} 2060 360 0 0 {name=l36 lab=S1}
C {lab_pin.sym} 2100 330 0 1 {name=l37 lab=VDDD}
C {lab_pin.sym} 2100 360 0 1 {name=l38 lab=VDDD}
T {L 0.25u holds RDY about 90 ps past 0.5 mV settling at fast} 2040 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 360 0 0 {name=MNT2 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 330 0 1 {name=l39 lab=RDYB}
C {lab_pin.sym} 2580 360 0 0 {name=l40 lab=S1}
C {lab_pin.sym} 2620 390 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 2620 360 0 1 {name=l42 lab=VSS}
T {as MPT2} 2560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l43 lab=RDY}
C {lab_pin.sym} -20 720 0 0 {name=l44 lab=RDYB}
C {lab_pin.sym} 20 690 0 1 {name=l45 lab=VDDD}
C {lab_pin.sym} 20 720 0 1 {name=l46 lab=VDDD}
T {drives the phase generator's input} -40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l47 lab=RDY}
C {lab_pin.sym} 500 720 0 0 {name=l48 lab=RDYB}
C {lab_pin.sym} 540 750 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 540 720 0 1 {name=l50 lab=VSS}
T {output stage} 480 780 0 0 0.2 0.2 {}
