* fia block bench: held residues through CDAC top plates into the FIA, window from its replica
* rshunt: the operating point failed at ss, 1.26 V, 0 C without it
.option method=gear reltol=1e-4 rshunt=1e12

* START after CLK rise by corner (typical 2.0 ns, slow 2.9 ns)
.param slow = {vdd < 1.17 ? 1 : 0}
.param fast = {vdd > 1.23 ? 1 : 0}
.param tstart = {slow ? 2.9n : fast ? 1.6n : 2.0n}
.param t1 = 2n
.param t2 = 12n
.param qinj = 1f

* supplies and references
vdda vdda 0 {vdd}
vddaf0 vddaf0 0 {vdd}
vddar0 vddar0 0 {vdd}
vddd vddd 0 {vddd}
vddd0 vddd0 0 {vddd}
vrefp vrefps 0 0.8
vrefn vrefns 0 0.4
vcm vcms 0 0.6
rrefp vrefps vrefp 5
rrefn vrefns vrefn 5
rcm vcms vcm 5

* VBN as the bias block makes it, one IREF unit into a diode, decoupled
ibn vdda vbn 10u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xcbn vbn 0 cap_cmim w=26u l=26u m=1

* phases through 50 ohm, CLK rises at t1 and t2
vclk clks 0 pwl(0 0 {t1} 0 {t1 + 50p} {vdd} {t1 + 5n} {vdd} {t1 + 5.05n} 0 {t2} 0 {t2 + 50p} {vdd} {t2 + 5n} {vdd} {t2 + 5.05n} 0)
rclk clks clk 50
vresv resvs 0 pwl(0 {vdd} {t1} {vdd} {t1 + 50p} 0 {t1 + 5.05n} 0 {t1 + 5.1n} {vdd} {t2} {vdd} {t2 + 50p} 0 {t2 + 5.05n} 0 {t2 + 5.1n} {vdd})
rresv resvs resv 50
vrst rsts 0 pwl(0 {vdd} {t1 + 0.3n} {vdd} {t1 + 0.35n} 0 {t1 + 5.05n} 0 {t1 + 5.1n} {vdd} {t2 + 0.3n} {vdd} {t2 + 0.35n} 0 {t2 + 5.05n} 0 {t2 + 5.1n} {vdd})
rrst rsts rst 50
vrstout rstouts 0 pwl(0 {vdd} {t1 + tstart - 0.1n} {vdd} {t1 + tstart - 0.05n} 0 {t2 + 0.1n} 0 {t2 + 0.15n} {vdd} {t2 + tstart - 0.1n} {vdd} {t2 + tstart - 0.05n} 0)
rrstout rstouts rstout 50
vstart starts 0 pwl(0 0 {t1 + tstart} 0 {t1 + tstart + 50p} {vdd} {t1 + 5.05n} {vdd} {t1 + 5.1n} 0 {t2 + tstart} 0 {t2 + tstart + 50p} {vdd} {t2 + 5.05n} {vdd} {t2 + 5.1n} 0)
rstart starts start 50
* top-plate switch gate, boosted to VCM + VDDA as in the CDAC
vtopg topgs 0 pwl(0 {vdd + 0.6} {t1 + 0.1n} {vdd + 0.6} {t1 + 0.15n} 0 {t1 + 5.1n} 0 {t1 + 5.15n} {vdd + 0.6} {t2 + 0.1n} {vdd + 0.6} {t2 + 0.15n} 0 {t2 + 5.1n} 0 {t2 + 5.15n} {vdd + 0.6})
rtopg topgs topg 50

* Each case is one FIA with its own replica, as in the stage. The CDAC half of each side is one
* 480 fF cap_cmim whose bottom plate steps by half the residue through 100 ohm after the top
* plate is released at VCM. 60 fF stands in for the VTC input and wire on each top plate. The
* load is the next stage's network: bootstrap, 4u switch, 240 fF cap_cmim, 15 fF of wire.
* case 0: residue 0 mV
vbp0 bps0 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6000 {t1 + 5.3n} 0.6000 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6000 {t2 + 5.3n} 0.6000 {t2 + 5.35n} 0.6)
rbp0 bps0 bp0 100
xcp0 inp0 bp0 cap_cmim w=17.9u l=17.9u m=1
ctp0 inp0 0 60f
xtp0 inp0 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn0 bns0 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6000 {t1 + 5.3n} 0.6000 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6000 {t2 + 5.3n} 0.6000 {t2 + 5.35n} 0.6)
rbn0 bns0 bn0 100
xcn0 inn0 bn0 cap_cmim w=17.9u l=17.9u m=1
ctn0 inn0 0 60f
xtn0 inn0 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrep0 start rst ramp0 integ0 resv vbn vrefp vrefn vcm vddar0 vddd0 0 fia_replica
xfia0 inp0 inn0 outp0 outn0 integ0 rstout resv vcm vddaf0 0 fia
xnbp0 outp0 ngp0 clk vdda 0 bootstrap
xnsp0 outp0 ngp0 hp0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp0 hp0 vcm cap_cmim w=12.6u l=12.6u m=1
cwp0 outp0 0 15f
xnbn0 outn0 ngn0 clk vdda 0 bootstrap
xnsn0 outn0 ngn0 hn0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncn0 hn0 vcm cap_cmim w=12.6u l=12.6u m=1
cwn0 outn0 0 15f
* case 1: residue 10 mV
vbp1 bps1 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6050 {t1 + 5.3n} 0.6050 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6050 {t2 + 5.3n} 0.6050 {t2 + 5.35n} 0.6)
rbp1 bps1 bp1 100
xcp1 inp1 bp1 cap_cmim w=17.9u l=17.9u m=1
ctp1 inp1 0 60f
xtp1 inp1 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn1 bns1 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.5950 {t1 + 5.3n} 0.5950 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.5950 {t2 + 5.3n} 0.5950 {t2 + 5.35n} 0.6)
rbn1 bns1 bn1 100
xcn1 inn1 bn1 cap_cmim w=17.9u l=17.9u m=1
ctn1 inn1 0 60f
xtn1 inn1 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrep1 start rst ramp1 integ1 resv vbn vrefp vrefn vcm vdda vddd 0 fia_replica
xfia1 inp1 inn1 outp1 outn1 integ1 rstout resv vcm vdda 0 fia
xnbp1 outp1 ngp1 clk vdda 0 bootstrap
xnsp1 outp1 ngp1 hp1 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp1 hp1 vcm cap_cmim w=12.6u l=12.6u m=1
cwp1 outp1 0 15f
xnbn1 outn1 ngn1 clk vdda 0 bootstrap
xnsn1 outn1 ngn1 hn1 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncn1 hn1 vcm cap_cmim w=12.6u l=12.6u m=1
cwn1 outn1 0 15f
* case 2: residue -10 mV
vbp2 bps2 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.5950 {t1 + 5.3n} 0.5950 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.5950 {t2 + 5.3n} 0.5950 {t2 + 5.35n} 0.6)
rbp2 bps2 bp2 100
xcp2 inp2 bp2 cap_cmim w=17.9u l=17.9u m=1
ctp2 inp2 0 60f
xtp2 inp2 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn2 bns2 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6050 {t1 + 5.3n} 0.6050 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6050 {t2 + 5.3n} 0.6050 {t2 + 5.35n} 0.6)
rbn2 bns2 bn2 100
xcn2 inn2 bn2 cap_cmim w=17.9u l=17.9u m=1
ctn2 inn2 0 60f
xtn2 inn2 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrep2 start rst ramp2 integ2 resv vbn vrefp vrefn vcm vdda vddd 0 fia_replica
xfia2 inp2 inn2 outp2 outn2 integ2 rstout resv vcm vdda 0 fia
xnbp2 outp2 ngp2 clk vdda 0 bootstrap
xnsp2 outp2 ngp2 hp2 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp2 hp2 vcm cap_cmim w=12.6u l=12.6u m=1
cwp2 outp2 0 15f
xnbn2 outn2 ngn2 clk vdda 0 bootstrap
xnsn2 outn2 ngn2 hn2 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncn2 hn2 vcm cap_cmim w=12.6u l=12.6u m=1
cwn2 outn2 0 15f
* case 3: residue 20 mV
vbp3 bps3 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6100 {t1 + 5.3n} 0.6100 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6100 {t2 + 5.3n} 0.6100 {t2 + 5.35n} 0.6)
rbp3 bps3 bp3 100
xcp3 inp3 bp3 cap_cmim w=17.9u l=17.9u m=1
ctp3 inp3 0 60f
xtp3 inp3 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn3 bns3 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.5900 {t1 + 5.3n} 0.5900 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.5900 {t2 + 5.3n} 0.5900 {t2 + 5.35n} 0.6)
rbn3 bns3 bn3 100
xcn3 inn3 bn3 cap_cmim w=17.9u l=17.9u m=1
ctn3 inn3 0 60f
xtn3 inn3 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrep3 start rst ramp3 integ3 resv vbn vrefp vrefn vcm vdda vddd 0 fia_replica
xfia3 inp3 inn3 outp3 outn3 integ3 rstout resv vcm vdda 0 fia
xnbp3 outp3 ngp3 clk vdda 0 bootstrap
xnsp3 outp3 ngp3 hp3 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp3 hp3 vcm cap_cmim w=12.6u l=12.6u m=1
cwp3 outp3 0 15f
xnbn3 outn3 ngn3 clk vdda 0 bootstrap
xnsn3 outn3 ngn3 hn3 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncn3 hn3 vcm cap_cmim w=12.6u l=12.6u m=1
cwn3 outn3 0 15f
* case 4: residue -20 mV
vbp4 bps4 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.5900 {t1 + 5.3n} 0.5900 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.5900 {t2 + 5.3n} 0.5900 {t2 + 5.35n} 0.6)
rbp4 bps4 bp4 100
xcp4 inp4 bp4 cap_cmim w=17.9u l=17.9u m=1
ctp4 inp4 0 60f
xtp4 inp4 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn4 bns4 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6100 {t1 + 5.3n} 0.6100 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6100 {t2 + 5.3n} 0.6100 {t2 + 5.35n} 0.6)
rbn4 bns4 bn4 100
xcn4 inn4 bn4 cap_cmim w=17.9u l=17.9u m=1
ctn4 inn4 0 60f
xtn4 inn4 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrep4 start rst ramp4 integ4 resv vbn vrefp vrefn vcm vdda vddd 0 fia_replica
xfia4 inp4 inn4 outp4 outn4 integ4 rstout resv vcm vdda 0 fia
xnbp4 outp4 ngp4 clk vdda 0 bootstrap
xnsp4 outp4 ngp4 hp4 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp4 hp4 vcm cap_cmim w=12.6u l=12.6u m=1
cwp4 outp4 0 15f
xnbn4 outn4 ngn4 clk vdda 0 bootstrap
xnsn4 outn4 ngn4 hn4 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncn4 hn4 vcm cap_cmim w=12.6u l=12.6u m=1
cwn4 outn4 0 15f
* case 5: residue 30 mV
vbp5 bps5 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6150 {t1 + 5.3n} 0.6150 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6150 {t2 + 5.3n} 0.6150 {t2 + 5.35n} 0.6)
rbp5 bps5 bp5 100
xcp5 inp5 bp5 cap_cmim w=17.9u l=17.9u m=1
ctp5 inp5 0 60f
xtp5 inp5 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn5 bns5 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.5850 {t1 + 5.3n} 0.5850 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.5850 {t2 + 5.3n} 0.5850 {t2 + 5.35n} 0.6)
rbn5 bns5 bn5 100
xcn5 inn5 bn5 cap_cmim w=17.9u l=17.9u m=1
ctn5 inn5 0 60f
xtn5 inn5 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrep5 start rst ramp5 integ5 resv vbn vrefp vrefn vcm vdda vddd 0 fia_replica
xfia5 inp5 inn5 outp5 outn5 integ5 rstout resv vcm vdda 0 fia
xnbp5 outp5 ngp5 clk vdda 0 bootstrap
xnsp5 outp5 ngp5 hp5 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp5 hp5 vcm cap_cmim w=12.6u l=12.6u m=1
cwp5 outp5 0 15f
xnbn5 outn5 ngn5 clk vdda 0 bootstrap
xnsn5 outn5 ngn5 hn5 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncn5 hn5 vcm cap_cmim w=12.6u l=12.6u m=1
cwn5 outn5 0 15f
* case 6: residue -30 mV
vbp6 bps6 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.5850 {t1 + 5.3n} 0.5850 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.5850 {t2 + 5.3n} 0.5850 {t2 + 5.35n} 0.6)
rbp6 bps6 bp6 100
xcp6 inp6 bp6 cap_cmim w=17.9u l=17.9u m=1
ctp6 inp6 0 60f
xtp6 inp6 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn6 bns6 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6150 {t1 + 5.3n} 0.6150 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6150 {t2 + 5.3n} 0.6150 {t2 + 5.35n} 0.6)
rbn6 bns6 bn6 100
xcn6 inn6 bn6 cap_cmim w=17.9u l=17.9u m=1
ctn6 inn6 0 60f
xtn6 inn6 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrep6 start rst ramp6 integ6 resv vbn vrefp vrefn vcm vdda vddd 0 fia_replica
xfia6 inp6 inn6 outp6 outn6 integ6 rstout resv vcm vdda 0 fia
xnbp6 outp6 ngp6 clk vdda 0 bootstrap
xnsp6 outp6 ngp6 hp6 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp6 hp6 vcm cap_cmim w=12.6u l=12.6u m=1
cwp6 outp6 0 15f
xnbn6 outn6 ngn6 clk vdda 0 bootstrap
xnsn6 outn6 ngn6 hn6 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncn6 hn6 vcm cap_cmim w=12.6u l=12.6u m=1
cwn6 outn6 0 15f
* case 7: residue 40 mV
vbp7 bps7 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6200 {t1 + 5.3n} 0.6200 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6200 {t2 + 5.3n} 0.6200 {t2 + 5.35n} 0.6)
rbp7 bps7 bp7 100
xcp7 inp7 bp7 cap_cmim w=17.9u l=17.9u m=1
ctp7 inp7 0 60f
xtp7 inp7 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn7 bns7 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.5800 {t1 + 5.3n} 0.5800 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.5800 {t2 + 5.3n} 0.5800 {t2 + 5.35n} 0.6)
rbn7 bns7 bn7 100
xcn7 inn7 bn7 cap_cmim w=17.9u l=17.9u m=1
ctn7 inn7 0 60f
xtn7 inn7 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrep7 start rst ramp7 integ7 resv vbn vrefp vrefn vcm vdda vddd 0 fia_replica
xfia7 inp7 inn7 outp7 outn7 integ7 rstout resv vcm vdda 0 fia
xnbp7 outp7 ngp7 clk vdda 0 bootstrap
xnsp7 outp7 ngp7 hp7 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp7 hp7 vcm cap_cmim w=12.6u l=12.6u m=1
cwp7 outp7 0 15f
xnbn7 outn7 ngn7 clk vdda 0 bootstrap
xnsn7 outn7 ngn7 hn7 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncn7 hn7 vcm cap_cmim w=12.6u l=12.6u m=1
cwn7 outn7 0 15f
* case 8: residue -40 mV
vbp8 bps8 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.5800 {t1 + 5.3n} 0.5800 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.5800 {t2 + 5.3n} 0.5800 {t2 + 5.35n} 0.6)
rbp8 bps8 bp8 100
xcp8 inp8 bp8 cap_cmim w=17.9u l=17.9u m=1
ctp8 inp8 0 60f
xtp8 inp8 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn8 bns8 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6200 {t1 + 5.3n} 0.6200 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6200 {t2 + 5.3n} 0.6200 {t2 + 5.35n} 0.6)
rbn8 bns8 bn8 100
xcn8 inn8 bn8 cap_cmim w=17.9u l=17.9u m=1
ctn8 inn8 0 60f
xtn8 inn8 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrep8 start rst ramp8 integ8 resv vbn vrefp vrefn vcm vdda vddd 0 fia_replica
xfia8 inp8 inn8 outp8 outn8 integ8 rstout resv vcm vdda 0 fia
xnbp8 outp8 ngp8 clk vdda 0 bootstrap
xnsp8 outp8 ngp8 hp8 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp8 hp8 vcm cap_cmim w=12.6u l=12.6u m=1
cwp8 outp8 0 15f
xnbn8 outn8 ngn8 clk vdda 0 bootstrap
xnsn8 outn8 ngn8 hn8 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncn8 hn8 vcm cap_cmim w=12.6u l=12.6u m=1
cwn8 outn8 0 15f
* case 9: residue 50 mV
vbp9 bps9 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6250 {t1 + 5.3n} 0.6250 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6250 {t2 + 5.3n} 0.6250 {t2 + 5.35n} 0.6)
rbp9 bps9 bp9 100
xcp9 inp9 bp9 cap_cmim w=17.9u l=17.9u m=1
ctp9 inp9 0 60f
xtp9 inp9 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn9 bns9 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.5750 {t1 + 5.3n} 0.5750 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.5750 {t2 + 5.3n} 0.5750 {t2 + 5.35n} 0.6)
rbn9 bns9 bn9 100
xcn9 inn9 bn9 cap_cmim w=17.9u l=17.9u m=1
ctn9 inn9 0 60f
xtn9 inn9 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrep9 start rst ramp9 integ9 resv vbn vrefp vrefn vcm vdda vddd 0 fia_replica
xfia9 inp9 inn9 outp9 outn9 integ9 rstout resv vcm vdda 0 fia
xnbp9 outp9 ngp9 clk vdda 0 bootstrap
xnsp9 outp9 ngp9 hp9 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp9 hp9 vcm cap_cmim w=12.6u l=12.6u m=1
cwp9 outp9 0 15f
xnbn9 outn9 ngn9 clk vdda 0 bootstrap
xnsn9 outn9 ngn9 hn9 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncn9 hn9 vcm cap_cmim w=12.6u l=12.6u m=1
cwn9 outn9 0 15f
* case 10: residue -50 mV
vbp10 bps10 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.5750 {t1 + 5.3n} 0.5750 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.5750 {t2 + 5.3n} 0.5750 {t2 + 5.35n} 0.6)
rbp10 bps10 bp10 100
xcp10 inp10 bp10 cap_cmim w=17.9u l=17.9u m=1
ctp10 inp10 0 60f
xtp10 inp10 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn10 bns10 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6250 {t1 + 5.3n} 0.6250 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6250 {t2 + 5.3n} 0.6250 {t2 + 5.35n} 0.6)
rbn10 bns10 bn10 100
xcn10 inn10 bn10 cap_cmim w=17.9u l=17.9u m=1
ctn10 inn10 0 60f
xtn10 inn10 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrep10 start rst ramp10 integ10 resv vbn vrefp vrefn vcm vdda vddd 0 fia_replica
xfia10 inp10 inn10 outp10 outn10 integ10 rstout resv vcm vdda 0 fia
xnbp10 outp10 ngp10 clk vdda 0 bootstrap
xnsp10 outp10 ngp10 hp10 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp10 hp10 vcm cap_cmim w=12.6u l=12.6u m=1
cwp10 outp10 0 15f
xnbn10 outn10 ngn10 clk vdda 0 bootstrap
xnsn10 outn10 ngn10 hn10 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncn10 hn10 vcm cap_cmim w=12.6u l=12.6u m=1
cwn10 outn10 0 15f
* case 11: residue 100 mV
vbp11 bps11 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6500 {t1 + 5.3n} 0.6500 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6500 {t2 + 5.3n} 0.6500 {t2 + 5.35n} 0.6)
rbp11 bps11 bp11 100
xcp11 inp11 bp11 cap_cmim w=17.9u l=17.9u m=1
ctp11 inp11 0 60f
xtp11 inp11 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn11 bns11 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.5500 {t1 + 5.3n} 0.5500 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.5500 {t2 + 5.3n} 0.5500 {t2 + 5.35n} 0.6)
rbn11 bns11 bn11 100
xcn11 inn11 bn11 cap_cmim w=17.9u l=17.9u m=1
ctn11 inn11 0 60f
xtn11 inn11 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrep11 start rst ramp11 integ11 resv vbn vrefp vrefn vcm vdda vddd 0 fia_replica
xfia11 inp11 inn11 outp11 outn11 integ11 rstout resv vcm vdda 0 fia
xnbp11 outp11 ngp11 clk vdda 0 bootstrap
xnsp11 outp11 ngp11 hp11 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp11 hp11 vcm cap_cmim w=12.6u l=12.6u m=1
cwp11 outp11 0 15f
xnbn11 outn11 ngn11 clk vdda 0 bootstrap
xnsn11 outn11 ngn11 hn11 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncn11 hn11 vcm cap_cmim w=12.6u l=12.6u m=1
cwn11 outn11 0 15f
* case 12: residue -100 mV
vbp12 bps12 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.5500 {t1 + 5.3n} 0.5500 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.5500 {t2 + 5.3n} 0.5500 {t2 + 5.35n} 0.6)
rbp12 bps12 bp12 100
xcp12 inp12 bp12 cap_cmim w=17.9u l=17.9u m=1
ctp12 inp12 0 60f
xtp12 inp12 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn12 bns12 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6500 {t1 + 5.3n} 0.6500 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6500 {t2 + 5.3n} 0.6500 {t2 + 5.35n} 0.6)
rbn12 bns12 bn12 100
xcn12 inn12 bn12 cap_cmim w=17.9u l=17.9u m=1
ctn12 inn12 0 60f
xtn12 inn12 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrep12 start rst ramp12 integ12 resv vbn vrefp vrefn vcm vdda vddd 0 fia_replica
xfia12 inp12 inn12 outp12 outn12 integ12 rstout resv vcm vdda 0 fia
xnbp12 outp12 ngp12 clk vdda 0 bootstrap
xnsp12 outp12 ngp12 hp12 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp12 hp12 vcm cap_cmim w=12.6u l=12.6u m=1
cwp12 outp12 0 15f
xnbn12 outn12 ngn12 clk vdda 0 bootstrap
xnsn12 outn12 ngn12 hn12 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncn12 hn12 vcm cap_cmim w=12.6u l=12.6u m=1
cwn12 outn12 0 15f
* case 13: residue 0 mV, 1 fC into RAMP
vbp13 bps13 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6000 {t1 + 5.3n} 0.6000 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6000 {t2 + 5.3n} 0.6000 {t2 + 5.35n} 0.6)
rbp13 bps13 bp13 100
xcp13 inp13 bp13 cap_cmim w=17.9u l=17.9u m=1
ctp13 inp13 0 60f
xtp13 inp13 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn13 bns13 0 pwl(0 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6000 {t1 + 5.3n} 0.6000 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6000 {t2 + 5.3n} 0.6000 {t2 + 5.35n} 0.6)
rbn13 bns13 bn13 100
xcn13 inn13 bn13 cap_cmim w=17.9u l=17.9u m=1
ctn13 inn13 0 60f
xtn13 inn13 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrep13 start rst ramp13 integ13 resv vbn vrefp vrefn vcm vdda vddd 0 fia_replica
xfia13 inp13 inn13 outp13 outn13 integ13 rstout resv vcm vdda 0 fia
xnbp13 outp13 ngp13 clk vdda 0 bootstrap
xnsp13 outp13 ngp13 hp13 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncp13 hp13 vcm cap_cmim w=12.6u l=12.6u m=1
cwp13 outp13 0 15f
xnbn13 outn13 ngn13 clk vdda 0 bootstrap
xnsn13 outn13 ngn13 hn13 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xncn13 hn13 vcm cap_cmim w=12.6u l=12.6u m=1
cwn13 outn13 0 15f
* the cut-off clock's charge, as a short current pulse after START
iinj 0 ramp13 pwl(0 0 {t2 + tstart + 0.35n} 0 {t2 + tstart + 0.36n} {qinj / 100p} {t2 + tstart + 0.46n} {qinj / 100p} {t2 + tstart + 0.47n} 0)

.save v(hp0) v(hn0) v(inp0) v(inn0) v(hp1) v(hn1) v(inp1) v(inn1) v(hp2) v(hn2) v(inp2) v(inn2) v(hp3) v(hn3) v(inp3) v(inn3) v(hp4) v(hn4) v(inp4) v(inn4) v(hp5) v(hn5) v(inp5) v(inn5) v(hp6) v(hn6) v(inp6) v(inn6) v(hp7) v(hn7) v(inp7) v(inn7) v(hp8) v(hn8) v(inp8) v(inn8) v(hp9) v(hn9) v(inp9) v(inn9) v(hp10) v(hn10) v(inp10) v(inn10) v(hp11) v(hn11) v(inp11) v(inn11) v(hp12) v(hn12) v(inp12) v(inn12) v(integ0) v(integ13) v(ramp0) v(xrep0.rampb) v(xrep0.xh) v(xrep0.xl) v(outp0) v(outn0) i(vddaf0) i(vddar0) i(vddd0) v(clk) v(outp9) v(outn9) v(xfia9.ncp) v(xfia9.ncn) v(xfia9.pcp) v(xfia9.pcn) v(outp10) v(outn10) v(xfia10.ncp) v(xfia10.ncn) v(xfia10.pcp) v(xfia10.pcn)
.tran 5p 18n

.control
set num_threads=1
run

* window and cut-off, first conversion after power-up and the next
meas tran trise1 when v(integ0)=0.6 rise=1
meas tran tfall1 when v(integ0)=0.6 fall=1
meas tran trise2 when v(integ0)=0.6 rise=2
meas tran tfall2 when v(integ0)=0.6 fall=2
meas tran tfallq when v(integ13)=0.6 fall=2
meas tran tclk when v(clk)=0.6 fall=2
let rdiff = v(ramp0) - v(xrep0.rampb)
meas tran tr75 when rdiff=0.2 fall=2
meas tran tr65 when rdiff=0.05 fall=2
meas tran vxh find v(xrep0.xh) at=11.9n
meas tran vxl find v(xrep0.xl) at=11.9n
meas tran iaf avg i(vddaf0) from=7.5n to=17.5n
meas tran iar avg i(vddar0) from=7.5n to=17.5n
meas tran idd avg i(vddd0) from=7.5n to=17.5n

* held residues: top plates before START, next stage after CLK fall
meas tran yp0 find v(hp0) at=17.6n
meas tran yn0 find v(hn0) at=17.6n
meas tran tp0 find v(inp0) at=13.45n
meas tran tn0 find v(inn0) at=13.45n
meas tran yp1 find v(hp1) at=17.6n
meas tran yn1 find v(hn1) at=17.6n
meas tran tp1 find v(inp1) at=13.45n
meas tran tn1 find v(inn1) at=13.45n
meas tran yp2 find v(hp2) at=17.6n
meas tran yn2 find v(hn2) at=17.6n
meas tran tp2 find v(inp2) at=13.45n
meas tran tn2 find v(inn2) at=13.45n
meas tran yp3 find v(hp3) at=17.6n
meas tran yn3 find v(hn3) at=17.6n
meas tran tp3 find v(inp3) at=13.45n
meas tran tn3 find v(inn3) at=13.45n
meas tran yp4 find v(hp4) at=17.6n
meas tran yn4 find v(hn4) at=17.6n
meas tran tp4 find v(inp4) at=13.45n
meas tran tn4 find v(inn4) at=13.45n
meas tran yp5 find v(hp5) at=17.6n
meas tran yn5 find v(hn5) at=17.6n
meas tran tp5 find v(inp5) at=13.45n
meas tran tn5 find v(inn5) at=13.45n
meas tran yp6 find v(hp6) at=17.6n
meas tran yn6 find v(hn6) at=17.6n
meas tran tp6 find v(inp6) at=13.45n
meas tran tn6 find v(inn6) at=13.45n
meas tran yp7 find v(hp7) at=17.6n
meas tran yn7 find v(hn7) at=17.6n
meas tran tp7 find v(inp7) at=13.45n
meas tran tn7 find v(inn7) at=13.45n
meas tran yp8 find v(hp8) at=17.6n
meas tran yn8 find v(hn8) at=17.6n
meas tran tp8 find v(inp8) at=13.45n
meas tran tn8 find v(inn8) at=13.45n
meas tran yp9 find v(hp9) at=17.6n
meas tran yn9 find v(hn9) at=17.6n
meas tran tp9 find v(inp9) at=13.45n
meas tran tn9 find v(inn9) at=13.45n
meas tran yp10 find v(hp10) at=17.6n
meas tran yn10 find v(hn10) at=17.6n
meas tran tp10 find v(inp10) at=13.45n
meas tran tn10 find v(inn10) at=13.45n
meas tran yp11 find v(hp11) at=17.6n
meas tran yn11 find v(hn11) at=17.6n
meas tran tp11 find v(inp11) at=13.45n
meas tran tn11 find v(inn11) at=13.45n
meas tran yp12 find v(hp12) at=17.6n
meas tran yn12 find v(hn12) at=17.6n
meas tran tp12 find v(inp12) at=13.45n
meas tran tn12 find v(inn12) at=13.45n

* cascode Vds at the cut-off on the falling (nmos) and rising (pmos) side, at +-50 mV
let dn9 = v(outp9) - v(xfia9.ncp)
let dp9 = v(xfia9.pcn) - v(outn9)
meas tran vdsn9 find dn9 at=$&tfall2
meas tran vdsp9 find dp9 at=$&tfall2
let dn10 = v(outn10) - v(xfia10.ncn)
let dp10 = v(xfia10.pcp) - v(outp10)
meas tran vdsn10 find dn10 at=$&tfall2
meas tran vdsp10 find dp10 at=$&tfall2

* window, dt and the replica current
let window_first_ns = (tfall1 - trise1) * 1e9
let tnom_ns = (tfall2 - trise2) * 1e9
let cutoff_margin_ns = (tclk - tfall2) * 1e9
let dt_ps = (tfallq - tfall2) * 1e12
let i_rep = 1e-15 / (2 * (tfallq - tfall2))
let i_replica_ua = i_rep * 1e6
let c_ramp_ff = 2 * i_rep * (tr65 - tr75) / 0.15 * 1e15
let vx_mv = (vxh - vxl) * 1e3
let gm_replica_ms = i_rep / ((vxh - vxl) / 2) * 1e3
let fia_vdda_ua = -iaf * 1e6
let replica_vdda_ua = -iar * 1e6
let replica_vddd_ua = -idd * 1e6

* odd and even parts about the zero case, cubic fit within +-40 mV
let yo10 = ((yp1 - yn1) - (yp2 - yn2)) / 2
let ye10 = ((yp1 - yn1) + (yp2 - yn2)) / 2 - (yp0 - yn0)
let yo20 = ((yp3 - yn3) - (yp4 - yn4)) / 2
let ye20 = ((yp3 - yn3) + (yp4 - yn4)) / 2 - (yp0 - yn0)
let yo30 = ((yp5 - yn5) - (yp6 - yn6)) / 2
let ye30 = ((yp5 - yn5) + (yp6 - yn6)) / 2 - (yp0 - yn0)
let yo40 = ((yp7 - yn7) - (yp8 - yn8)) / 2
let ye40 = ((yp7 - yn7) + (yp8 - yn8)) / 2 - (yp0 - yn0)
let s2 = 1.000000e-04 + 4.000000e-04 + 9.000000e-04 + 1.600000e-03
let s4 = 1.000000e-08 + 1.600000e-07 + 8.100000e-07 + 2.560000e-06
let s6 = 1.000000e-12 + 6.400000e-11 + 7.290000e-10 + 4.096000e-09
let sy1 = 1.0000e-02 * yo10 + 2.0000e-02 * yo20 + 3.0000e-02 * yo30 + 4.0000e-02 * yo40
let sy3 = 1.000000e-06 * yo10 + 8.000000e-06 * yo20 + 2.700000e-05 * yo30 + 6.400000e-05 * yo40
let sy2 = 1.000000e-04 * ye10 + 4.000000e-04 * ye20 + 9.000000e-04 * ye30 + 1.600000e-03 * ye40
let det = s2 * s6 - s4 * s4
let c1 = (sy1 * s6 - sy3 * s4) / det
let c3 = (s2 * sy3 - s4 * sy1) / det
let c2 = sy2 / s4

* 80 mVpp residue sine through the fit, the FIA inverts
let hd2 = c2 * 0.04 / (2 * c1)
let hd3 = c3 * 0.04 * 0.04 / (4 * c1)
let thd_db = 10 * log10(hd2 * hd2 + hd3 * hd3)
let stage_gain = -c1
let cubic_rel = c3 / c1
let stage_gain_100 = -((yp11 - yn11) - (yp12 - yn12)) / 0.2
let offset_mv = (yp0 - yn0) * 1e3

* top-plate attenuation and the FIA's input capacitance per side
let sru = 1.0000e-02 * ((tp1 - tn1) - (tp0 - tn0)) + -1.0000e-02 * ((tp2 - tn2) - (tp0 - tn0)) + 2.0000e-02 * ((tp3 - tn3) - (tp0 - tn0)) + -2.0000e-02 * ((tp4 - tn4) - (tp0 - tn0)) + 3.0000e-02 * ((tp5 - tn5) - (tp0 - tn0)) + -3.0000e-02 * ((tp6 - tn6) - (tp0 - tn0)) + 4.0000e-02 * ((tp7 - tn7) - (tp0 - tn0)) + -4.0000e-02 * ((tp8 - tn8) - (tp0 - tn0)) + 5.0000e-02 * ((tp9 - tn9) - (tp0 - tn0)) + -5.0000e-02 * ((tp10 - tn10) - (tp0 - tn0)) + 1.0000e-01 * ((tp11 - tn11) - (tp0 - tn0)) + -1.0000e-01 * ((tp12 - tn12) - (tp0 - tn0))
let srr = 1.000000e-04 + 1.000000e-04 + 4.000000e-04 + 4.000000e-04 + 9.000000e-04 + 9.000000e-04 + 1.600000e-03 + 1.600000e-03 + 2.500000e-03 + 2.500000e-03 + 1.000000e-02 + 1.000000e-02
let atten = sru / srr
let cin_ff = (@c.xcp0.c1[capacitance] * (1 / atten - 1) - 60e-15) * 1e15
let vds_ncas_mv = 1e3 * (vdsn9 + vdsn10 - abs(vdsn9 - vdsn10)) / 2
let vds_pcas_mv = 1e3 * (vdsp9 + vdsp10 - abs(vdsp9 - vdsp10)) / 2

echo stage_gain = $&stage_gain
echo thd_db = $&thd_db
echo cubic_rel = $&cubic_rel
echo stage_gain_100 = $&stage_gain_100
echo tnom_ns = $&tnom_ns
echo window_first_ns = $&window_first_ns
echo cutoff_margin_ns = $&cutoff_margin_ns
echo dt_ps = $&dt_ps
echo i_replica_ua = $&i_replica_ua
echo c_ramp_ff = $&c_ramp_ff
echo vx_mv = $&vx_mv
echo gm_replica_ms = $&gm_replica_ms
echo atten = $&atten
echo cin_ff = $&cin_ff
echo offset_mv = $&offset_mv
echo fia_vdda_ua = $&fia_vdda_ua
echo replica_vdda_ua = $&replica_vdda_ua
echo replica_vddd_ua = $&replica_vddd_ua
echo vds_ncas_mv = $&vds_ncas_mv
echo vds_pcas_mv = $&vds_pcas_mv
.endc

.end
