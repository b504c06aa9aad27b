cutoff_clock block bench: charge into RAMP against Tres, DT_TRIM and RITC_EN

* supplies and bias lines, each a diode unit fed by 10 uA as in the bias leaf
vdd vddd 0 {vddd}
vddc vddc 0 {vddd}
ibn vddd vbn 10u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ibp vbp 0 10u
xbp vbp vbp vddd vddd sg13_lv_pmos w=4u l=1u ng=1 m=1
cbn vbn 0 1p
cbp vbp vddd 1p

* RP at t0 and RN Tres later (RN first for negative Tres). Both fall at 4.9 ns,
* inside RST, as the residue generator's edges do.
.param tres=40p code=8 ritc=1 t0=2n
.param b0={code - 2 * floor(code / 2)} b1={floor(code / 2) - 2 * floor(code / 4)}
.param b2={floor(code / 4) - 2 * floor(code / 8)} b3={floor(code / 8)}
vrst rst 0 pwl(0 {vddd} 0.3n {vddd} 0.35n 0 5n 0 5.05n {vddd})
vrp srp 0 pwl(0 0 {t0 - 150p} 0 {t0 - 100p} {vddd} 4.9n {vddd} 4.95n 0)
vrn srn 0 pwl(0 0 {t0 + tres - 150p} 0 {t0 + tres - 100p} {vddd} 4.9n {vddd} 4.95n 0)
vst start 0 pwl(0 0 {t0} 0 {t0 + 50p} {vddd} 4.9n {vddd} 4.95n 0)
ven ritc_en 0 {ritc * vddd}
vd0 dt0 0 {b0 * vddd}
vd1 dt1 0 {b1 * vddd}
vd2 dt2 0 {b2 * vddd}
vd3 dt3 0 {b3 * vddd}

* residue edges through two gates each, a stand-in for the residue generator's selector outputs
xr1 srp srpb vddd 0 benchinv
xr2 srpb rp vddd 0 benchdrv
xn1 srn srnb vddd 0 benchinv
xn2 srnb rn vddd 0 benchdrv

* RAMP held at 0.7 V, a stand-in for the replica's node in mid-ramp; Q is the charge into it
vramp ramp 0 0.7

xc rp rn start rst ritc_en dt0 dt1 dt2 dt3 vbn vbp ramp vddc 0 cutoff_clock

.subckt benchinv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt benchdrv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends

.option method=gear reltol=1e-4
.save i(vramp) i(vddc) v(xc.s)

* Each run prints "qtab TRES_PS CODE RITC Q"; gelres.cutoff turns the table into figures.
.control
set num_threads=1

* Tres sweep at mid code
foreach t -100 -80 -60 -40 -30 -20 -15 -10 -5 -2 0 2 5 10 15 20 30 40 60 80 100
  alterparam tres = {$t * 1e-12}
  reset
  tran 2p 3.8n
  meas tran q integ i(vramp) from=1.6n to=3.8n
  echo qtab $t 8 1 $&q
end

* every DT_TRIM code at 40 and 80 ps, where Q is linear in Tres
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  foreach t 40 80
    alterparam tres = {$t * 1e-12}
    reset
    tran 2p 3.8n
    meas tran q integ i(vramp) from=1.6n to=3.8n
    echo qtab $t $c 1 $&q
  end
end

* RITC off: the N side takes RP, so this is the fixed charge that RITC on has at Tres = 0
alterparam code = 8
alterparam ritc = 0
alterparam tres = 40e-12
reset
tran 2p 3.8n
meas tran q integ i(vramp) from=1.6n to=3.8n
echo qtab 40 8 0 $&q

* steering node swing at the largest current
alterparam ritc = 1
alterparam code = 15
reset
tran 2p 3.8n
meas tran s_max max v(xc.s) from=1.6n to=3.8n
meas tran s_min min v(xc.s) from=1.6n to=3.8n
let s_swing_mv = (s_max - s_min) * 1e3
echo s_swing_mv = $&s_swing_mv

* supply current over one 10 ns cycle at mid code and Tres = 40 ps
alterparam code = 8
reset
tran 5p 10.3n
meas tran qdd integ i(vddc) from=0.3n to=10.3n
let idd_ua = -qdd / 10n * 1e6
echo idd_ua = $&idd_ua
.endc
.end
