* fia block bench: CDAC residue steps through the FIA into the next stage's sampling load
.option method=gear reltol=1e-4
.param tnom=1n

* supplies and common mode
vdda vdda 0 {vdd}
vss vss 0 0
vcm vcm 0 0.6

* phases, CLK rises at 2 ns
vresv resv 0 pwl(0 {vdd} 1.85n {vdd} 1.9n 0)
vrst rstout 0 pwl(0 0 2.1n 0 2.15n {vdd} 4.2n {vdd} 4.25n 0)
vinteg integ 0 pwl(0 0 4.2n 0 4.25n {vdd} {4.2n + tnom} {vdd} {4.25n + tnom} 0)
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0)
vtop topsw 0 pwl(0 {vdd} 2.9n {vdd} 2.95n 0)
.model topswitch sw vt=0.6 vh=0.05 ron=200 roff=1e12

* Each case is one CDAC half per side (8 x 60 fF as one cap_cmim) whose top plate is released
* at VCM and whose bottom plate then steps by half the residue, so the top plates carry
* a times the residue. The top plates also carry one VTC input (40 fF) and wire (20 fF).

vbp0 bp0 0 pwl(0 0.6 3.2n 0.6 3.25n 0.6000)
vbn0 bn0 0 pwl(0 0.6 3.2n 0.6 3.25n 0.6000)
xcp0 inp0 bp0 cap_cmim w=17.9u l=17.9u m=1
xcn0 inn0 bn0 cap_cmim w=17.9u l=17.9u m=1
ctp0 inp0 0 60f
ctn0 inn0 0 60f
stp0 vcm inp0 topsw 0 topswitch
stn0 vcm inn0 topsw 0 topswitch
xfia0 inp0 inn0 outp0 outn0 integ rstout resv vcm vdda vss fia
xbp0 outp0 gp0 clk vdda vss bootstrap
xbn0 outn0 gn0 clk vdda vss bootstrap
xsp0 outp0 gp0 hp0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn0 outn0 gn0 hn0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp0 hp0 vcm cap_cmim w=12.6u l=12.6u m=1
xhn0 hn0 vcm cap_cmim w=12.6u l=12.6u m=1
cwp0 outp0 0 30f
cwn0 outn0 0 30f
vbp1 bp1 0 pwl(0 0.6 3.2n 0.6 3.25n 0.6050)
vbn1 bn1 0 pwl(0 0.6 3.2n 0.6 3.25n 0.5950)
xcp1 inp1 bp1 cap_cmim w=17.9u l=17.9u m=1
xcn1 inn1 bn1 cap_cmim w=17.9u l=17.9u m=1
ctp1 inp1 0 60f
ctn1 inn1 0 60f
stp1 vcm inp1 topsw 0 topswitch
stn1 vcm inn1 topsw 0 topswitch
xfia1 inp1 inn1 outp1 outn1 integ rstout resv vcm vdda vss fia
xbp1 outp1 gp1 clk vdda vss bootstrap
xbn1 outn1 gn1 clk vdda vss bootstrap
xsp1 outp1 gp1 hp1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn1 outn1 gn1 hn1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp1 hp1 vcm cap_cmim w=12.6u l=12.6u m=1
xhn1 hn1 vcm cap_cmim w=12.6u l=12.6u m=1
cwp1 outp1 0 30f
cwn1 outn1 0 30f
vbp2 bp2 0 pwl(0 0.6 3.2n 0.6 3.25n 0.5950)
vbn2 bn2 0 pwl(0 0.6 3.2n 0.6 3.25n 0.6050)
xcp2 inp2 bp2 cap_cmim w=17.9u l=17.9u m=1
xcn2 inn2 bn2 cap_cmim w=17.9u l=17.9u m=1
ctp2 inp2 0 60f
ctn2 inn2 0 60f
stp2 vcm inp2 topsw 0 topswitch
stn2 vcm inn2 topsw 0 topswitch
xfia2 inp2 inn2 outp2 outn2 integ rstout resv vcm vdda vss fia
xbp2 outp2 gp2 clk vdda vss bootstrap
xbn2 outn2 gn2 clk vdda vss bootstrap
xsp2 outp2 gp2 hp2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn2 outn2 gn2 hn2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp2 hp2 vcm cap_cmim w=12.6u l=12.6u m=1
xhn2 hn2 vcm cap_cmim w=12.6u l=12.6u m=1
cwp2 outp2 0 30f
cwn2 outn2 0 30f
vbp3 bp3 0 pwl(0 0.6 3.2n 0.6 3.25n 0.6125)
vbn3 bn3 0 pwl(0 0.6 3.2n 0.6 3.25n 0.5875)
xcp3 inp3 bp3 cap_cmim w=17.9u l=17.9u m=1
xcn3 inn3 bn3 cap_cmim w=17.9u l=17.9u m=1
ctp3 inp3 0 60f
ctn3 inn3 0 60f
stp3 vcm inp3 topsw 0 topswitch
stn3 vcm inn3 topsw 0 topswitch
xfia3 inp3 inn3 outp3 outn3 integ rstout resv vcm vdda vss fia
xbp3 outp3 gp3 clk vdda vss bootstrap
xbn3 outn3 gn3 clk vdda vss bootstrap
xsp3 outp3 gp3 hp3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn3 outn3 gn3 hn3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp3 hp3 vcm cap_cmim w=12.6u l=12.6u m=1
xhn3 hn3 vcm cap_cmim w=12.6u l=12.6u m=1
cwp3 outp3 0 30f
cwn3 outn3 0 30f
vbp4 bp4 0 pwl(0 0.6 3.2n 0.6 3.25n 0.5875)
vbn4 bn4 0 pwl(0 0.6 3.2n 0.6 3.25n 0.6125)
xcp4 inp4 bp4 cap_cmim w=17.9u l=17.9u m=1
xcn4 inn4 bn4 cap_cmim w=17.9u l=17.9u m=1
ctp4 inp4 0 60f
ctn4 inn4 0 60f
stp4 vcm inp4 topsw 0 topswitch
stn4 vcm inn4 topsw 0 topswitch
xfia4 inp4 inn4 outp4 outn4 integ rstout resv vcm vdda vss fia
xbp4 outp4 gp4 clk vdda vss bootstrap
xbn4 outn4 gn4 clk vdda vss bootstrap
xsp4 outp4 gp4 hp4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn4 outn4 gn4 hn4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp4 hp4 vcm cap_cmim w=12.6u l=12.6u m=1
xhn4 hn4 vcm cap_cmim w=12.6u l=12.6u m=1
cwp4 outp4 0 30f
cwn4 outn4 0 30f
vbp5 bp5 0 pwl(0 0.6 3.2n 0.6 3.25n 0.6250)
vbn5 bn5 0 pwl(0 0.6 3.2n 0.6 3.25n 0.5750)
xcp5 inp5 bp5 cap_cmim w=17.9u l=17.9u m=1
xcn5 inn5 bn5 cap_cmim w=17.9u l=17.9u m=1
ctp5 inp5 0 60f
ctn5 inn5 0 60f
stp5 vcm inp5 topsw 0 topswitch
stn5 vcm inn5 topsw 0 topswitch
xfia5 inp5 inn5 outp5 outn5 integ rstout resv vcm vdda vss fia
xbp5 outp5 gp5 clk vdda vss bootstrap
xbn5 outn5 gn5 clk vdda vss bootstrap
xsp5 outp5 gp5 hp5 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn5 outn5 gn5 hn5 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp5 hp5 vcm cap_cmim w=12.6u l=12.6u m=1
xhn5 hn5 vcm cap_cmim w=12.6u l=12.6u m=1
cwp5 outp5 0 30f
cwn5 outn5 0 30f
vbp6 bp6 0 pwl(0 0.6 3.2n 0.6 3.25n 0.5750)
vbn6 bn6 0 pwl(0 0.6 3.2n 0.6 3.25n 0.6250)
xcp6 inp6 bp6 cap_cmim w=17.9u l=17.9u m=1
xcn6 inn6 bn6 cap_cmim w=17.9u l=17.9u m=1
ctp6 inp6 0 60f
ctn6 inn6 0 60f
stp6 vcm inp6 topsw 0 topswitch
stn6 vcm inn6 topsw 0 topswitch
xfia6 inp6 inn6 outp6 outn6 integ rstout resv vcm vdda vss fia
xbp6 outp6 gp6 clk vdda vss bootstrap
xbn6 outn6 gn6 clk vdda vss bootstrap
xsp6 outp6 gp6 hp6 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn6 outn6 gn6 hn6 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp6 hp6 vcm cap_cmim w=12.6u l=12.6u m=1
xhn6 hn6 vcm cap_cmim w=12.6u l=12.6u m=1
cwp6 outp6 0 30f
cwn6 outn6 0 30f
vbp7 bp7 0 pwl(0 0.6 3.2n 0.6 3.25n 0.6375)
vbn7 bn7 0 pwl(0 0.6 3.2n 0.6 3.25n 0.5625)
xcp7 inp7 bp7 cap_cmim w=17.9u l=17.9u m=1
xcn7 inn7 bn7 cap_cmim w=17.9u l=17.9u m=1
ctp7 inp7 0 60f
ctn7 inn7 0 60f
stp7 vcm inp7 topsw 0 topswitch
stn7 vcm inn7 topsw 0 topswitch
xfia7 inp7 inn7 outp7 outn7 integ rstout resv vcm vdda vss fia
xbp7 outp7 gp7 clk vdda vss bootstrap
xbn7 outn7 gn7 clk vdda vss bootstrap
xsp7 outp7 gp7 hp7 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn7 outn7 gn7 hn7 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp7 hp7 vcm cap_cmim w=12.6u l=12.6u m=1
xhn7 hn7 vcm cap_cmim w=12.6u l=12.6u m=1
cwp7 outp7 0 30f
cwn7 outn7 0 30f
vbp8 bp8 0 pwl(0 0.6 3.2n 0.6 3.25n 0.5625)
vbn8 bn8 0 pwl(0 0.6 3.2n 0.6 3.25n 0.6375)
xcp8 inp8 bp8 cap_cmim w=17.9u l=17.9u m=1
xcn8 inn8 bn8 cap_cmim w=17.9u l=17.9u m=1
ctp8 inp8 0 60f
ctn8 inn8 0 60f
stp8 vcm inp8 topsw 0 topswitch
stn8 vcm inn8 topsw 0 topswitch
xfia8 inp8 inn8 outp8 outn8 integ rstout resv vcm vdda vss fia
xbp8 outp8 gp8 clk vdda vss bootstrap
xbn8 outn8 gn8 clk vdda vss bootstrap
xsp8 outp8 gp8 hp8 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn8 outn8 gn8 hn8 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp8 hp8 vcm cap_cmim w=12.6u l=12.6u m=1
xhn8 hn8 vcm cap_cmim w=12.6u l=12.6u m=1
cwp8 outp8 0 30f
cwn8 outn8 0 30f
vbp9 bp9 0 pwl(0 0.6 3.2n 0.6 3.25n 0.6500)
vbn9 bn9 0 pwl(0 0.6 3.2n 0.6 3.25n 0.5500)
xcp9 inp9 bp9 cap_cmim w=17.9u l=17.9u m=1
xcn9 inn9 bn9 cap_cmim w=17.9u l=17.9u m=1
ctp9 inp9 0 60f
ctn9 inn9 0 60f
stp9 vcm inp9 topsw 0 topswitch
stn9 vcm inn9 topsw 0 topswitch
xfia9 inp9 inn9 outp9 outn9 integ rstout resv vcm vdda vss fia
xbp9 outp9 gp9 clk vdda vss bootstrap
xbn9 outn9 gn9 clk vdda vss bootstrap
xsp9 outp9 gp9 hp9 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn9 outn9 gn9 hn9 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp9 hp9 vcm cap_cmim w=12.6u l=12.6u m=1
xhn9 hn9 vcm cap_cmim w=12.6u l=12.6u m=1
cwp9 outp9 0 30f
cwn9 outn9 0 30f
vbp10 bp10 0 pwl(0 0.6 3.2n 0.6 3.25n 0.5500)
vbn10 bn10 0 pwl(0 0.6 3.2n 0.6 3.25n 0.6500)
xcp10 inp10 bp10 cap_cmim w=17.9u l=17.9u m=1
xcn10 inn10 bn10 cap_cmim w=17.9u l=17.9u m=1
ctp10 inp10 0 60f
ctn10 inn10 0 60f
stp10 vcm inp10 topsw 0 topswitch
stn10 vcm inn10 topsw 0 topswitch
xfia10 inp10 inn10 outp10 outn10 integ rstout resv vcm vdda vss fia
xbp10 outp10 gp10 clk vdda vss bootstrap
xbn10 outn10 gn10 clk vdda vss bootstrap
xsp10 outp10 gp10 hp10 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsn10 outn10 gn10 hn10 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xhp10 hp10 vcm cap_cmim w=12.6u l=12.6u m=1
xhn10 hn10 vcm cap_cmim w=12.6u l=12.6u m=1
cwp10 outp10 0 30f
cwn10 outn10 0 30f

.save v(hp0) v(hn0) v(inp0) v(inn0) v(hp1) v(hn1) v(inp1) v(inn1) v(hp2) v(hn2) v(inp2) v(inn2) v(hp3) v(hn3) v(inp3) v(inn3) v(hp4) v(hn4) v(inp4) v(inn4) v(hp5) v(hn5) v(inp5) v(inn5) v(hp6) v(hn6) v(inp6) v(inn6) v(hp7) v(hn7) v(inp7) v(inn7) v(hp8) v(hn8) v(inp8) v(inn8) v(hp9) v(hn9) v(inp9) v(inn9) v(hp10) v(hn10) v(inp10) v(inn10) v(xfia0.rt) v(xfia0.rb)
.tran 5p 7n

.control
set num_threads=1
run

* held top plates before START, outputs sampled at CLK fall
meas tran yp0 find v(hp0) at=6.95n
meas tran yn0 find v(hn0) at=6.95n
meas tran tp0 find v(inp0) at=4.15n
meas tran tn0 find v(inn0) at=4.15n
meas tran yp1 find v(hp1) at=6.95n
meas tran yn1 find v(hn1) at=6.95n
meas tran tp1 find v(inp1) at=4.15n
meas tran tn1 find v(inn1) at=4.15n
meas tran yp2 find v(hp2) at=6.95n
meas tran yn2 find v(hn2) at=6.95n
meas tran tp2 find v(inp2) at=4.15n
meas tran tn2 find v(inn2) at=4.15n
meas tran yp3 find v(hp3) at=6.95n
meas tran yn3 find v(hn3) at=6.95n
meas tran tp3 find v(inp3) at=4.15n
meas tran tn3 find v(inn3) at=4.15n
meas tran yp4 find v(hp4) at=6.95n
meas tran yn4 find v(hn4) at=6.95n
meas tran tp4 find v(inp4) at=4.15n
meas tran tn4 find v(inn4) at=4.15n
meas tran yp5 find v(hp5) at=6.95n
meas tran yn5 find v(hn5) at=6.95n
meas tran tp5 find v(inp5) at=4.15n
meas tran tn5 find v(inn5) at=4.15n
meas tran yp6 find v(hp6) at=6.95n
meas tran yn6 find v(hn6) at=6.95n
meas tran tp6 find v(inp6) at=4.15n
meas tran tn6 find v(inn6) at=4.15n
meas tran yp7 find v(hp7) at=6.95n
meas tran yn7 find v(hn7) at=6.95n
meas tran tp7 find v(inp7) at=4.15n
meas tran tn7 find v(inn7) at=4.15n
meas tran yp8 find v(hp8) at=6.95n
meas tran yn8 find v(hn8) at=6.95n
meas tran tp8 find v(inp8) at=4.15n
meas tran tn8 find v(inn8) at=4.15n
meas tran yp9 find v(hp9) at=6.95n
meas tran yn9 find v(hn9) at=6.95n
meas tran tp9 find v(inp9) at=4.15n
meas tran tn9 find v(inn9) at=4.15n
meas tran yp10 find v(hp10) at=6.95n
meas tran yn10 find v(hn10) at=6.95n
meas tran tp10 find v(inp10) at=4.15n
meas tran tn10 find v(inn10) at=4.15n
meas tran rt0 find v(xfia0.rt) at=4.15n
meas tran rb0 find v(xfia0.rb) at=4.15n
meas tran rt1 find v(xfia0.rt) at=5.15n
meas tran rb1 find v(xfia0.rb) at=5.15n

* residue at the stage input, top-plate input and output, zero-input case removed
let n = 11
let r = vector(n)
let u = vector(n)
let y = vector(n)
let r[0] = 0e-3
let u[0] = (tp0 - tn0) - (tp0 - tn0)
let y[0] = (yp0 - yn0) - (yp0 - yn0)
let r[1] = 10e-3
let u[1] = (tp1 - tn1) - (tp0 - tn0)
let y[1] = (yp1 - yn1) - (yp0 - yn0)
let r[2] = -10e-3
let u[2] = (tp2 - tn2) - (tp0 - tn0)
let y[2] = (yp2 - yn2) - (yp0 - yn0)
let r[3] = 25e-3
let u[3] = (tp3 - tn3) - (tp0 - tn0)
let y[3] = (yp3 - yn3) - (yp0 - yn0)
let r[4] = -25e-3
let u[4] = (tp4 - tn4) - (tp0 - tn0)
let y[4] = (yp4 - yn4) - (yp0 - yn0)
let r[5] = 50e-3
let u[5] = (tp5 - tn5) - (tp0 - tn0)
let y[5] = (yp5 - yn5) - (yp0 - yn0)
let r[6] = -50e-3
let u[6] = (tp6 - tn6) - (tp0 - tn0)
let y[6] = (yp6 - yn6) - (yp0 - yn0)
let r[7] = 75e-3
let u[7] = (tp7 - tn7) - (tp0 - tn0)
let y[7] = (yp7 - yn7) - (yp0 - yn0)
let r[8] = -75e-3
let u[8] = (tp8 - tn8) - (tp0 - tn0)
let y[8] = (yp8 - yn8) - (yp0 - yn0)
let r[9] = 100e-3
let u[9] = (tp9 - tn9) - (tp0 - tn0)
let y[9] = (yp9 - yn9) - (yp0 - yn0)
let r[10] = -100e-3
let u[10] = (tp10 - tn10) - (tp0 - tn0)
let y[10] = (yp10 - yn10) - (yp0 - yn0)

* top-plate attenuation by least squares through zero
let a = mean(r * u) / mean(r^2)

* odd fits y = c1 x + c3 x^3, against the residue and against the FIA input
let s2 = mean(r^2)
let s4 = mean(r^4)
let s6 = mean(r^6)
let det = s2 * s6 - s4 * s4
let c1 = (mean(r * y) * s6 - mean(r^3 * y) * s4) / det
let c3 = (s2 * mean(r^3 * y) - s4 * mean(r * y)) / det
let q2 = mean(u^2)
let q4 = mean(u^4)
let q6 = mean(u^6)
let det2 = q2 * q6 - q4 * q4
let d1 = (mean(u * y) * q6 - mean(u^3 * y) * q4) / det2
let d3 = (q2 * mean(u^3 * y) - q4 * mean(u * y)) / det2

* the FIA inverts, so gains are quoted as -c1 and -d1
let stage_gain = -c1
let stage_a3 = c3 / c1
let gain = -d1
let a3 = d3 / d1
let cdac = @c.xcp0.c1[capacitance]
let cin_ff = (cdac * (1 / a - 1) - 60e-15) * 1e15
let offset_mv = (yp0 - yn0) * 1e3
let vcm_out_mv = (yp0 + yn0) / 2 * 1e3
let reservoir_start_v = rt0 - rb0
let reservoir_end_v = rt1 - rb1
let vout_p100_mv = y[9] * 1e3
let vout_m100_mv = y[10] * 1e3
print a stage_gain stage_a3 gain a3 cin_ff offset_mv vcm_out_mv reservoir_start_v reservoir_end_v vout_p100_mv vout_m100_mv
print r u y
.endc

.end
