* fia block bench: transfer of held top-plate inputs into the next stage's sampling load
.option method=gear reltol=1e-4

* supplies and common mode
vdda vdda 0 {vdd}
vss vss 0 0
vcm vcm 0 0.6

* phases, CLK rises at 2 ns
vresv resv 0 pwl(0 {vdd} 1.85n {vdd} 1.9n 0)
vrst rstout 0 pwl(0 0 2.1n 0 2.15n {vdd} 4.2n {vdd} 4.25n 0)
vinteg integ 0 pwl(0 0 4.2n 0 4.25n {vdd} 5.2n {vdd} 5.25n 0)
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0)
vhold hold 0 pwl(0 {vdd} 3.9n {vdd} 3.95n 0)
.model holdswitch sw vt=0.6 vh=0.05 ron=200 roff=1e12

* the CDAC holds each input on 480 fF until the source lets go before integration
vp0 sp0 0 0.6000
vn0 sn0 0 0.6000
sp0 sp0 inp0 hold 0 holdswitch
sn0 sn0 inn0 hold 0 holdswitch
xcp0 inp0 vss cap_cmim w=17.9u l=17.9u m=1
xcn0 inn0 vss cap_cmim w=17.9u l=17.9u m=1
xfia0 inp0 inn0 outp0 outn0 integ rstout resv vcm vdda vss fia
xbp0 outp0 gp0 clk vdda vss bootstrap
xbn0 outn0 gn0 clk vdda vss bootstrap
xsp0 outp0 gp0 hp0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn0 outn0 gn0 hn0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp0 hp0 vcm cap_cmim w=12.6u l=12.6u m=1
xhn0 hn0 vcm cap_cmim w=12.6u l=12.6u m=1
cwp0 outp0 0 30f
cwn0 outn0 0 30f
vp1 sp1 0 0.6050
vn1 sn1 0 0.5950
sp1 sp1 inp1 hold 0 holdswitch
sn1 sn1 inn1 hold 0 holdswitch
xcp1 inp1 vss cap_cmim w=17.9u l=17.9u m=1
xcn1 inn1 vss cap_cmim w=17.9u l=17.9u m=1
xfia1 inp1 inn1 outp1 outn1 integ rstout resv vcm vdda vss fia
xbp1 outp1 gp1 clk vdda vss bootstrap
xbn1 outn1 gn1 clk vdda vss bootstrap
xsp1 outp1 gp1 hp1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn1 outn1 gn1 hn1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp1 hp1 vcm cap_cmim w=12.6u l=12.6u m=1
xhn1 hn1 vcm cap_cmim w=12.6u l=12.6u m=1
cwp1 outp1 0 30f
cwn1 outn1 0 30f
vp2 sp2 0 0.5950
vn2 sn2 0 0.6050
sp2 sp2 inp2 hold 0 holdswitch
sn2 sn2 inn2 hold 0 holdswitch
xcp2 inp2 vss cap_cmim w=17.9u l=17.9u m=1
xcn2 inn2 vss cap_cmim w=17.9u l=17.9u m=1
xfia2 inp2 inn2 outp2 outn2 integ rstout resv vcm vdda vss fia
xbp2 outp2 gp2 clk vdda vss bootstrap
xbn2 outn2 gn2 clk vdda vss bootstrap
xsp2 outp2 gp2 hp2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn2 outn2 gn2 hn2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp2 hp2 vcm cap_cmim w=12.6u l=12.6u m=1
xhn2 hn2 vcm cap_cmim w=12.6u l=12.6u m=1
cwp2 outp2 0 30f
cwn2 outn2 0 30f
vp3 sp3 0 0.6100
vn3 sn3 0 0.5900
sp3 sp3 inp3 hold 0 holdswitch
sn3 sn3 inn3 hold 0 holdswitch
xcp3 inp3 vss cap_cmim w=17.9u l=17.9u m=1
xcn3 inn3 vss cap_cmim w=17.9u l=17.9u m=1
xfia3 inp3 inn3 outp3 outn3 integ rstout resv vcm vdda vss fia
xbp3 outp3 gp3 clk vdda vss bootstrap
xbn3 outn3 gn3 clk vdda vss bootstrap
xsp3 outp3 gp3 hp3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn3 outn3 gn3 hn3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp3 hp3 vcm cap_cmim w=12.6u l=12.6u m=1
xhn3 hn3 vcm cap_cmim w=12.6u l=12.6u m=1
cwp3 outp3 0 30f
cwn3 outn3 0 30f
vp4 sp4 0 0.5900
vn4 sn4 0 0.6100
sp4 sp4 inp4 hold 0 holdswitch
sn4 sn4 inn4 hold 0 holdswitch
xcp4 inp4 vss cap_cmim w=17.9u l=17.9u m=1
xcn4 inn4 vss cap_cmim w=17.9u l=17.9u m=1
xfia4 inp4 inn4 outp4 outn4 integ rstout resv vcm vdda vss fia
xbp4 outp4 gp4 clk vdda vss bootstrap
xbn4 outn4 gn4 clk vdda vss bootstrap
xsp4 outp4 gp4 hp4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn4 outn4 gn4 hn4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp4 hp4 vcm cap_cmim w=12.6u l=12.6u m=1
xhn4 hn4 vcm cap_cmim w=12.6u l=12.6u m=1
cwp4 outp4 0 30f
cwn4 outn4 0 30f
vp5 sp5 0 0.6200
vn5 sn5 0 0.5800
sp5 sp5 inp5 hold 0 holdswitch
sn5 sn5 inn5 hold 0 holdswitch
xcp5 inp5 vss cap_cmim w=17.9u l=17.9u m=1
xcn5 inn5 vss cap_cmim w=17.9u l=17.9u m=1
xfia5 inp5 inn5 outp5 outn5 integ rstout resv vcm vdda vss fia
xbp5 outp5 gp5 clk vdda vss bootstrap
xbn5 outn5 gn5 clk vdda vss bootstrap
xsp5 outp5 gp5 hp5 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn5 outn5 gn5 hn5 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp5 hp5 vcm cap_cmim w=12.6u l=12.6u m=1
xhn5 hn5 vcm cap_cmim w=12.6u l=12.6u m=1
cwp5 outp5 0 30f
cwn5 outn5 0 30f
vp6 sp6 0 0.5800
vn6 sn6 0 0.6200
sp6 sp6 inp6 hold 0 holdswitch
sn6 sn6 inn6 hold 0 holdswitch
xcp6 inp6 vss cap_cmim w=17.9u l=17.9u m=1
xcn6 inn6 vss cap_cmim w=17.9u l=17.9u m=1
xfia6 inp6 inn6 outp6 outn6 integ rstout resv vcm vdda vss fia
xbp6 outp6 gp6 clk vdda vss bootstrap
xbn6 outn6 gn6 clk vdda vss bootstrap
xsp6 outp6 gp6 hp6 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn6 outn6 gn6 hn6 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp6 hp6 vcm cap_cmim w=12.6u l=12.6u m=1
xhn6 hn6 vcm cap_cmim w=12.6u l=12.6u m=1
cwp6 outp6 0 30f
cwn6 outn6 0 30f
vp7 sp7 0 0.6300
vn7 sn7 0 0.5700
sp7 sp7 inp7 hold 0 holdswitch
sn7 sn7 inn7 hold 0 holdswitch
xcp7 inp7 vss cap_cmim w=17.9u l=17.9u m=1
xcn7 inn7 vss cap_cmim w=17.9u l=17.9u m=1
xfia7 inp7 inn7 outp7 outn7 integ rstout resv vcm vdda vss fia
xbp7 outp7 gp7 clk vdda vss bootstrap
xbn7 outn7 gn7 clk vdda vss bootstrap
xsp7 outp7 gp7 hp7 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn7 outn7 gn7 hn7 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp7 hp7 vcm cap_cmim w=12.6u l=12.6u m=1
xhn7 hn7 vcm cap_cmim w=12.6u l=12.6u m=1
cwp7 outp7 0 30f
cwn7 outn7 0 30f
vp8 sp8 0 0.5700
vn8 sn8 0 0.6300
sp8 sp8 inp8 hold 0 holdswitch
sn8 sn8 inn8 hold 0 holdswitch
xcp8 inp8 vss cap_cmim w=17.9u l=17.9u m=1
xcn8 inn8 vss cap_cmim w=17.9u l=17.9u m=1
xfia8 inp8 inn8 outp8 outn8 integ rstout resv vcm vdda vss fia
xbp8 outp8 gp8 clk vdda vss bootstrap
xbn8 outn8 gn8 clk vdda vss bootstrap
xsp8 outp8 gp8 hp8 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn8 outn8 gn8 hn8 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp8 hp8 vcm cap_cmim w=12.6u l=12.6u m=1
xhn8 hn8 vcm cap_cmim w=12.6u l=12.6u m=1
cwp8 outp8 0 30f
cwn8 outn8 0 30f
vp9 sp9 0 0.6425
vn9 sn9 0 0.5575
sp9 sp9 inp9 hold 0 holdswitch
sn9 sn9 inn9 hold 0 holdswitch
xcp9 inp9 vss cap_cmim w=17.9u l=17.9u m=1
xcn9 inn9 vss cap_cmim w=17.9u l=17.9u m=1
xfia9 inp9 inn9 outp9 outn9 integ rstout resv vcm vdda vss fia
xbp9 outp9 gp9 clk vdda vss bootstrap
xbn9 outn9 gn9 clk vdda vss bootstrap
xsp9 outp9 gp9 hp9 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn9 outn9 gn9 hn9 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp9 hp9 vcm cap_cmim w=12.6u l=12.6u m=1
xhn9 hn9 vcm cap_cmim w=12.6u l=12.6u m=1
cwp9 outp9 0 30f
cwn9 outn9 0 30f
vp10 sp10 0 0.5575
vn10 sn10 0 0.6425
sp10 sp10 inp10 hold 0 holdswitch
sn10 sn10 inn10 hold 0 holdswitch
xcp10 inp10 vss cap_cmim w=17.9u l=17.9u m=1
xcn10 inn10 vss cap_cmim w=17.9u l=17.9u m=1
xfia10 inp10 inn10 outp10 outn10 integ rstout resv vcm vdda vss fia
xbp10 outp10 gp10 clk vdda vss bootstrap
xbn10 outn10 gn10 clk vdda vss bootstrap
xsp10 outp10 gp10 hp10 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn10 outn10 gn10 hn10 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp10 hp10 vcm cap_cmim w=12.6u l=12.6u m=1
xhn10 hn10 vcm cap_cmim w=12.6u l=12.6u m=1
cwp10 outp10 0 30f
cwn10 outn10 0 30f

.save v(hp0) v(hn0) v(hp1) v(hn1) v(hp2) v(hn2) v(hp3) v(hn3) v(hp4) v(hn4) v(hp5) v(hn5) v(hp6) v(hn6) v(hp7) v(hn7) v(hp8) v(hn8) v(hp9) v(hn9) v(hp10) v(hn10) v(xfia0.rt) v(xfia0.rb)
.tran 5p 7n

.control
set num_threads=1
run
* sampled outputs at CLK fall
meas tran yp0 find v(hp0) at=6.95n
meas tran yn0 find v(hn0) at=6.95n
let y0 = yp0 - yn0
meas tran yp1 find v(hp1) at=6.95n
meas tran yn1 find v(hn1) at=6.95n
let y1 = yp1 - yn1
meas tran yp2 find v(hp2) at=6.95n
meas tran yn2 find v(hn2) at=6.95n
let y2 = yp2 - yn2
meas tran yp3 find v(hp3) at=6.95n
meas tran yn3 find v(hn3) at=6.95n
let y3 = yp3 - yn3
meas tran yp4 find v(hp4) at=6.95n
meas tran yn4 find v(hn4) at=6.95n
let y4 = yp4 - yn4
meas tran yp5 find v(hp5) at=6.95n
meas tran yn5 find v(hn5) at=6.95n
let y5 = yp5 - yn5
meas tran yp6 find v(hp6) at=6.95n
meas tran yn6 find v(hn6) at=6.95n
let y6 = yp6 - yn6
meas tran yp7 find v(hp7) at=6.95n
meas tran yn7 find v(hn7) at=6.95n
let y7 = yp7 - yn7
meas tran yp8 find v(hp8) at=6.95n
meas tran yn8 find v(hn8) at=6.95n
let y8 = yp8 - yn8
meas tran yp9 find v(hp9) at=6.95n
meas tran yn9 find v(hn9) at=6.95n
let y9 = yp9 - yn9
meas tran yp10 find v(hp10) at=6.95n
meas tran yn10 find v(hn10) at=6.95n
let y10 = yp10 - yn10
meas tran vcm_out find v(hp0) at=6.95n
meas tran rt find v(xfia0.rt) at=5.15n
meas tran rb find v(xfia0.rb) at=5.15n
let droop = rt - rb

* odd fit vout = c1 x + c3 x^3 about the zero-input output
let x = vector(11)
let x[0] = 0e-3
let x[1] = 10e-3
let x[2] = -10e-3
let x[3] = 20e-3
let x[4] = -20e-3
let x[5] = 40e-3
let x[6] = -40e-3
let x[7] = 60e-3
let x[8] = -60e-3
let x[9] = 85e-3
let x[10] = -85e-3
let y = vector(11)
let y[0] = y0 - y0
let y[1] = y1 - y0
let y[2] = y2 - y0
let y[3] = y3 - y0
let y[4] = y4 - y0
let y[5] = y5 - y0
let y[6] = y6 - y0
let y[7] = y7 - y0
let y[8] = y8 - y0
let y[9] = y9 - y0
let y[10] = y10 - y0
let n = length(x)
let s2 = mean(x^2) * n
let s4 = mean(x^4) * n
let s6 = mean(x^6) * n
let sxy = mean(x * y) * n
let sx3y = mean(x^3 * y) * n
let det = s2 * s6 - s4 * s4
let c1 = (sxy * s6 - sx3y * s4) / det
let c3 = (s2 * sx3y - s4 * sxy) / det
* the FIA inverts, so gain is quoted as -c1
let gain = -c1
let a3 = c3 / c1
let offset_mv = y0 * 1e3
let vout_at_p85_mv = (y9 - y0) * 1e3
let vout_at_m85_mv = (y10 - y0) * 1e3
let vcm_out_mv = vcm_out * 1e3
let reservoir_v = droop
print gain a3 offset_mv vout_at_p85_mv vout_at_m85_mv vcm_out_mv reservoir_v
let vout_p0_mv = (y0 - y0) * 1e3
let vout_p10_mv = (y1 - y0) * 1e3
let vout_m10_mv = (y2 - y0) * 1e3
let vout_p20_mv = (y3 - y0) * 1e3
let vout_m20_mv = (y4 - y0) * 1e3
let vout_p40_mv = (y5 - y0) * 1e3
let vout_m40_mv = (y6 - y0) * 1e3
let vout_p60_mv = (y7 - y0) * 1e3
let vout_m60_mv = (y8 - y0) * 1e3
let vout_p85_mv = (y9 - y0) * 1e3
let vout_m85_mv = (y10 - y0) * 1e3
print vout_p0_mv vout_p10_mv vout_m10_mv vout_p20_mv vout_m20_mv vout_p40_mv vout_m40_mv vout_p60_mv vout_m60_mv vout_p85_mv vout_m85_mv
.endc

.end
