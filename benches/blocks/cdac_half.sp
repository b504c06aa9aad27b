* cdac_half block bench: sampling, bottom plates to VCM, and the residue for three codes
.option method=gear reltol=1e-4 rshunt=1e12 klu

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm vcm 0 0.6

* phase_gen edges after CLK rise (50% points, 150 fF loads) for typ, slow and fast
* The corner is told by the supply, because signoff passes no corner name.
.param slow = {vdd < 1.17 ? 1 : 0}
.param fast = {vdd > 1.23 ? 1 : 0}
.param t_topsw = {7n + (slow ? 67p : fast ? 44p : 52p)}
.param t_track = {7n + (slow ? 241p : fast ? 142p : 179p)}
.param t_vcma = {7n + (slow ? 384p : fast ? 218p : 282p)}
.param t_vcmb = {7n + (slow ? 426p : fast ? 248p : 317p)}
.param t_vtcen = {7n + (slow ? 637p : fast ? 352p : 463p)}
vdeadline deadline 0 {t_vtcen}
rdeadline deadline 0 1meg

* phases: CLK falls at 2 ns, rises at 7 ns, edges of 50 ps
vtopsw topsw 0 pwl(0 0 2n 0 2.05n {vdd} {t_topsw - 25p} {vdd} {t_topsw + 25p} 0)
vtrack track 0 pwl(0 0 2.05n 0 2.1n {vdd} {t_track - 25p} {vdd} {t_track + 25p} 0)
vvcma vcma 0 pwl(0 {vdd} 1.9n {vdd} 1.95n 0 {t_vcma - 25p} 0 {t_vcma + 25p} {vdd})
vvcmb vcmb 0 pwl(0 {vdd} 1.9n {vdd} 1.95n 0 {t_vcmb - 25p} 0 {t_vcmb + 25p} {vdd} 8.8n {vdd} 8.85n 0)
vdone done 0 pwl(0 0 8.85n 0 8.9n {vdd})

* Each unit line has its own gated AND2 and output buffer, and its stage load: the HI
* pre-driver of one half, the LO switch of the other and 15 fF of wire. Lines of
* units that stay low are tied to vss. The dummy unit, on a line of its own, tells
* the phase generator when the drive is complete.
.subckt unitline done line vdd vss
xand gate done vdd vdd vss sg13g2_and2_1
xbuf line gate vdd vss sg13g2_buf_4
cw line vss 15f
.ends
xrline done rline vdda vss unitline
xready rline ready vrefp vcm vdda vdda vss drive_ready
* 8 fF of wire and the phase generator's START gate
cready ready vss 13f

* Vin 400 mV, code 3, full-scale step on the bottom plates
vsp0 srcp0 0 0.8
vsn0 srcn0 0 0.4
rsp0 srcp0 vinp0 25
rsn0 srcn0 vinn0 25
xbp0 vinp0 gp0 track vdda vss bootstrap
xbn0 vinn0 gn0 track vdda vss bootstrap
xl00 done l00 vdda vss unitline
xl01 done l01 vdda vss unitline
xl02 done l02 vdda vss unitline
xl03 done l03 vdda vss unitline
xl04 done l04 vdda vss unitline
xl05 done l05 vdda vss unitline
xcp0 vinp0 gp0 topp0 topsw vcma vcmb l00 l01 l02 l03 l04 l05 vss vss vss vss vss vss vrefp vrefn vcm vdda vss cdac_half
xcn0 vinn0 gn0 topn0 topsw vcma vcmb vss vss vss vss vss vss l00 l01 l02 l03 l04 l05 vrefp vrefn vcm vdda vss cdac_half
xlp0 topp0 vss cap_cmim w=6.3u l=6.3u m=1
xln0 topn0 vss cap_cmim w=6.3u l=6.3u m=1

* Vin 20 mV, code 0
vsp1 srcp1 0 0.6100
vsn1 srcn1 0 0.5900
rsp1 srcp1 vinp1 25
rsn1 srcn1 vinn1 25
xbp1 vinp1 gp1 track vdda vss bootstrap
xbn1 vinn1 gn1 track vdda vss bootstrap
xl10 done l10 vdda vss unitline
xl11 done l11 vdda vss unitline
xl12 done l12 vdda vss unitline
xl13 done l13 vdda vss unitline
xl14 done l14 vdda vss unitline
xl15 done l15 vdda vss unitline
xcp1 vinp1 gp1 topp1 topsw vcma vcmb l10 l11 l12 vss vss vss vss vss vss l13 l14 l15 vrefp vrefn vcm vdda vss cdac_half
xcn1 vinn1 gn1 topn1 topsw vcma vcmb vss vss vss l13 l14 l15 l10 l11 l12 vss vss vss vrefp vrefn vcm vdda vss cdac_half
xlp1 topp1 vss cap_cmim w=6.3u l=6.3u m=1
xln1 topn1 vss cap_cmim w=6.3u l=6.3u m=1

* Vin -230 mV, code -2
vsp2 srcp2 0 0.4850
vsn2 srcn2 0 0.7150
rsp2 srcp2 vinp2 25
rsn2 srcn2 vinn2 25
xbp2 vinp2 gp2 track vdda vss bootstrap
xbn2 vinn2 gn2 track vdda vss bootstrap
xl20 done l20 vdda vss unitline
xl21 done l21 vdda vss unitline
xl22 done l22 vdda vss unitline
xl23 done l23 vdda vss unitline
xl24 done l24 vdda vss unitline
xl25 done l25 vdda vss unitline
xcp2 vinp2 gp2 topp2 topsw vcma vcmb l20 vss vss vss vss vss vss l21 l22 l23 l24 l25 vrefp vrefn vcm vdda vss cdac_half
xcn2 vinn2 gn2 topn2 topsw vcma vcmb vss l21 l22 l23 l24 l25 l20 vss vss vss vss vss vrefp vrefn vcm vdda vss cdac_half
xlp2 topp2 vss cap_cmim w=6.3u l=6.3u m=1
xln2 topn2 vss cap_cmim w=6.3u l=6.3u m=1

.save v(ready) v(done) v(vdda) v(vcm) v(topp0) v(topn0) v(topp1) v(topn1) v(topp2) v(topn2) v(vinp0) v(vinn0) v(deadline)
.save v(xcp0.bot0) v(xcp0.bot6) v(xcn0.bot0) v(xcn0.bot6)
.save v(xcp0.t_top) v(xcp0.t_pg) v(xcp0.topg) v(xcp0.b_top) v(xcp0.b_pg) v(xcp0.vcmbg) v(xcp0.a_top) v(xcp0.a_pg) v(xcp0.vcmag)
.save v(xcn0.t_top) v(xcn0.t_pg) v(xcn0.topg) v(xcn0.b_top) v(xcn0.b_pg) v(xcn0.vcmbg) v(xcn0.a_top) v(xcn0.a_pg) v(xcn0.vcmag)
.tran 5p 10.2n

.control
set num_threads=1
run

* bottom plates to VCM at VTCEN rise, both halves of the full-scale case
meas tran t_deadline find v(deadline) at=1n
meas tran held_p find v(vinp0) at=6.99n
meas tran held_n find v(vinn0) at=6.99n
meas tran bot_bp find v(xcp0.bot0) at=$&t_deadline
meas tran bot_ap find v(xcp0.bot6) at=$&t_deadline
meas tran bot_bn find v(xcn0.bot0) at=$&t_deadline
meas tran bot_an find v(xcn0.bot6) at=$&t_deadline
let settle_vcmb_pct = max(abs(bot_bp - 0.6) / abs(held_p - 0.6), abs(bot_bn - 0.6) / abs(held_n - 0.6)) * 100
let settle_vcma_pct = max(abs(bot_ap - 0.6) / abs(held_p - 0.6), abs(bot_an - 0.6) / abs(held_n - 0.6)) * 100
echo "settle_vcmb_pct = $&settle_vcmb_pct"
echo "settle_vcma_pct = $&settle_vcma_pct"

* boosted gates, at most VCM + 1.2 V, and the worst Vgs or Vgd of the boosted devices
let gate_max = 0
let boost_vgs_switch = 0
let boost_vgs_pass = 0
let boost_vgs_precharge = 0
let boost_vgs_hold = 0
let stress = abs(v(xcp0.topg))
meas tran worst max stress from=1n to=10.2n
let gate_max = max(gate_max, worst)
let stress = abs(v(xcp0.topg) - v(topp0))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_switch = max(boost_vgs_switch, worst)
let stress = abs(v(xcp0.topg) - v(vcm))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_switch = max(boost_vgs_switch, worst)
let stress = abs(v(xcp0.t_top) - v(xcp0.t_pg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_pass = max(boost_vgs_pass, worst)
let stress = abs(v(xcp0.topg) - v(xcp0.t_pg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_pass = max(boost_vgs_pass, worst)
let stress = abs(v(xcp0.t_top) - v(xcp0.topg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_precharge = max(boost_vgs_precharge, worst)
let stress = abs(v(vdda) - v(xcp0.topg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_precharge = max(boost_vgs_precharge, worst)
let stress = abs(v(xcp0.topg) - v(vcm))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_hold = max(boost_vgs_hold, worst)
let stress = abs(v(xcp0.vcmbg))
meas tran worst max stress from=1n to=10.2n
let gate_max = max(gate_max, worst)
let stress = abs(v(xcp0.vcmbg) - v(xcp0.bot0))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_switch = max(boost_vgs_switch, worst)
let stress = abs(v(xcp0.vcmbg) - v(vcm))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_switch = max(boost_vgs_switch, worst)
let stress = abs(v(xcp0.b_top) - v(xcp0.b_pg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_pass = max(boost_vgs_pass, worst)
let stress = abs(v(xcp0.vcmbg) - v(xcp0.b_pg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_pass = max(boost_vgs_pass, worst)
let stress = abs(v(xcp0.b_top) - v(xcp0.vcmbg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_precharge = max(boost_vgs_precharge, worst)
let stress = abs(v(vdda) - v(xcp0.vcmbg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_precharge = max(boost_vgs_precharge, worst)
let stress = abs(v(xcp0.vcmbg) - v(vcm))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_hold = max(boost_vgs_hold, worst)
let stress = abs(v(xcp0.vcmag))
meas tran worst max stress from=1n to=10.2n
let gate_max = max(gate_max, worst)
let stress = abs(v(xcp0.vcmag) - v(xcp0.bot6))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_switch = max(boost_vgs_switch, worst)
let stress = abs(v(xcp0.vcmag) - v(vcm))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_switch = max(boost_vgs_switch, worst)
let stress = abs(v(xcp0.a_top) - v(xcp0.a_pg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_pass = max(boost_vgs_pass, worst)
let stress = abs(v(xcp0.vcmag) - v(xcp0.a_pg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_pass = max(boost_vgs_pass, worst)
let stress = abs(v(xcp0.a_top) - v(xcp0.vcmag))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_precharge = max(boost_vgs_precharge, worst)
let stress = abs(v(vdda) - v(xcp0.vcmag))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_precharge = max(boost_vgs_precharge, worst)
let stress = abs(v(xcp0.vcmag) - v(vcm))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_hold = max(boost_vgs_hold, worst)
let stress = abs(v(xcn0.topg))
meas tran worst max stress from=1n to=10.2n
let gate_max = max(gate_max, worst)
let stress = abs(v(xcn0.topg) - v(topn0))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_switch = max(boost_vgs_switch, worst)
let stress = abs(v(xcn0.topg) - v(vcm))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_switch = max(boost_vgs_switch, worst)
let stress = abs(v(xcn0.t_top) - v(xcn0.t_pg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_pass = max(boost_vgs_pass, worst)
let stress = abs(v(xcn0.topg) - v(xcn0.t_pg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_pass = max(boost_vgs_pass, worst)
let stress = abs(v(xcn0.t_top) - v(xcn0.topg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_precharge = max(boost_vgs_precharge, worst)
let stress = abs(v(vdda) - v(xcn0.topg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_precharge = max(boost_vgs_precharge, worst)
let stress = abs(v(xcn0.topg) - v(vcm))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_hold = max(boost_vgs_hold, worst)
let stress = abs(v(xcn0.vcmbg))
meas tran worst max stress from=1n to=10.2n
let gate_max = max(gate_max, worst)
let stress = abs(v(xcn0.vcmbg) - v(xcn0.bot0))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_switch = max(boost_vgs_switch, worst)
let stress = abs(v(xcn0.vcmbg) - v(vcm))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_switch = max(boost_vgs_switch, worst)
let stress = abs(v(xcn0.b_top) - v(xcn0.b_pg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_pass = max(boost_vgs_pass, worst)
let stress = abs(v(xcn0.vcmbg) - v(xcn0.b_pg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_pass = max(boost_vgs_pass, worst)
let stress = abs(v(xcn0.b_top) - v(xcn0.vcmbg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_precharge = max(boost_vgs_precharge, worst)
let stress = abs(v(vdda) - v(xcn0.vcmbg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_precharge = max(boost_vgs_precharge, worst)
let stress = abs(v(xcn0.vcmbg) - v(vcm))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_hold = max(boost_vgs_hold, worst)
let stress = abs(v(xcn0.vcmag))
meas tran worst max stress from=1n to=10.2n
let gate_max = max(gate_max, worst)
let stress = abs(v(xcn0.vcmag) - v(xcn0.bot6))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_switch = max(boost_vgs_switch, worst)
let stress = abs(v(xcn0.vcmag) - v(vcm))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_switch = max(boost_vgs_switch, worst)
let stress = abs(v(xcn0.a_top) - v(xcn0.a_pg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_pass = max(boost_vgs_pass, worst)
let stress = abs(v(xcn0.vcmag) - v(xcn0.a_pg))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_pass = max(boost_vgs_pass, worst)
let stress = abs(v(xcn0.a_top) - v(xcn0.vcmag))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_precharge = max(boost_vgs_precharge, worst)
let stress = abs(v(vdda) - v(xcn0.vcmag))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_precharge = max(boost_vgs_precharge, worst)
let stress = abs(v(xcn0.vcmag) - v(vcm))
meas tran worst max stress from=1n to=10.2n
let boost_vgs_hold = max(boost_vgs_hold, worst)
echo "gate_max = $&gate_max"
echo "boost_vgs_switch = $&boost_vgs_switch"
echo "boost_vgs_pass = $&boost_vgs_pass"
echo "boost_vgs_precharge = $&boost_vgs_precharge"
echo "boost_vgs_hold = $&boost_vgs_hold"

* differential residue at START and settled
meas tran tp0 find v(topp0) at=9.2n
meas tran tn0 find v(topn0) at=9.2n
meas tran fp0 find v(topp0) at=10.15n
meas tran fn0 find v(topn0) at=10.15n
meas tran tp1 find v(topp1) at=9.2n
meas tran tn1 find v(topn1) at=9.2n
meas tran fp1 find v(topp1) at=10.15n
meas tran fn1 find v(topn1) at=10.15n
meas tran tp2 find v(topp2) at=9.2n
meas tran tn2 find v(topn2) at=9.2n
meas tran fp2 find v(topp2) at=10.15n
meas tran fn2 find v(topn2) at=10.15n
let x = vector(3)
let y = vector(3)
let early = vector(3)
let x[0] = 0.4 - 3 * 0.1
let y[0] = fp0 - fn0
let early[0] = tp0 - tn0
let x[1] = 0.02 - 0 * 0.1
let y[1] = fp1 - fn1
let early[1] = tp1 - tn1
let x[2] = -0.23 - -2 * 0.1
let y[2] = fp2 - fn2
let early[2] = tp2 - tn2
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm) * (y - ym)) / mean((x - xm)^2)
let a = -slope
let offset_mv = (ym - slope * xm) * 1e3
let fit_error_mv = vecmax(abs(y - (slope * x + offset_mv / 1e3))) * 1e3
let start_error_mv = vecmax(abs(early - y)) * 1e3
let cm_top_mv = (fp0 + fn0) / 2 * 1e3
echo "a = $&a"
echo "offset_mv = $&offset_mv"
echo "fit_error_mv = $&fit_error_mv"
echo "start_error_mv = $&start_error_mv"
echo "cm_top_mv = $&cm_top_mv"
* drive complete: the full-scale residue within 0.5 mV of its final value, against RDY
let settle_error = abs(v(topp0) - v(topn0) - y[0])
meas tran t_settled when settle_error=0.5m fall=last from=8.85n to=10.15n
meas tran t_ready when v(ready)=0.6 rise=1 from=8.85n
meas tran t_done when v(done)=0.6 rise=1
let ready_margin_ps = (t_ready - t_settled) * 1e12
let done_to_ready_ns = (t_ready - t_done) * 1e9
echo "ready_margin_ps = $&ready_margin_ps"
echo "done_to_ready_ns = $&done_to_ready_ns"
let residue_0_mv = y[0] * 1e3
let residue_1_mv = y[1] * 1e3
let residue_2_mv = y[2] * 1e3
echo "residue_0_mv = $&residue_0_mv"
echo "residue_1_mv = $&residue_1_mv"
echo "residue_2_mv = $&residue_2_mv"
.endc

.end
