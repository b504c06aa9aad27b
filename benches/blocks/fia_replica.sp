* fia_replica block bench: the replica's window from power-up, one FIA and its load
.option method=gear reltol=1e-4

* START after CLK rise by corner (typical 2.0 ns, slow 2.9 ns)
.param slow = {vdd < 1.17 ? 1 : 0}
.param fast = {vdd > 1.23 ? 1 : 0}
.param tstart = {slow ? 2.9n : fast ? 1.6n : 2.0n}
.param t1 = 40n
.param t2 = 50n
.param qinj = 1f

* supplies, references and IREF come up together at power-up
vdda vdda 0 pwl(0 0 1n {vdd})
vddaf0 vddaf0 0 pwl(0 0 1n {vdd})
vddar0 vddar0 0 pwl(0 0 1n {vdd})
vddd vddd 0 pwl(0 0 1n {vddd})
vddd0 vddd0 0 pwl(0 0 1n {vddd})
vrefp vrefps 0 pwl(0 0 1n 0.8)
vrefn vrefns 0 pwl(0 0 1n 0.4)
vcm vcms 0 pwl(0 0 1n 0.6)
rrefp vrefps vrefp 5
rrefn vrefns vrefn 5
rcm vcms vcm 5

* VBN from one IREF unit into a diode, coming up with the supply
ibn vdda vbn pwl(0 0 1n 10u)
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* phases through 50 ohm, CLK rises at t1 and t2
vclk clks 0 pwl(0 0 {t1} 0 {t1 + 50p} {vdd} {t1 + 5n} {vdd} {t1 + 5.05n} 0 {t2} 0 {t2 + 50p} {vdd} {t2 + 5n} {vdd} {t2 + 5.05n} 0)
rclk clks clk 50
vresv resvs 0 pwl(0 0 1n {vdd} {t1} {vdd} {t1 + 50p} 0 {t1 + 5.05n} 0 {t1 + 5.1n} {vdd} {t2} {vdd} {t2 + 50p} 0 {t2 + 5.05n} 0 {t2 + 5.1n} {vdd})
rresv resvs resv 50
vrst rsts 0 pwl(0 0 1n {vdd} {t1 + 0.3n} {vdd} {t1 + 0.35n} 0 {t1 + 5.05n} 0 {t1 + 5.1n} {vdd} {t2 + 0.3n} {vdd} {t2 + 0.35n} 0 {t2 + 5.05n} 0 {t2 + 5.1n} {vdd})
rrst rsts rst 50
vrstout rstouts 0 pwl(0 0 1n {vdd} {t1 + tstart - 0.1n} {vdd} {t1 + tstart - 0.05n} 0 {t2 + 0.1n} 0 {t2 + 0.15n} {vdd} {t2 + tstart - 0.1n} {vdd} {t2 + tstart - 0.05n} 0)
rrstout rstouts rstout 50
vstart starts 0 pwl(0 0 {t1 + tstart} 0 {t1 + tstart + 50p} {vdd} {t1 + 5.05n} {vdd} {t1 + 5.1n} 0 {t2 + tstart} 0 {t2 + tstart + 50p} {vdd} {t2 + 5.05n} {vdd} {t2 + 5.1n} 0)
rstart starts start 50
* top-plate switch gate, boosted to VCM + VDDA as in the CDAC
vtopg topgs 0 pwl(0 0 1n {vdd + 0.6} {t1 + 0.1n} {vdd + 0.6} {t1 + 0.15n} 0 {t1 + 5.1n} 0 {t1 + 5.15n} {vdd + 0.6} {t2 + 0.1n} {vdd + 0.6} {t2 + 0.15n} 0 {t2 + 5.1n} 0 {t2 + 5.15n} {vdd + 0.6})
rtopg topgs topg 50

* Each case is one FIA with its own replica, as in the stage. The CDAC half of each side is one
* 480 fF cap_cmim whose bottom plate steps by half the residue through 100 ohm after the top
* plate is released at VCM. 60 fF stands in for the VTC input and wire on each top plate. The
* load is the next stage's network: bootstrap, 4u switch, 240 fF cap_cmim, 15 fF of wire.
* case 0: residue 0 mV
vbp0 bps0 0 pwl(0 0 1n 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6000 {t1 + 5.3n} 0.6000 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6000 {t2 + 5.3n} 0.6000 {t2 + 5.35n} 0.6)
rbp0 bps0 bp0 100
xcp0 inp0 bp0 cap_cmim w=17.9u l=17.9u m=1
ctp0 inp0 0 60f
xtp0 inp0 topg vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vbn0 bns0 0 pwl(0 0 1n 0.6 {t1 + 1n} 0.6 {t1 + 1.05n} 0.6000 {t1 + 5.3n} 0.6000 {t1 + 5.35n} 0.6 {t2 + 1n} 0.6 {t2 + 1.05n} 0.6000 {t2 + 5.3n} 0.6000 {t2 + 5.35n} 0.6)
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
.save v(xrep0.rampb) v(hp0) v(hn0) v(inp0) v(inn0) v(integ0) v(ramp0) v(xrep0.rampb) v(xrep0.xh) v(xrep0.xl) v(outp0) v(outn0) i(vddaf0) i(vddar0) i(vddd0) v(clk)
.tran 5p 58n

.control
set num_threads=1
run

* INTEG in the first conversion after power-up and in the next
meas tran trise1 when v(integ0)=0.6 rise=1
meas tran tfall1 when v(integ0)=0.6 fall=1
meas tran trise2 when v(integ0)=0.6 rise=2
meas tran tfall2 when v(integ0)=0.6 fall=2
meas tran tclk1 when v(clk)=0.6 fall=1
meas tran tclk2 when v(clk)=0.6 fall=2
let rdiff = v(ramp0) - v(xrep0.rampb)
meas tran tcross1 when rdiff=0 fall=1 td=40n
meas tran tcross2 when rdiff=0 fall=1 td=50n

let window_first_ns = (tfall1 - trise1) * 1e9
let window_second_ns = (tfall2 - trise2) * 1e9
let cutoff_margin_first_ns = (tclk1 - tfall1) * 1e9
let cutoff_margin_second_ns = (tclk2 - tfall2) * 1e9
let crossing_lag_first_ps = (tfall1 - tcross1) * 1e12
let crossing_lag_ps = (tfall2 - tcross2) * 1e12
echo window_first_ns = $&window_first_ns
echo window_second_ns = $&window_second_ns
echo cutoff_margin_first_ns = $&cutoff_margin_first_ns
echo cutoff_margin_second_ns = $&cutoff_margin_second_ns
echo crossing_lag_first_ps = $&crossing_lag_first_ps
echo crossing_lag_ps = $&crossing_lag_ps
.endc

.end
