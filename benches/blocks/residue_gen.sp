residue_gen block bench: the flash fed with edges spaced by Kvtc Vin, judged against its own code

* supplies and bias lines, each a diode unit fed by 10 uA, VBN with the bias block's decoupling
vdd vddd 0 {vddd}
ibn vddd vbn 10u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
cvbn vbn 0 2p
ibp vbp 0 10u
xbp vbp vbp vddd vddd sg13_lv_pmos w=4u l=1u ng=1 m=1

* edges spaced by Kvtc = Tu / 100 mV, Tu measured on the P chain first; TIP at 0.8 ns,
* 50 ps edges through a bench inverter pair
.param vin=40 kvtc=0.8p
.param tip=0.8n tin={0.8n + kvtc * vin}
vrst rst 0 pwl(0 {vddd} 0.3n {vddd} 0.35n 0)
vtp sp 0 pulse(0 {vddd} {tip} 50p 50p 5n 10n)
vtn sn 0 pulse(0 {vddd} {tin} 50p 50p 5n 10n)
xp1 sp spb vddd 0 benchinv
xp2 spb tip vddd 0 benchinv m=2
xn1 sn snb vddd 0 benchinv
xn2 snb tin vddd 0 benchinv m=2
xf tip tin rst vbn vbp th0 th1 th2 th3 th4 th5 decided rp rn vddd 0 flash

* loads: each residue edge drives one latch input of the cut-off clock, DECIDED the
* phase generator's NOR input
xlp rp rpb vddd 0 benchinv
xln rn rnb vddd 0 benchinv
xld decided decidedb vddd 0 benchinv m=2

.include $ROOT/spice/flash.spice

.subckt benchinv a y vdd vss m=1
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m={m}
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m={m}
.ends

.option method=gear reltol=1e-4
.save v(vddd) v(tip) v(tin) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(rp) v(rn) v(decided)
+ v(xf.p0) v(xf.p3) v(xf.xres.p0_late)

.control
set num_threads=1

* Tu and Td at zero input. Steps are held to 5 ps, because at 10 ps tres_error rose from
* 0.67 to 1.01 ps at typ.
alterparam vin=0
reset
tran 5p 3n
let half = v(vddd)[0] / 2
meas tran t_p0 when v(xf.p0)=$&half rise=1
meas tran t_p3 when v(xf.p3)=$&half rise=1
meas tran t_late when v(xf.xres.p0_late)=$&half rise=1
let tu = (t_p3 - t_p0) / 3
let tu_ps = tu * 1e12
let td_ps = (t_late - t_p0) * 1e12
let kv = tu / 100
echo tu_ps = $&tu_ps
echo td_ps = $&td_ps
set kvs = "$&kv"
alterparam kvtc = $kvs
destroy all

let errmax = 0
let tiemax = 0
let codeerr = 0
let late = 0
let decided_max = 0
echo vin_mv code code_at_strobe tres_ps expected_ps error_ps decided_after_tip_ps
foreach level -375 -260 -240 -160 -152 -148 -140 -60 -52 -48 -40 -20 0 20 40 48 52 60 140 148 152 160 240 260 375
  alterparam vin = $level
  reset
  tran 5p 3n
  let half = v(vddd)[0] / 2
  let t_tip = 0
  let t_rp = 0
  let t_rn = 0
  let t_decided = 0
  meas tran t_tip when v(tip)=$&half rise=1
  meas tran t_rp when v(rp)=$&half rise=1
  meas tran t_rn when v(rn)=$&half rise=1
  meas tran t_decided when v(decided)=$&half rise=1
  if (t_rp eq 0) or (t_rn eq 0) or (t_decided eq 0)
    echo missing residue or strobe edge at $level mV
    let codeerr = codeerr + 1
    let errmax = 1000
  end

  * code at the end and at the strobe, where the logic samples it
  let code = 0
  let early = 0
  foreach out th0 th1 th2 th3 th4 th5
    let code = code + (v($out)[length(time) - 1] gt half)
    meas tran at_strobe find v($out) at=$&t_decided
    let early = early + (at_strobe gt half)
  end
  let code = code - 3
  let early = early - 3
  let intended = floor(($level + 50) / 100)
  if intended gt 3
    let intended = 3
  end
  if intended lt -3
    let intended = -3
  end
  * Within 8 mV of a threshold the flash may take either code. Tres is judged there too,
  * but apart, because an arbiter that resolves late can leave the selector midway
  let boundary = 100 * floor(($level - 50) / 100 + 0.5) + 50
  let near = abs($level - boundary) lt 8
  if near eq 0
    let codeerr = codeerr + (code ne intended)
  end
  let late = late + (early ne code)

  let tres = (t_rn - t_rp) * 1e12
  let want = $kvs * 1e12 * ($level - code * 100)
  let err = tres - want
  if near
    if abs(err) gt tiemax
      let tiemax = abs(err)
    end
  else
    if abs(err) gt errmax
      let errmax = abs(err)
    end
  end
  let after = (t_decided - t_tip) * 1e12
  if after gt decided_max
    let decided_max = after
  end
  echo $level $&code $&early $&tres $&want $&err $&after
  destroy all
end
echo tres_error_ps_max = $&errmax
echo code_errors = $&codeerr
echo tie_error_ps_max = $&tiemax
echo late_decisions = $&late
echo decided_after_tip_ps_max = $&decided_max
.endc
.end
