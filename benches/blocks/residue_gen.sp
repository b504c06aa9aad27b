residue_gen block bench: the flash fed with edges spaced by Kvtc Vin

* supplies and bias lines, each a diode unit fed by 10 uA
vdd vddd 0 {vddd}
ibn vddd vbn 10u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ibp vbp 0 10u
xbp vbp vbp vddd vddd sg13_lv_pmos w=4u l=1u ng=1 m=1

* edges spaced by Kvtc = Tu / 100 mV, Tu measured on the P chain first; TIP at 0.8 ns, 50 ps edges through a bench inverter pair
.param vin=40 kvtc=0.8p
.param tip=0.8n tin={0.8n + kvtc * vin}
vrst rst 0 pwl(0 {vddd} 0.3n {vddd} 0.35n 0)
vtp sp 0 pulse(0 {vddd} {tip} 50p 50p 2n 10n)
vtn sn 0 pulse(0 {vddd} {tin} 50p 50p 2n 10n)
xp1 sp spb vddd 0 benchinv
xp2 spb tip vddd 0 benchinv m=2
xn1 sn snb vddd 0 benchinv
xn2 snb tin vddd 0 benchinv m=2
xf tip tin rst vbn vbp th0 th1 th2 th3 th4 th5 last rp rn vddd 0 flash
* each residue edge drives one latch input of the cut-off clock
xlp rp rpb vddd 0 benchinv
xln rn rnb vddd 0 benchinv

.include $ROOT/spice/flash.spice

.subckt benchinv a y vdd vss m=1
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={m}
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m={m}
.ends

.option method=gear reltol=1e-4
.save v(vddd) v(tip) v(tin) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(rp) v(rn) v(last) v(xf.p0) v(xf.p3)

.control
alterparam vin=0
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_p0 when v(xf.p0)=$&half rise=1
meas tran t_p3 when v(xf.p3)=$&half rise=1
let tu = (t_p3 - t_p0) / 3
let tu_ps = tu * 1e12
let kv = tu / 100
echo tu_ps = $&tu_ps
set kvs = "$&kv"
alterparam kvtc = $kvs
destroy all
let errmax = 0
let codeerr = 0
echo vin_mv code tres_ps expected_ps error_ps rp_after_later_ps last_after_later_ps
alterparam vin=-375
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_tip when v(tip)=$&half rise=1
meas tran t_tin when v(tin)=$&half rise=1
meas tran t_rp when v(rp)=$&half rise=1
meas tran t_rn when v(rn)=$&half rise=1
meas tran t_last when v(last)=$&half rise=1
meas tran h0 find v(th0) at=2.8n
meas tran h1 find v(th1) at=2.8n
meas tran h2 find v(th2) at=2.8n
meas tran h3 find v(th3) at=2.8n
meas tran h4 find v(th4) at=2.8n
meas tran h5 find v(th5) at=2.8n
let code = (h0 gt half) + (h1 gt half) + (h2 gt half) + (h3 gt half) + (h4 gt half) + (h5 gt half)
let codeerr = codeerr + ((code - 3) ne -3)
let tres = (t_rn - t_rp) * 1e12
let want = $kvs * 1e12 * (-375 - (-3) * 100)
let err = tres - want
let later = t_tip
if t_tin gt t_tip
  let later = t_tin
end
let rpl = (t_rp - later) * 1e12
let lastl = (t_last - later) * 1e12
if abs(err) gt errmax
  let errmax = abs(err)
end
echo -375 $&code $&tres $&want $&err $&rpl $&lastl
destroy all
alterparam vin=-260
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_tip when v(tip)=$&half rise=1
meas tran t_tin when v(tin)=$&half rise=1
meas tran t_rp when v(rp)=$&half rise=1
meas tran t_rn when v(rn)=$&half rise=1
meas tran t_last when v(last)=$&half rise=1
meas tran h0 find v(th0) at=2.8n
meas tran h1 find v(th1) at=2.8n
meas tran h2 find v(th2) at=2.8n
meas tran h3 find v(th3) at=2.8n
meas tran h4 find v(th4) at=2.8n
meas tran h5 find v(th5) at=2.8n
let code = (h0 gt half) + (h1 gt half) + (h2 gt half) + (h3 gt half) + (h4 gt half) + (h5 gt half)
let codeerr = codeerr + ((code - 3) ne -3)
let tres = (t_rn - t_rp) * 1e12
let want = $kvs * 1e12 * (-260 - (-3) * 100)
let err = tres - want
let later = t_tip
if t_tin gt t_tip
  let later = t_tin
end
let rpl = (t_rp - later) * 1e12
let lastl = (t_last - later) * 1e12
if abs(err) gt errmax
  let errmax = abs(err)
end
echo -260 $&code $&tres $&want $&err $&rpl $&lastl
destroy all
alterparam vin=-240
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_tip when v(tip)=$&half rise=1
meas tran t_tin when v(tin)=$&half rise=1
meas tran t_rp when v(rp)=$&half rise=1
meas tran t_rn when v(rn)=$&half rise=1
meas tran t_last when v(last)=$&half rise=1
meas tran h0 find v(th0) at=2.8n
meas tran h1 find v(th1) at=2.8n
meas tran h2 find v(th2) at=2.8n
meas tran h3 find v(th3) at=2.8n
meas tran h4 find v(th4) at=2.8n
meas tran h5 find v(th5) at=2.8n
let code = (h0 gt half) + (h1 gt half) + (h2 gt half) + (h3 gt half) + (h4 gt half) + (h5 gt half)
let codeerr = codeerr + ((code - 3) ne -2)
let tres = (t_rn - t_rp) * 1e12
let want = $kvs * 1e12 * (-240 - (-2) * 100)
let err = tres - want
let later = t_tip
if t_tin gt t_tip
  let later = t_tin
end
let rpl = (t_rp - later) * 1e12
let lastl = (t_last - later) * 1e12
if abs(err) gt errmax
  let errmax = abs(err)
end
echo -240 $&code $&tres $&want $&err $&rpl $&lastl
destroy all
alterparam vin=-160
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_tip when v(tip)=$&half rise=1
meas tran t_tin when v(tin)=$&half rise=1
meas tran t_rp when v(rp)=$&half rise=1
meas tran t_rn when v(rn)=$&half rise=1
meas tran t_last when v(last)=$&half rise=1
meas tran h0 find v(th0) at=2.8n
meas tran h1 find v(th1) at=2.8n
meas tran h2 find v(th2) at=2.8n
meas tran h3 find v(th3) at=2.8n
meas tran h4 find v(th4) at=2.8n
meas tran h5 find v(th5) at=2.8n
let code = (h0 gt half) + (h1 gt half) + (h2 gt half) + (h3 gt half) + (h4 gt half) + (h5 gt half)
let codeerr = codeerr + ((code - 3) ne -2)
let tres = (t_rn - t_rp) * 1e12
let want = $kvs * 1e12 * (-160 - (-2) * 100)
let err = tres - want
let later = t_tip
if t_tin gt t_tip
  let later = t_tin
end
let rpl = (t_rp - later) * 1e12
let lastl = (t_last - later) * 1e12
if abs(err) gt errmax
  let errmax = abs(err)
end
echo -160 $&code $&tres $&want $&err $&rpl $&lastl
destroy all
alterparam vin=-140
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_tip when v(tip)=$&half rise=1
meas tran t_tin when v(tin)=$&half rise=1
meas tran t_rp when v(rp)=$&half rise=1
meas tran t_rn when v(rn)=$&half rise=1
meas tran t_last when v(last)=$&half rise=1
meas tran h0 find v(th0) at=2.8n
meas tran h1 find v(th1) at=2.8n
meas tran h2 find v(th2) at=2.8n
meas tran h3 find v(th3) at=2.8n
meas tran h4 find v(th4) at=2.8n
meas tran h5 find v(th5) at=2.8n
let code = (h0 gt half) + (h1 gt half) + (h2 gt half) + (h3 gt half) + (h4 gt half) + (h5 gt half)
let codeerr = codeerr + ((code - 3) ne -1)
let tres = (t_rn - t_rp) * 1e12
let want = $kvs * 1e12 * (-140 - (-1) * 100)
let err = tres - want
let later = t_tip
if t_tin gt t_tip
  let later = t_tin
end
let rpl = (t_rp - later) * 1e12
let lastl = (t_last - later) * 1e12
if abs(err) gt errmax
  let errmax = abs(err)
end
echo -140 $&code $&tres $&want $&err $&rpl $&lastl
destroy all
alterparam vin=-60
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_tip when v(tip)=$&half rise=1
meas tran t_tin when v(tin)=$&half rise=1
meas tran t_rp when v(rp)=$&half rise=1
meas tran t_rn when v(rn)=$&half rise=1
meas tran t_last when v(last)=$&half rise=1
meas tran h0 find v(th0) at=2.8n
meas tran h1 find v(th1) at=2.8n
meas tran h2 find v(th2) at=2.8n
meas tran h3 find v(th3) at=2.8n
meas tran h4 find v(th4) at=2.8n
meas tran h5 find v(th5) at=2.8n
let code = (h0 gt half) + (h1 gt half) + (h2 gt half) + (h3 gt half) + (h4 gt half) + (h5 gt half)
let codeerr = codeerr + ((code - 3) ne -1)
let tres = (t_rn - t_rp) * 1e12
let want = $kvs * 1e12 * (-60 - (-1) * 100)
let err = tres - want
let later = t_tip
if t_tin gt t_tip
  let later = t_tin
end
let rpl = (t_rp - later) * 1e12
let lastl = (t_last - later) * 1e12
if abs(err) gt errmax
  let errmax = abs(err)
end
echo -60 $&code $&tres $&want $&err $&rpl $&lastl
destroy all
alterparam vin=-40
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_tip when v(tip)=$&half rise=1
meas tran t_tin when v(tin)=$&half rise=1
meas tran t_rp when v(rp)=$&half rise=1
meas tran t_rn when v(rn)=$&half rise=1
meas tran t_last when v(last)=$&half rise=1
meas tran h0 find v(th0) at=2.8n
meas tran h1 find v(th1) at=2.8n
meas tran h2 find v(th2) at=2.8n
meas tran h3 find v(th3) at=2.8n
meas tran h4 find v(th4) at=2.8n
meas tran h5 find v(th5) at=2.8n
let code = (h0 gt half) + (h1 gt half) + (h2 gt half) + (h3 gt half) + (h4 gt half) + (h5 gt half)
let codeerr = codeerr + ((code - 3) ne 0)
let tres = (t_rn - t_rp) * 1e12
let want = $kvs * 1e12 * (-40 - (0) * 100)
let err = tres - want
let later = t_tip
if t_tin gt t_tip
  let later = t_tin
end
let rpl = (t_rp - later) * 1e12
let lastl = (t_last - later) * 1e12
if abs(err) gt errmax
  let errmax = abs(err)
end
echo -40 $&code $&tres $&want $&err $&rpl $&lastl
destroy all
alterparam vin=40
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_tip when v(tip)=$&half rise=1
meas tran t_tin when v(tin)=$&half rise=1
meas tran t_rp when v(rp)=$&half rise=1
meas tran t_rn when v(rn)=$&half rise=1
meas tran t_last when v(last)=$&half rise=1
meas tran h0 find v(th0) at=2.8n
meas tran h1 find v(th1) at=2.8n
meas tran h2 find v(th2) at=2.8n
meas tran h3 find v(th3) at=2.8n
meas tran h4 find v(th4) at=2.8n
meas tran h5 find v(th5) at=2.8n
let code = (h0 gt half) + (h1 gt half) + (h2 gt half) + (h3 gt half) + (h4 gt half) + (h5 gt half)
let codeerr = codeerr + ((code - 3) ne 0)
let tres = (t_rn - t_rp) * 1e12
let want = $kvs * 1e12 * (40 - (0) * 100)
let err = tres - want
let later = t_tip
if t_tin gt t_tip
  let later = t_tin
end
let rpl = (t_rp - later) * 1e12
let lastl = (t_last - later) * 1e12
if abs(err) gt errmax
  let errmax = abs(err)
end
echo 40 $&code $&tres $&want $&err $&rpl $&lastl
destroy all
alterparam vin=60
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_tip when v(tip)=$&half rise=1
meas tran t_tin when v(tin)=$&half rise=1
meas tran t_rp when v(rp)=$&half rise=1
meas tran t_rn when v(rn)=$&half rise=1
meas tran t_last when v(last)=$&half rise=1
meas tran h0 find v(th0) at=2.8n
meas tran h1 find v(th1) at=2.8n
meas tran h2 find v(th2) at=2.8n
meas tran h3 find v(th3) at=2.8n
meas tran h4 find v(th4) at=2.8n
meas tran h5 find v(th5) at=2.8n
let code = (h0 gt half) + (h1 gt half) + (h2 gt half) + (h3 gt half) + (h4 gt half) + (h5 gt half)
let codeerr = codeerr + ((code - 3) ne 1)
let tres = (t_rn - t_rp) * 1e12
let want = $kvs * 1e12 * (60 - (1) * 100)
let err = tres - want
let later = t_tip
if t_tin gt t_tip
  let later = t_tin
end
let rpl = (t_rp - later) * 1e12
let lastl = (t_last - later) * 1e12
if abs(err) gt errmax
  let errmax = abs(err)
end
echo 60 $&code $&tres $&want $&err $&rpl $&lastl
destroy all
alterparam vin=140
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_tip when v(tip)=$&half rise=1
meas tran t_tin when v(tin)=$&half rise=1
meas tran t_rp when v(rp)=$&half rise=1
meas tran t_rn when v(rn)=$&half rise=1
meas tran t_last when v(last)=$&half rise=1
meas tran h0 find v(th0) at=2.8n
meas tran h1 find v(th1) at=2.8n
meas tran h2 find v(th2) at=2.8n
meas tran h3 find v(th3) at=2.8n
meas tran h4 find v(th4) at=2.8n
meas tran h5 find v(th5) at=2.8n
let code = (h0 gt half) + (h1 gt half) + (h2 gt half) + (h3 gt half) + (h4 gt half) + (h5 gt half)
let codeerr = codeerr + ((code - 3) ne 1)
let tres = (t_rn - t_rp) * 1e12
let want = $kvs * 1e12 * (140 - (1) * 100)
let err = tres - want
let later = t_tip
if t_tin gt t_tip
  let later = t_tin
end
let rpl = (t_rp - later) * 1e12
let lastl = (t_last - later) * 1e12
if abs(err) gt errmax
  let errmax = abs(err)
end
echo 140 $&code $&tres $&want $&err $&rpl $&lastl
destroy all
alterparam vin=160
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_tip when v(tip)=$&half rise=1
meas tran t_tin when v(tin)=$&half rise=1
meas tran t_rp when v(rp)=$&half rise=1
meas tran t_rn when v(rn)=$&half rise=1
meas tran t_last when v(last)=$&half rise=1
meas tran h0 find v(th0) at=2.8n
meas tran h1 find v(th1) at=2.8n
meas tran h2 find v(th2) at=2.8n
meas tran h3 find v(th3) at=2.8n
meas tran h4 find v(th4) at=2.8n
meas tran h5 find v(th5) at=2.8n
let code = (h0 gt half) + (h1 gt half) + (h2 gt half) + (h3 gt half) + (h4 gt half) + (h5 gt half)
let codeerr = codeerr + ((code - 3) ne 2)
let tres = (t_rn - t_rp) * 1e12
let want = $kvs * 1e12 * (160 - (2) * 100)
let err = tres - want
let later = t_tip
if t_tin gt t_tip
  let later = t_tin
end
let rpl = (t_rp - later) * 1e12
let lastl = (t_last - later) * 1e12
if abs(err) gt errmax
  let errmax = abs(err)
end
echo 160 $&code $&tres $&want $&err $&rpl $&lastl
destroy all
alterparam vin=240
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_tip when v(tip)=$&half rise=1
meas tran t_tin when v(tin)=$&half rise=1
meas tran t_rp when v(rp)=$&half rise=1
meas tran t_rn when v(rn)=$&half rise=1
meas tran t_last when v(last)=$&half rise=1
meas tran h0 find v(th0) at=2.8n
meas tran h1 find v(th1) at=2.8n
meas tran h2 find v(th2) at=2.8n
meas tran h3 find v(th3) at=2.8n
meas tran h4 find v(th4) at=2.8n
meas tran h5 find v(th5) at=2.8n
let code = (h0 gt half) + (h1 gt half) + (h2 gt half) + (h3 gt half) + (h4 gt half) + (h5 gt half)
let codeerr = codeerr + ((code - 3) ne 2)
let tres = (t_rn - t_rp) * 1e12
let want = $kvs * 1e12 * (240 - (2) * 100)
let err = tres - want
let later = t_tip
if t_tin gt t_tip
  let later = t_tin
end
let rpl = (t_rp - later) * 1e12
let lastl = (t_last - later) * 1e12
if abs(err) gt errmax
  let errmax = abs(err)
end
echo 240 $&code $&tres $&want $&err $&rpl $&lastl
destroy all
alterparam vin=260
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_tip when v(tip)=$&half rise=1
meas tran t_tin when v(tin)=$&half rise=1
meas tran t_rp when v(rp)=$&half rise=1
meas tran t_rn when v(rn)=$&half rise=1
meas tran t_last when v(last)=$&half rise=1
meas tran h0 find v(th0) at=2.8n
meas tran h1 find v(th1) at=2.8n
meas tran h2 find v(th2) at=2.8n
meas tran h3 find v(th3) at=2.8n
meas tran h4 find v(th4) at=2.8n
meas tran h5 find v(th5) at=2.8n
let code = (h0 gt half) + (h1 gt half) + (h2 gt half) + (h3 gt half) + (h4 gt half) + (h5 gt half)
let codeerr = codeerr + ((code - 3) ne 3)
let tres = (t_rn - t_rp) * 1e12
let want = $kvs * 1e12 * (260 - (3) * 100)
let err = tres - want
let later = t_tip
if t_tin gt t_tip
  let later = t_tin
end
let rpl = (t_rp - later) * 1e12
let lastl = (t_last - later) * 1e12
if abs(err) gt errmax
  let errmax = abs(err)
end
echo 260 $&code $&tres $&want $&err $&rpl $&lastl
destroy all
alterparam vin=375
reset
tran 2p 3n
let half = v(vddd)[0] / 2
meas tran t_tip when v(tip)=$&half rise=1
meas tran t_tin when v(tin)=$&half rise=1
meas tran t_rp when v(rp)=$&half rise=1
meas tran t_rn when v(rn)=$&half rise=1
meas tran t_last when v(last)=$&half rise=1
meas tran h0 find v(th0) at=2.8n
meas tran h1 find v(th1) at=2.8n
meas tran h2 find v(th2) at=2.8n
meas tran h3 find v(th3) at=2.8n
meas tran h4 find v(th4) at=2.8n
meas tran h5 find v(th5) at=2.8n
let code = (h0 gt half) + (h1 gt half) + (h2 gt half) + (h3 gt half) + (h4 gt half) + (h5 gt half)
let codeerr = codeerr + ((code - 3) ne 3)
let tres = (t_rn - t_rp) * 1e12
let want = $kvs * 1e12 * (375 - (3) * 100)
let err = tres - want
let later = t_tip
if t_tin gt t_tip
  let later = t_tin
end
let rpl = (t_rp - later) * 1e12
let lastl = (t_last - later) * 1e12
if abs(err) gt errmax
  let errmax = abs(err)
end
echo 375 $&code $&tres $&want $&err $&rpl $&lastl
destroy all
echo tres_error_ps_max = $&errmax
echo code_errors = $&codeerr
.endc
.end
