cutoff_clock block bench: dt against DT_TRIM at Tres = 40 ps, RITC off, dt against Tres at mid code

* supplies and bias lines, each a diode unit fed by 10 uA
vdd vddd 0 {vddd}
ibn vddd vbn 10u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ibp vbp 0 10u
xbp vbp vbp vddd vddd sg13_lv_pmos w=4u l=1u ng=1 m=1
* gates of the flash chains on the same lines
cbn vbn 0 3p
cbp vbp vddd 1p

* RP at 1.6 ns, RN Tres later, both fall again at 2.1 ns before START (2.2 ns until 5 ns), reset until 0.3 ns and from 5 ns
.param tres=40p code=8 ritc=1
.param b0={code - 2 * floor(code / 2)} b1={floor(code / 2) - 2 * floor(code / 4)}
.param b2={floor(code / 4) - 2 * floor(code / 8)} b3={floor(code / 8)}
vrst rst 0 pwl(0 {vddd} 0.3n {vddd} 0.35n 0 5n 0 5.05n {vddd})
vrp srp 0 pulse(0 {vddd} 1.6n 50p 50p 0.45n 10n)
vrn srn 0 pulse(0 {vddd} {1.6n + tres} 50p 50p {0.45n - tres} 10n)
vst sst 0 pulse(0 {vddd} 2.2n 50p 50p 2.8n 10n)
xr1 srp srpb vddd 0 benchinv
xr2 srpb rp vddd 0 benchinv
xn1 srn srnb vddd 0 benchinv
xn2 srnb rn vddd 0 benchinv
xs1 sst sstb vddd 0 benchinv
xs2 sstb start vddd 0 benchinv
ven ritc_en 0 {ritc * vddd}
vd0 dt0 0 {b0 * vddd}
vd1 dt1 0 {b1 * vddd}
vd2 dt2 0 {b2 * vddd}
vd3 dt3 0 {b3 * vddd}
vddc vddc 0 {vddd}
xc rp rn start rst ritc_en dt0 dt1 dt2 dt3 vbn vbp integ vddc 0 cutoff_clock
* the FIA's cut-off switches as load
cl integ 0 10f

.subckt benchinv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

.option method=gear reltol=1e-4
.save v(vddd) v(start) v(integ) i(vddc)

.control
alterparam ritc=0
alterparam tres=40p
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let off = (t_f - t_s) * 1e12
set off = "$&off"
echo tnom_ps = $off
alterparam ritc=1
alterparam code=0
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w0 = (t_f - t_s) * 1e12
set w0 = "$&w0"
alterparam code=1
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w1 = (t_f - t_s) * 1e12
set w1 = "$&w1"
alterparam code=2
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w2 = (t_f - t_s) * 1e12
set w2 = "$&w2"
alterparam code=3
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w3 = (t_f - t_s) * 1e12
set w3 = "$&w3"
alterparam code=4
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w4 = (t_f - t_s) * 1e12
set w4 = "$&w4"
alterparam code=5
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w5 = (t_f - t_s) * 1e12
set w5 = "$&w5"
alterparam code=6
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w6 = (t_f - t_s) * 1e12
set w6 = "$&w6"
alterparam code=7
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w7 = (t_f - t_s) * 1e12
set w7 = "$&w7"
alterparam code=8
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w8 = (t_f - t_s) * 1e12
set w8 = "$&w8"
alterparam code=9
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w9 = (t_f - t_s) * 1e12
set w9 = "$&w9"
alterparam code=10
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w10 = (t_f - t_s) * 1e12
set w10 = "$&w10"
alterparam code=11
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w11 = (t_f - t_s) * 1e12
set w11 = "$&w11"
alterparam code=12
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w12 = (t_f - t_s) * 1e12
set w12 = "$&w12"
alterparam code=13
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w13 = (t_f - t_s) * 1e12
set w13 = "$&w13"
alterparam code=14
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w14 = (t_f - t_s) * 1e12
set w14 = "$&w14"
alterparam code=15
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let w15 = (t_f - t_s) * 1e12
set w15 = "$&w15"
let dts = vector(16)
let dts[0] = $w0 - $off
let dts[1] = $w1 - $off
let dts[2] = $w2 - $off
let dts[3] = $w3 - $off
let dts[4] = $w4 - $off
let dts[5] = $w5 - $off
let dts[6] = $w6 - $off
let dts[7] = $w7 - $off
let dts[8] = $w8 - $off
let dts[9] = $w9 - $off
let dts[10] = $w10 - $off
let dts[11] = $w11 - $off
let dts[12] = $w12 - $off
let dts[13] = $w13 - $off
let dts[14] = $w14 - $off
let dts[15] = $w15 - $off
echo code dt_ps step_ratio
let d0 = dts[0]
echo 0 $&d0
let d1 = dts[1]
let r1 = dts[1] / dts[0]
echo 1 $&d1 $&r1
let d2 = dts[2]
let r2 = dts[2] / dts[1]
echo 2 $&d2 $&r2
let d3 = dts[3]
let r3 = dts[3] / dts[2]
echo 3 $&d3 $&r3
let d4 = dts[4]
let r4 = dts[4] / dts[3]
echo 4 $&d4 $&r4
let d5 = dts[5]
let r5 = dts[5] / dts[4]
echo 5 $&d5 $&r5
let d6 = dts[6]
let r6 = dts[6] / dts[5]
echo 6 $&d6 $&r6
let d7 = dts[7]
let r7 = dts[7] / dts[6]
echo 7 $&d7 $&r7
let d8 = dts[8]
let r8 = dts[8] / dts[7]
echo 8 $&d8 $&r8
let d9 = dts[9]
let r9 = dts[9] / dts[8]
echo 9 $&d9 $&r9
let d10 = dts[10]
let r10 = dts[10] / dts[9]
echo 10 $&d10 $&r10
let d11 = dts[11]
let r11 = dts[11] / dts[10]
echo 11 $&d11 $&r11
let d12 = dts[12]
let r12 = dts[12] / dts[11]
echo 12 $&d12 $&r12
let d13 = dts[13]
let r13 = dts[13] / dts[12]
echo 13 $&d13 $&r13
let d14 = dts[14]
let r14 = dts[14] / dts[13]
echo 14 $&d14 $&r14
let d15 = dts[15]
let r15 = dts[15] / dts[14]
echo 15 $&d15 $&r15
let steps = dts[1,15] / dts[0,14]
let dt_step_max_pct = (vecmax(steps) - 1) * 100
let dt_step_min_pct = (vecmin(steps) - 1) * 100
let dt_mid_ps = dts[8]
let dt_span_low = dts[0] / dts[8]
let dt_span_high = dts[15] / dts[8]
echo dt_mid_ps = $&dt_mid_ps
echo dt_step_max_pct = $&dt_step_max_pct
echo dt_step_min_pct = $&dt_step_min_pct
echo dt_span_low = $&dt_span_low
echo dt_span_high = $&dt_span_high
alterparam code=8
alterparam ritc=0
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let woff = (t_f - t_s) * 1e12
set woff = "$&woff"
let dt_ritc_off_ps = $woff - $off
echo dt_ritc_off_ps = $&dt_ritc_off_ps
alterparam ritc=1
alterparam tres=0p
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let u0 = (t_f - t_s) * 1e12
set u0 = "$&u0"
alterparam tres=10p
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let u1 = (t_f - t_s) * 1e12
set u1 = "$&u1"
alterparam tres=20p
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let u2 = (t_f - t_s) * 1e12
set u2 = "$&u2"
alterparam tres=30p
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let u3 = (t_f - t_s) * 1e12
set u3 = "$&u3"
alterparam tres=40p
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let u4 = (t_f - t_s) * 1e12
set u4 = "$&u4"
alterparam tres=50p
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let u5 = (t_f - t_s) * 1e12
set u5 = "$&u5"
alterparam tres=60p
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let u6 = (t_f - t_s) * 1e12
set u6 = "$&u6"
alterparam tres=70p
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let u7 = (t_f - t_s) * 1e12
set u7 = "$&u7"
alterparam tres=80p
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let u8 = (t_f - t_s) * 1e12
set u8 = "$&u8"
let lin = vector(9)
echo tres_ps dt_ps
let lin[0] = $u0 - $off
let l0 = lin[0]
echo 0 $&l0
let lin[1] = $u1 - $off
let l1 = lin[1]
echo 10 $&l1
let lin[2] = $u2 - $off
let l2 = lin[2]
echo 20 $&l2
let lin[3] = $u3 - $off
let l3 = lin[3]
echo 30 $&l3
let lin[4] = $u4 - $off
let l4 = lin[4]
echo 40 $&l4
let lin[5] = $u5 - $off
let l5 = lin[5]
echo 50 $&l5
let lin[6] = $u6 - $off
let l6 = lin[6]
echo 60 $&l6
let lin[7] = $u7 - $off
let l7 = lin[7]
echo 70 $&l7
let lin[8] = $u8 - $off
let l8 = lin[8]
echo 80 $&l8
let tr = vector(9) * 10
let xm = mean(tr)
let ym = mean(lin)
let slope = mean((tr - xm) * (lin - ym)) / mean((tr - xm) * (tr - xm))
let icpt = ym - slope * xm
let dt_lin_dev_ps = vecmax(abs(lin - icpt - slope * tr))
let dt_zero_ps = lin[0]
echo dt_ratio_fit = $&slope
echo dt_offset_fit_ps = $&icpt
echo dt_at_tres0_ps = $&dt_zero_ps
echo dt_lin_dev_ps = $&dt_lin_dev_ps
alterparam tres=-10p
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let u9 = (t_f - t_s) * 1e12
set u9 = "$&u9"
let m9 = $u9 - $off
echo dt_at_tres_10n_ps = $&m9
alterparam tres=-40p
reset
tran 2p 4.5n
let half = v(vddd)[0] / 2
meas tran t_s when v(start)=$&half rise=1
meas tran t_f when v(integ)=$&half fall=1
meas tran t_r when v(integ)=$&half rise=1
let u10 = (t_f - t_s) * 1e12
set u10 = "$&u10"
let m10 = $u10 - $off
echo dt_at_tres_40n_ps = $&m10
alterparam tres=40p
reset
tran 5p 10.3n
meas tran qc integ i(vddc) from=0.3n to=10.3n
let power_uw = -qc * v(vddd)[0] / 10n * 1e6
echo power_uw = $&power_uw
.endc
.end
