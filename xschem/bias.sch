v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VREFP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VREFN}
C {ipin.sym} -400 60 0 0 {name=p15 lab=VCM}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=TRIM3}
C {opin.sym} -400 280 0 0 {name=p8 lab=LOOPA}
C {ipin.sym} -400 320 0 0 {name=p9 lab=LOOPB}
C {opin.sym} -400 360 0 0 {name=p10 lab=VBN}
C {opin.sym} -400 400 0 0 {name=p11 lab=VBP}
C {opin.sym} -400 440 0 0 {name=p12 lab=VBNV}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VDDA}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB1 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {two units take the 20 uA of IBIAS} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MB2 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {tail, 20 uA} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MA1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=MIRROR}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=FORCE}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
T {input pair, small so the FORCE pole stays high} 1000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MA2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=LOOPA}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=VREFP}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=VSS}
T {as MA1} 1520 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MA3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 1 {name=l17 lab=MIRROR}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=MIRROR}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 2100 0 0 1 {name=l20 lab=VDDA}
T {load mirror, L 1u} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MA4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l21 lab=LOOPA}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=MIRROR}
C {lab_pin.sym} 2620 -30 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 2620 0 0 1 {name=l24 lab=VDDA}
T {as MA3} 2560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 0 0 0 {name=CC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l25 lab=LOOPB}
C {lab_pin.sym} 3120 30 0 1 {name=l26 lab=VDDA}
T {dominant pole on the mirror gates} 3080 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 0 0 0 {name=MP0 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 30 0 1 {name=l27 lab=FORCE}
C {lab_pin.sym} 3620 0 0 0 {name=l28 lab=LOOPB}
C {lab_pin.sym} 3660 -30 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 3660 0 0 1 {name=l30 lab=VDDA}
T {unit, carries IREF} 3600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=RREF w=0.5u l=86u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 330 0 1 {name=l31 lab=FORCE}
C {lab_pin.sym} 0 390 0 1 {name=l32 lab=VREFN}
T {40 kOhm: IREF 10 uA at 0.4 V} -40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 1 {name=l33 lab=VBN}
C {lab_pin.sym} 500 360 0 0 {name=l34 lab=LOOPB}
C {lab_pin.sym} 540 330 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 540 360 0 1 {name=l36 lab=VDDA}
T {unit, feeds the VBN diode} 480 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 360 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l37 lab=VBN}
C {lab_pin.sym} 1020 360 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 1060 390 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1060 360 0 1 {name=l40 lab=VSS}
T {unit diode} 1000 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 360 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 330 0 1 {name=l41 lab=VBP}
C {lab_pin.sym} 1540 360 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 1580 390 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1580 360 0 1 {name=l44 lab=VSS}
T {unit, feeds the VBP diode} 1520 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 360 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 390 0 1 {name=l45 lab=VBP}
C {lab_pin.sym} 2060 360 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 2100 330 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 2100 360 0 1 {name=l48 lab=VDDA}
T {unit diode} 2040 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 360 0 0 {name=MN3 l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 330 0 1 {name=l49 lab=VBNV}
C {lab_pin.sym} 2580 360 0 0 {name=l50 lab=VBNV}
C {lab_pin.sym} 2620 390 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2620 360 0 1 {name=l52 lab=VSS}
T {three units, as each VTC's MN3, so a VTC's MN3 and MN2 add up to the DAC's current} 2560 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 360 0 0 {name=MP3 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 390 0 1 {name=l53 lab=VBNV}
C {lab_pin.sym} 3100 360 0 0 {name=l54 lab=LOOPB}
C {lab_pin.sym} 3140 330 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 3140 360 0 1 {name=l56 lab=VDDA}
T {base, 4 units} 3080 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 360 0 0 {name=MP4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 390 0 1 {name=l57 lab=VBNV}
C {lab_pin.sym} 3620 360 0 0 {name=l58 lab=LOOPB}
C {lab_pin.sym} 3660 330 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 3660 360 0 1 {name=l60 lab=VDDA}
T {base remainder, sets Kvtc at typical} 3600 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MD0 l=1u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l61 lab=DAC0}
C {lab_pin.sym} -20 720 0 0 {name=l62 lab=LOOPB}
C {lab_pin.sym} 20 690 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 20 720 0 1 {name=l64 lab=VDDA}
T {1 LSB} -40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l65 lab=DAC0}
C {lab_pin.sym} 500 720 0 0 {name=l66 lab=TRIM0}
C {lab_pin.sym} 540 750 0 1 {name=l67 lab=VBNV}
C {lab_pin.sym} 540 720 0 1 {name=l68 lab=VSS}
T {bit switch, Vgs 0.7 V at the diode} 480 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 720 0 0 {name=MD1 l=1u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l69 lab=DAC1}
C {lab_pin.sym} 1020 720 0 0 {name=l70 lab=LOOPB}
C {lab_pin.sym} 1060 690 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 1060 720 0 1 {name=l72 lab=VDDA}
T {2 LSB} 1000 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 720 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l73 lab=DAC1}
C {lab_pin.sym} 1540 720 0 0 {name=l74 lab=TRIM1}
C {lab_pin.sym} 1580 750 0 1 {name=l75 lab=VBNV}
C {lab_pin.sym} 1580 720 0 1 {name=l76 lab=VSS}
T {bit switch, Vgs 0.7 V at the diode} 1520 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 720 0 0 {name=MD2 l=1u w=1.59u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 750 0 1 {name=l77 lab=DAC2}
C {lab_pin.sym} 2060 720 0 0 {name=l78 lab=LOOPB}
C {lab_pin.sym} 2100 690 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 2100 720 0 1 {name=l80 lab=VDDA}
T {4 LSB} 2040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 720 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 690 0 1 {name=l81 lab=DAC2}
C {lab_pin.sym} 2580 720 0 0 {name=l82 lab=TRIM2}
C {lab_pin.sym} 2620 750 0 1 {name=l83 lab=VBNV}
C {lab_pin.sym} 2620 720 0 1 {name=l84 lab=VSS}
T {bit switch, Vgs 0.7 V at the diode} 2560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 720 0 0 {name=MD3 l=1u w=3.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 750 0 1 {name=l85 lab=DAC3}
C {lab_pin.sym} 3100 720 0 0 {name=l86 lab=LOOPB}
C {lab_pin.sym} 3140 690 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 3140 720 0 1 {name=l88 lab=VDDA}
T {8 LSB} 3080 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 720 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 690 0 1 {name=l89 lab=DAC3}
C {lab_pin.sym} 3620 720 0 0 {name=l90 lab=TRIM3}
C {lab_pin.sym} 3660 750 0 1 {name=l91 lab=VBNV}
C {lab_pin.sym} 3660 720 0 1 {name=l92 lab=VSS}
T {bit switch, Vgs 0.7 V at the diode} 3600 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CDN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l93 lab=VBN}
C {lab_pin.sym} 0 1230 0 1 {name=l94 lab=VSS}
T {1 pF, holds VBN within a few mV when the chains switch} -40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1200 0 0 {name=CDP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 520 1230 0 1 {name=l96 lab=VBP}
T {1 pF to the supply that VBP's diode hangs from} 480 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1200 0 0 {name=CDV model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 1 {name=l97 lab=VBNV}
C {lab_pin.sym} 1040 1230 0 1 {name=l98 lab=VSS}
T {1 pF, VBNV jumped 35 mV when the VTCs started} 1000 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MR1 l=0.13u w=7.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l99 lab=VBNV}
C {lab_pin.sym} 1540 1200 0 0 {name=l100 lab=VCM}
C {lab_pin.sym} 1580 1230 0 1 {name=l101 lab=RS}
C {lab_pin.sym} 1580 1200 0 1 {name=l102 lab=VSS}
T {replica of a VTC's MN2 and R1 at VCM, takes its current out of the DAC's. W and 1/R are 8 % over the VTC's, so the ramp current falls a little where MN2 carries more, hot and at ff} 1520 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 1200 0 0 {name=RR1 w=0.5e-6 l=7.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 1170 0 1 {name=l103 lab=RS}
C {lab_pin.sym} 2080 1230 0 1 {name=l104 lab=VSS}
T {drain on VBNV, which sits up to 0.2 V below a VTC's Y during the ramp (most at ff)} 2040 1260 0 0 0.2 0.2 {}
