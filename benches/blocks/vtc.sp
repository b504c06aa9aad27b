vtc block bench: edge time against input, both VTCs

* supplies and the VBNV line
vdd vddd 0 {vddd}
ibn vddd vbnv 10u
xbn vbnv vbnv 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* enable from 0.3 ns to 2.0 ns, 50 ps source edges through a bench inverter pair
ven src 0 pulse(0 {vddd} 0.3n 50p 50p 1.7n 10n)
* the last inverter is scaled by the number of VTC pairs, so each pair sees one driver
xe1 src srcb vddd 0 benchinv m=4
xe2 srcb en vddd 0 benchinv m=17

* each top plate is 540 fF held at its level through 1 Gohm, so the kickback shows
.param a=0.85 vcm=0.6
* stage input -400 mV
ctn0 tn0 0 540f
rtn0 tn0 stn0 1g
vtn0 stn0 0 {vcm + a * -400m / 2}
ctp0 tp0 0 540f
rtp0 tp0 stp0 1g
vtp0 stp0 0 {vcm - a * -400m / 2}
xp0 tn0 en vbnv tip0 vddd 0 vtc
xn0 tp0 en vbnv tin0 vddd 0 vtc
xlp0 tip0 tload vddd 0 loadcell
xln0 tin0 tload vddd 0 loadcell
.ic v(tn0)={vcm + a * -400m / 2} v(tp0)={vcm - a * -400m / 2}
* stage input -350 mV
ctn1 tn1 0 540f
rtn1 tn1 stn1 1g
vtn1 stn1 0 {vcm + a * -350m / 2}
ctp1 tp1 0 540f
rtp1 tp1 stp1 1g
vtp1 stp1 0 {vcm - a * -350m / 2}
xp1 tn1 en vbnv tip1 vddd 0 vtc
xn1 tp1 en vbnv tin1 vddd 0 vtc
xlp1 tip1 tload vddd 0 loadcell
xln1 tin1 tload vddd 0 loadcell
.ic v(tn1)={vcm + a * -350m / 2} v(tp1)={vcm - a * -350m / 2}
* stage input -300 mV
ctn2 tn2 0 540f
rtn2 tn2 stn2 1g
vtn2 stn2 0 {vcm + a * -300m / 2}
ctp2 tp2 0 540f
rtp2 tp2 stp2 1g
vtp2 stp2 0 {vcm - a * -300m / 2}
xp2 tn2 en vbnv tip2 vddd 0 vtc
xn2 tp2 en vbnv tin2 vddd 0 vtc
xlp2 tip2 tload vddd 0 loadcell
xln2 tin2 tload vddd 0 loadcell
.ic v(tn2)={vcm + a * -300m / 2} v(tp2)={vcm - a * -300m / 2}
* stage input -250 mV
ctn3 tn3 0 540f
rtn3 tn3 stn3 1g
vtn3 stn3 0 {vcm + a * -250m / 2}
ctp3 tp3 0 540f
rtp3 tp3 stp3 1g
vtp3 stp3 0 {vcm - a * -250m / 2}
xp3 tn3 en vbnv tip3 vddd 0 vtc
xn3 tp3 en vbnv tin3 vddd 0 vtc
xlp3 tip3 tload vddd 0 loadcell
xln3 tin3 tload vddd 0 loadcell
.ic v(tn3)={vcm + a * -250m / 2} v(tp3)={vcm - a * -250m / 2}
* stage input -200 mV
ctn4 tn4 0 540f
rtn4 tn4 stn4 1g
vtn4 stn4 0 {vcm + a * -200m / 2}
ctp4 tp4 0 540f
rtp4 tp4 stp4 1g
vtp4 stp4 0 {vcm - a * -200m / 2}
xp4 tn4 en vbnv tip4 vddd 0 vtc
xn4 tp4 en vbnv tin4 vddd 0 vtc
xlp4 tip4 tload vddd 0 loadcell
xln4 tin4 tload vddd 0 loadcell
.ic v(tn4)={vcm + a * -200m / 2} v(tp4)={vcm - a * -200m / 2}
* stage input -150 mV
ctn5 tn5 0 540f
rtn5 tn5 stn5 1g
vtn5 stn5 0 {vcm + a * -150m / 2}
ctp5 tp5 0 540f
rtp5 tp5 stp5 1g
vtp5 stp5 0 {vcm - a * -150m / 2}
xp5 tn5 en vbnv tip5 vddd 0 vtc
xn5 tp5 en vbnv tin5 vddd 0 vtc
xlp5 tip5 tload vddd 0 loadcell
xln5 tin5 tload vddd 0 loadcell
.ic v(tn5)={vcm + a * -150m / 2} v(tp5)={vcm - a * -150m / 2}
* stage input -100 mV
ctn6 tn6 0 540f
rtn6 tn6 stn6 1g
vtn6 stn6 0 {vcm + a * -100m / 2}
ctp6 tp6 0 540f
rtp6 tp6 stp6 1g
vtp6 stp6 0 {vcm - a * -100m / 2}
xp6 tn6 en vbnv tip6 vddd 0 vtc
xn6 tp6 en vbnv tin6 vddd 0 vtc
xlp6 tip6 tload vddd 0 loadcell
xln6 tin6 tload vddd 0 loadcell
.ic v(tn6)={vcm + a * -100m / 2} v(tp6)={vcm - a * -100m / 2}
* stage input -50 mV
ctn7 tn7 0 540f
rtn7 tn7 stn7 1g
vtn7 stn7 0 {vcm + a * -50m / 2}
ctp7 tp7 0 540f
rtp7 tp7 stp7 1g
vtp7 stp7 0 {vcm - a * -50m / 2}
xp7 tn7 en vbnv tip7 vddd 0 vtc
xn7 tp7 en vbnv tin7 vddd 0 vtc
xlp7 tip7 tload vddd 0 loadcell
xln7 tin7 tload vddd 0 loadcell
.ic v(tn7)={vcm + a * -50m / 2} v(tp7)={vcm - a * -50m / 2}
* stage input 0 mV
ctn8 tn8 0 540f
rtn8 tn8 stn8 1g
vtn8 stn8 0 {vcm + a * 0m / 2}
ctp8 tp8 0 540f
rtp8 tp8 stp8 1g
vtp8 stp8 0 {vcm - a * 0m / 2}
xp8 tn8 en vbnv tip8 vddd 0 vtc
xn8 tp8 en vbnv tin8 vddd 0 vtc
xlp8 tip8 tload vddd 0 loadcell
xln8 tin8 tload vddd 0 loadcell
.ic v(tn8)={vcm + a * 0m / 2} v(tp8)={vcm - a * 0m / 2}
* stage input 50 mV
ctn9 tn9 0 540f
rtn9 tn9 stn9 1g
vtn9 stn9 0 {vcm + a * 50m / 2}
ctp9 tp9 0 540f
rtp9 tp9 stp9 1g
vtp9 stp9 0 {vcm - a * 50m / 2}
xp9 tn9 en vbnv tip9 vddd 0 vtc
xn9 tp9 en vbnv tin9 vddd 0 vtc
xlp9 tip9 tload vddd 0 loadcell
xln9 tin9 tload vddd 0 loadcell
.ic v(tn9)={vcm + a * 50m / 2} v(tp9)={vcm - a * 50m / 2}
* stage input 100 mV
ctn10 tn10 0 540f
rtn10 tn10 stn10 1g
vtn10 stn10 0 {vcm + a * 100m / 2}
ctp10 tp10 0 540f
rtp10 tp10 stp10 1g
vtp10 stp10 0 {vcm - a * 100m / 2}
xp10 tn10 en vbnv tip10 vddd 0 vtc
xn10 tp10 en vbnv tin10 vddd 0 vtc
xlp10 tip10 tload vddd 0 loadcell
xln10 tin10 tload vddd 0 loadcell
.ic v(tn10)={vcm + a * 100m / 2} v(tp10)={vcm - a * 100m / 2}
* stage input 150 mV
ctn11 tn11 0 540f
rtn11 tn11 stn11 1g
vtn11 stn11 0 {vcm + a * 150m / 2}
ctp11 tp11 0 540f
rtp11 tp11 stp11 1g
vtp11 stp11 0 {vcm - a * 150m / 2}
xp11 tn11 en vbnv tip11 vddd 0 vtc
xn11 tp11 en vbnv tin11 vddd 0 vtc
xlp11 tip11 tload vddd 0 loadcell
xln11 tin11 tload vddd 0 loadcell
.ic v(tn11)={vcm + a * 150m / 2} v(tp11)={vcm - a * 150m / 2}
* stage input 200 mV
ctn12 tn12 0 540f
rtn12 tn12 stn12 1g
vtn12 stn12 0 {vcm + a * 200m / 2}
ctp12 tp12 0 540f
rtp12 tp12 stp12 1g
vtp12 stp12 0 {vcm - a * 200m / 2}
xp12 tn12 en vbnv tip12 vddd 0 vtc
xn12 tp12 en vbnv tin12 vddd 0 vtc
xlp12 tip12 tload vddd 0 loadcell
xln12 tin12 tload vddd 0 loadcell
.ic v(tn12)={vcm + a * 200m / 2} v(tp12)={vcm - a * 200m / 2}
* stage input 250 mV
ctn13 tn13 0 540f
rtn13 tn13 stn13 1g
vtn13 stn13 0 {vcm + a * 250m / 2}
ctp13 tp13 0 540f
rtp13 tp13 stp13 1g
vtp13 stp13 0 {vcm - a * 250m / 2}
xp13 tn13 en vbnv tip13 vddd 0 vtc
xn13 tp13 en vbnv tin13 vddd 0 vtc
xlp13 tip13 tload vddd 0 loadcell
xln13 tin13 tload vddd 0 loadcell
.ic v(tn13)={vcm + a * 250m / 2} v(tp13)={vcm - a * 250m / 2}
* stage input 300 mV
ctn14 tn14 0 540f
rtn14 tn14 stn14 1g
vtn14 stn14 0 {vcm + a * 300m / 2}
ctp14 tp14 0 540f
rtp14 tp14 stp14 1g
vtp14 stp14 0 {vcm - a * 300m / 2}
xp14 tn14 en vbnv tip14 vddd 0 vtc
xn14 tp14 en vbnv tin14 vddd 0 vtc
xlp14 tip14 tload vddd 0 loadcell
xln14 tin14 tload vddd 0 loadcell
.ic v(tn14)={vcm + a * 300m / 2} v(tp14)={vcm - a * 300m / 2}
* stage input 350 mV
ctn15 tn15 0 540f
rtn15 tn15 stn15 1g
vtn15 stn15 0 {vcm + a * 350m / 2}
ctp15 tp15 0 540f
rtp15 tp15 stp15 1g
vtp15 stp15 0 {vcm - a * 350m / 2}
xp15 tn15 en vbnv tip15 vddd 0 vtc
xn15 tp15 en vbnv tin15 vddd 0 vtc
xlp15 tip15 tload vddd 0 loadcell
xln15 tin15 tload vddd 0 loadcell
.ic v(tn15)={vcm + a * 350m / 2} v(tp15)={vcm - a * 350m / 2}
* stage input 400 mV
ctn16 tn16 0 540f
rtn16 tn16 stn16 1g
vtn16 stn16 0 {vcm + a * 400m / 2}
ctp16 tp16 0 540f
rtp16 tp16 stp16 1g
vtp16 stp16 0 {vcm - a * 400m / 2}
xp16 tn16 en vbnv tip16 vddd 0 vtc
xn16 tp16 en vbnv tin16 vddd 0 vtc
xlp16 tip16 tload vddd 0 loadcell
xln16 tin16 tload vddd 0 loadcell
.ic v(tn16)={vcm + a * 400m / 2} v(tp16)={vcm - a * 400m / 2}

.subckt benchinv a y vdd vss m=1
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m={m}
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={m}
.ends

* tap load: one delay_cell input and three comparator inputs, as gate area
.subckt loadcell a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
.ends

.option method=gear reltol=1e-4
.save v(vddd) v(en) v(tip0) v(tin0) v(tip1) v(tin1) v(tip2) v(tin2) v(tip3) v(tin3) v(tip4) v(tin4) v(tip5) v(tin5) v(tip6) v(tin6) v(tip7) v(tin7) v(tip8) v(tin8) v(tip9) v(tin9) v(tip10) v(tin10) v(tip11) v(tin11) v(tip12) v(tin12) v(tip13) v(tin13) v(tip14) v(tin14) v(tip15) v(tin15) v(tip16) v(tin16) v(tn8) v(tp8) v(tn0) v(tp0) i(vdd)
.tran 2p 3n

.control
run
let half = v(vddd)[0] / 2
meas tran t_en when v(en)=$&half rise=1
let vin = vector(17) * 50 - 400
let tp = vector(17)
let tn = vector(17)
meas tran tp_0 when v(tip0)=$&half rise=1
meas tran tn_0 when v(tin0)=$&half rise=1
let tp[0] = (tp_0 - t_en) * 1e12
let tn[0] = (tn_0 - t_en) * 1e12
meas tran tp_1 when v(tip1)=$&half rise=1
meas tran tn_1 when v(tin1)=$&half rise=1
let tp[1] = (tp_1 - t_en) * 1e12
let tn[1] = (tn_1 - t_en) * 1e12
meas tran tp_2 when v(tip2)=$&half rise=1
meas tran tn_2 when v(tin2)=$&half rise=1
let tp[2] = (tp_2 - t_en) * 1e12
let tn[2] = (tn_2 - t_en) * 1e12
meas tran tp_3 when v(tip3)=$&half rise=1
meas tran tn_3 when v(tin3)=$&half rise=1
let tp[3] = (tp_3 - t_en) * 1e12
let tn[3] = (tn_3 - t_en) * 1e12
meas tran tp_4 when v(tip4)=$&half rise=1
meas tran tn_4 when v(tin4)=$&half rise=1
let tp[4] = (tp_4 - t_en) * 1e12
let tn[4] = (tn_4 - t_en) * 1e12
meas tran tp_5 when v(tip5)=$&half rise=1
meas tran tn_5 when v(tin5)=$&half rise=1
let tp[5] = (tp_5 - t_en) * 1e12
let tn[5] = (tn_5 - t_en) * 1e12
meas tran tp_6 when v(tip6)=$&half rise=1
meas tran tn_6 when v(tin6)=$&half rise=1
let tp[6] = (tp_6 - t_en) * 1e12
let tn[6] = (tn_6 - t_en) * 1e12
meas tran tp_7 when v(tip7)=$&half rise=1
meas tran tn_7 when v(tin7)=$&half rise=1
let tp[7] = (tp_7 - t_en) * 1e12
let tn[7] = (tn_7 - t_en) * 1e12
meas tran tp_8 when v(tip8)=$&half rise=1
meas tran tn_8 when v(tin8)=$&half rise=1
let tp[8] = (tp_8 - t_en) * 1e12
let tn[8] = (tn_8 - t_en) * 1e12
meas tran tp_9 when v(tip9)=$&half rise=1
meas tran tn_9 when v(tin9)=$&half rise=1
let tp[9] = (tp_9 - t_en) * 1e12
let tn[9] = (tn_9 - t_en) * 1e12
meas tran tp_10 when v(tip10)=$&half rise=1
meas tran tn_10 when v(tin10)=$&half rise=1
let tp[10] = (tp_10 - t_en) * 1e12
let tn[10] = (tn_10 - t_en) * 1e12
meas tran tp_11 when v(tip11)=$&half rise=1
meas tran tn_11 when v(tin11)=$&half rise=1
let tp[11] = (tp_11 - t_en) * 1e12
let tn[11] = (tn_11 - t_en) * 1e12
meas tran tp_12 when v(tip12)=$&half rise=1
meas tran tn_12 when v(tin12)=$&half rise=1
let tp[12] = (tp_12 - t_en) * 1e12
let tn[12] = (tn_12 - t_en) * 1e12
meas tran tp_13 when v(tip13)=$&half rise=1
meas tran tn_13 when v(tin13)=$&half rise=1
let tp[13] = (tp_13 - t_en) * 1e12
let tn[13] = (tn_13 - t_en) * 1e12
meas tran tp_14 when v(tip14)=$&half rise=1
meas tran tn_14 when v(tin14)=$&half rise=1
let tp[14] = (tp_14 - t_en) * 1e12
let tn[14] = (tn_14 - t_en) * 1e12
meas tran tp_15 when v(tip15)=$&half rise=1
meas tran tn_15 when v(tin15)=$&half rise=1
let tp[15] = (tp_15 - t_en) * 1e12
let tn[15] = (tn_15 - t_en) * 1e12
meas tran tp_16 when v(tip16)=$&half rise=1
meas tran tn_16 when v(tin16)=$&half rise=1
let tp[16] = (tp_16 - t_en) * 1e12
let tn[16] = (tn_16 - t_en) * 1e12
let dt = tn - tp
let xm = mean(vin)
let ym = mean(dt)
let kvtc = mean((vin - xm) * (dt - ym)) / mean((vin - xm) * (vin - xm))
let offset = ym - kvtc * xm
let dev = (dt - offset - kvtc * vin) / kvtc
let lin = vecmax(abs(dev))
* deviation inside the thresholds that set the code, +-250 mV
let devin = dev[3,13]
let linin = vecmax(abs(devin))
let small = (dt[9] - dt[7]) / 100
print vin tp tn dt dev
meas tran vkick_fc find v(tn8) at=1.0n
meas tran vrest_fc find v(tn8) at=2.9n
meas tran vkick_end find v(tn0) at=1.0n
let kick_fc = (vkick_fc - 0.6) * 540
let rest_fc = (vrest_fc - 0.6) * 540
let kick_end_fc = (vkick_end - (0.6 - 0.85 * 0.2)) * 540
let tmid = tp[8]
let tfirst = vecmin(tp)
let tlast = vecmax(tp)
echo kvtc_ps_per_mv = $&kvtc
echo kvtc_small_ps_per_mv = $&small
echo linearity_mv = $&lin
echo linearity_250_mv = $&linin
echo t_edge_mid_ps = $&tmid
echo t_edge_first_ps = $&tfirst
echo t_edge_last_ps = $&tlast
echo kickback_fc = $&kick_fc
echo kickback_end_fc = $&kick_end_fc
echo kickback_left_fc = $&rest_fc
.endc
.end
