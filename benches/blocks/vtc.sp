vtc block bench: edge time against input, and Tu of the delay cells on the same bias block

* supplies and references, decoupled on the board
vdda vdda 0 {vdd}
vdd vddd 0 {vddd}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm cm 0 {vcm}
vtrim3 trim3 0 {vddd}

* enable from 0.3 ns to 2.5 ns, 50 ps source edges through a bench inverter pair
ven src 0 pulse(0 {vddd} 0.3n 50p 50p 2.2n 10n)
xe1 src srcb vddd 0 benchinv m=4
xe2 srcb en vddd 0 benchinv m=22

* Each level has its own bias block, as each stage has, so that no VTC sees the others'
* kick on VBNV. Each top plate is 540 fF held at its level through 1 Gohm, so the kickback shows.
* TIP and TIN load the heads of the flash's chains.
.param a=0.85 vcm=0.6
* stage input -400 mV
ibias0 vdda ib0 20u
xbias0 vrefp vrefn cm ib0 0 0 0 trim3 loop0 loop0 vbn0 vbp0 vbnv0 vdda 0 bias
ctn0 tn0 0 540f
rtn0 tn0 stn0 1g
vtn0 stn0 0 {vcm + 1 * a * -400m / 2}
xtip0 tn0 en vbnv0 tip0 vddd 0 vtc
xheadtip0 tip0 tiph0 vbn0 vbp0 vddd 0 delay_cell
ctp0 tp0 0 540f
rtp0 tp0 stp0 1g
vtp0 stp0 0 {vcm + -1 * a * -400m / 2}
xtin0 tp0 en vbnv0 tin0 vddd 0 vtc
xheadtin0 tin0 tinh0 vbn0 vbp0 vddd 0 half_delay
.ic v(tn0)={vcm + a * -400m / 2} v(tp0)={vcm - a * -400m / 2}
* stage input -300 mV
ibias1 vdda ib1 20u
xbias1 vrefp vrefn cm ib1 0 0 0 trim3 loop1 loop1 vbn1 vbp1 vbnv1 vdda 0 bias
ctn1 tn1 0 540f
rtn1 tn1 stn1 1g
vtn1 stn1 0 {vcm + 1 * a * -300m / 2}
xtip1 tn1 en vbnv1 tip1 vddd 0 vtc
xheadtip1 tip1 tiph1 vbn1 vbp1 vddd 0 delay_cell
ctp1 tp1 0 540f
rtp1 tp1 stp1 1g
vtp1 stp1 0 {vcm + -1 * a * -300m / 2}
xtin1 tp1 en vbnv1 tin1 vddd 0 vtc
xheadtin1 tin1 tinh1 vbn1 vbp1 vddd 0 half_delay
.ic v(tn1)={vcm + a * -300m / 2} v(tp1)={vcm - a * -300m / 2}
* stage input -250 mV
ibias2 vdda ib2 20u
xbias2 vrefp vrefn cm ib2 0 0 0 trim3 loop2 loop2 vbn2 vbp2 vbnv2 vdda 0 bias
ctn2 tn2 0 540f
rtn2 tn2 stn2 1g
vtn2 stn2 0 {vcm + 1 * a * -250m / 2}
xtip2 tn2 en vbnv2 tip2 vddd 0 vtc
xheadtip2 tip2 tiph2 vbn2 vbp2 vddd 0 delay_cell
ctp2 tp2 0 540f
rtp2 tp2 stp2 1g
vtp2 stp2 0 {vcm + -1 * a * -250m / 2}
xtin2 tp2 en vbnv2 tin2 vddd 0 vtc
xheadtin2 tin2 tinh2 vbn2 vbp2 vddd 0 half_delay
.ic v(tn2)={vcm + a * -250m / 2} v(tp2)={vcm - a * -250m / 2}
* stage input -150 mV
ibias3 vdda ib3 20u
xbias3 vrefp vrefn cm ib3 0 0 0 trim3 loop3 loop3 vbn3 vbp3 vbnv3 vdda 0 bias
ctn3 tn3 0 540f
rtn3 tn3 stn3 1g
vtn3 stn3 0 {vcm + 1 * a * -150m / 2}
xtip3 tn3 en vbnv3 tip3 vddd 0 vtc
xheadtip3 tip3 tiph3 vbn3 vbp3 vddd 0 delay_cell
ctp3 tp3 0 540f
rtp3 tp3 stp3 1g
vtp3 stp3 0 {vcm + -1 * a * -150m / 2}
xtin3 tp3 en vbnv3 tin3 vddd 0 vtc
xheadtin3 tin3 tinh3 vbn3 vbp3 vddd 0 half_delay
.ic v(tn3)={vcm + a * -150m / 2} v(tp3)={vcm - a * -150m / 2}
* stage input -50 mV
ibias4 vdda ib4 20u
xbias4 vrefp vrefn cm ib4 0 0 0 trim3 loop4 loop4 vbn4 vbp4 vbnv4 vdda 0 bias
ctn4 tn4 0 540f
rtn4 tn4 stn4 1g
vtn4 stn4 0 {vcm + 1 * a * -50m / 2}
xtip4 tn4 en vbnv4 tip4 vddd 0 vtc
xheadtip4 tip4 tiph4 vbn4 vbp4 vddd 0 delay_cell
ctp4 tp4 0 540f
rtp4 tp4 stp4 1g
vtp4 stp4 0 {vcm + -1 * a * -50m / 2}
xtin4 tp4 en vbnv4 tin4 vddd 0 vtc
xheadtin4 tin4 tinh4 vbn4 vbp4 vddd 0 half_delay
.ic v(tn4)={vcm + a * -50m / 2} v(tp4)={vcm - a * -50m / 2}
* stage input 0 mV
ibias5 vdda ib5 20u
xbias5 vrefp vrefn cm ib5 0 0 0 trim3 loop5 loop5 vbn5 vbp5 vbnv5 vdda 0 bias
ctn5 tn5 0 540f
rtn5 tn5 stn5 1g
vtn5 stn5 0 {vcm + 1 * a * 0m / 2}
xtip5 tn5 en vbnv5 tip5 vddd 0 vtc
xheadtip5 tip5 tiph5 vbn5 vbp5 vddd 0 delay_cell
ctp5 tp5 0 540f
rtp5 tp5 stp5 1g
vtp5 stp5 0 {vcm + -1 * a * 0m / 2}
xtin5 tp5 en vbnv5 tin5 vddd 0 vtc
xheadtin5 tin5 tinh5 vbn5 vbp5 vddd 0 half_delay
.ic v(tn5)={vcm + a * 0m / 2} v(tp5)={vcm - a * 0m / 2}
* stage input 50 mV
ibias6 vdda ib6 20u
xbias6 vrefp vrefn cm ib6 0 0 0 trim3 loop6 loop6 vbn6 vbp6 vbnv6 vdda 0 bias
ctn6 tn6 0 540f
rtn6 tn6 stn6 1g
vtn6 stn6 0 {vcm + 1 * a * 50m / 2}
xtip6 tn6 en vbnv6 tip6 vddd 0 vtc
xheadtip6 tip6 tiph6 vbn6 vbp6 vddd 0 delay_cell
ctp6 tp6 0 540f
rtp6 tp6 stp6 1g
vtp6 stp6 0 {vcm + -1 * a * 50m / 2}
xtin6 tp6 en vbnv6 tin6 vddd 0 vtc
xheadtin6 tin6 tinh6 vbn6 vbp6 vddd 0 half_delay
.ic v(tn6)={vcm + a * 50m / 2} v(tp6)={vcm - a * 50m / 2}
* stage input 150 mV
ibias7 vdda ib7 20u
xbias7 vrefp vrefn cm ib7 0 0 0 trim3 loop7 loop7 vbn7 vbp7 vbnv7 vdda 0 bias
ctn7 tn7 0 540f
rtn7 tn7 stn7 1g
vtn7 stn7 0 {vcm + 1 * a * 150m / 2}
xtip7 tn7 en vbnv7 tip7 vddd 0 vtc
xheadtip7 tip7 tiph7 vbn7 vbp7 vddd 0 delay_cell
ctp7 tp7 0 540f
rtp7 tp7 stp7 1g
vtp7 stp7 0 {vcm + -1 * a * 150m / 2}
xtin7 tp7 en vbnv7 tin7 vddd 0 vtc
xheadtin7 tin7 tinh7 vbn7 vbp7 vddd 0 half_delay
.ic v(tn7)={vcm + a * 150m / 2} v(tp7)={vcm - a * 150m / 2}
* stage input 250 mV
ibias8 vdda ib8 20u
xbias8 vrefp vrefn cm ib8 0 0 0 trim3 loop8 loop8 vbn8 vbp8 vbnv8 vdda 0 bias
ctn8 tn8 0 540f
rtn8 tn8 stn8 1g
vtn8 stn8 0 {vcm + 1 * a * 250m / 2}
xtip8 tn8 en vbnv8 tip8 vddd 0 vtc
xheadtip8 tip8 tiph8 vbn8 vbp8 vddd 0 delay_cell
ctp8 tp8 0 540f
rtp8 tp8 stp8 1g
vtp8 stp8 0 {vcm + -1 * a * 250m / 2}
xtin8 tp8 en vbnv8 tin8 vddd 0 vtc
xheadtin8 tin8 tinh8 vbn8 vbp8 vddd 0 half_delay
.ic v(tn8)={vcm + a * 250m / 2} v(tp8)={vcm - a * 250m / 2}
* stage input 300 mV
ibias9 vdda ib9 20u
xbias9 vrefp vrefn cm ib9 0 0 0 trim3 loop9 loop9 vbn9 vbp9 vbnv9 vdda 0 bias
ctn9 tn9 0 540f
rtn9 tn9 stn9 1g
vtn9 stn9 0 {vcm + 1 * a * 300m / 2}
xtip9 tn9 en vbnv9 tip9 vddd 0 vtc
xheadtip9 tip9 tiph9 vbn9 vbp9 vddd 0 delay_cell
ctp9 tp9 0 540f
rtp9 tp9 stp9 1g
vtp9 stp9 0 {vcm + -1 * a * 300m / 2}
xtin9 tp9 en vbnv9 tin9 vddd 0 vtc
xheadtin9 tin9 tinh9 vbn9 vbp9 vddd 0 half_delay
.ic v(tn9)={vcm + a * 300m / 2} v(tp9)={vcm - a * 300m / 2}
* stage input 400 mV
ibias10 vdda ib10 20u
xbias10 vrefp vrefn cm ib10 0 0 0 trim3 loop10 loop10 vbn10 vbp10 vbnv10 vdda 0 bias
ctn10 tn10 0 540f
rtn10 tn10 stn10 1g
vtn10 stn10 0 {vcm + 1 * a * 400m / 2}
xtip10 tn10 en vbnv10 tip10 vddd 0 vtc
xheadtip10 tip10 tiph10 vbn10 vbp10 vddd 0 delay_cell
ctp10 tp10 0 540f
rtp10 tp10 stp10 1g
vtp10 stp10 0 {vcm + -1 * a * 400m / 2}
xtin10 tp10 en vbnv10 tin10 vddd 0 vtc
xheadtin10 tin10 tinh10 vbn10 vbp10 vddd 0 half_delay
.ic v(tn10)={vcm + a * 400m / 2} v(tp10)={vcm - a * 400m / 2}

* delay cells as in the flash, on the zero level's VBN, each tap with four arbiter inputs,
* the next cell and a delayed copy's first inverter
xd1 tip5 u1 vbn5 vbp5 vddd 0 delay_cell
xl1 u1 vddd 0 tap_load m=4
xc1 u1 ub1 vddd 0 copyinv
xd2 u1 u2 vbn5 vbp5 vddd 0 delay_cell
xl2 u2 vddd 0 tap_load m=4
xc2 u2 ub2 vddd 0 copyinv
xd3 u2 u3 vbn5 vbp5 vddd 0 delay_cell
xl3 u3 vddd 0 tap_load m=4
xc3 u3 ub3 vddd 0 copyinv
xd4 u3 u4 vbn5 vbp5 vddd 0 delay_cell
xl4 u4 vddd 0 tap_load m=4
xc4 u4 ub4 vddd 0 copyinv
xd5 u4 u5 vbn5 vbp5 vddd 0 delay_cell

.subckt benchinv a y vdd vss m=1
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m={m}
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={m}
.ends

* first inverter of a delayed copy in the residue generator
.subckt copyinv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends

.option method=gear reltol=1e-4
.save v(vddd) v(en) v(tip0) v(tin0) v(tip1) v(tin1) v(tip2) v(tin2) v(tip3) v(tin3) v(tip4) v(tin4) v(tip5) v(tin5) v(tip6) v(tin6) v(tip7) v(tin7) v(tip8) v(tin8) v(tip9) v(tin9) v(tip10) v(tin10) v(u1) v(u4) v(tn5) v(tn0) v(vbnv5) i(vdd)
.tran 2p 2.5n

.control
set num_threads=1
run
let half = v(vddd)[0] / 2
meas tran t_en when v(en)=$&half rise=1
let vin = vector(11)
let dt = vector(11)
let tp = vector(11)
let vin[0] = -400
meas tran tp_0 when v(tip0)=$&half rise=1
meas tran tn_0 when v(tin0)=$&half rise=1
let tp[0] = (tp_0 - t_en) * 1e12
let dt[0] = (tn_0 - tp_0) * 1e12
let vin[1] = -300
meas tran tp_1 when v(tip1)=$&half rise=1
meas tran tn_1 when v(tin1)=$&half rise=1
let tp[1] = (tp_1 - t_en) * 1e12
let dt[1] = (tn_1 - tp_1) * 1e12
let vin[2] = -250
meas tran tp_2 when v(tip2)=$&half rise=1
meas tran tn_2 when v(tin2)=$&half rise=1
let tp[2] = (tp_2 - t_en) * 1e12
let dt[2] = (tn_2 - tp_2) * 1e12
let vin[3] = -150
meas tran tp_3 when v(tip3)=$&half rise=1
meas tran tn_3 when v(tin3)=$&half rise=1
let tp[3] = (tp_3 - t_en) * 1e12
let dt[3] = (tn_3 - tp_3) * 1e12
let vin[4] = -50
meas tran tp_4 when v(tip4)=$&half rise=1
meas tran tn_4 when v(tin4)=$&half rise=1
let tp[4] = (tp_4 - t_en) * 1e12
let dt[4] = (tn_4 - tp_4) * 1e12
let vin[5] = 0
meas tran tp_5 when v(tip5)=$&half rise=1
meas tran tn_5 when v(tin5)=$&half rise=1
let tp[5] = (tp_5 - t_en) * 1e12
let dt[5] = (tn_5 - tp_5) * 1e12
let vin[6] = 50
meas tran tp_6 when v(tip6)=$&half rise=1
meas tran tn_6 when v(tin6)=$&half rise=1
let tp[6] = (tp_6 - t_en) * 1e12
let dt[6] = (tn_6 - tp_6) * 1e12
let vin[7] = 150
meas tran tp_7 when v(tip7)=$&half rise=1
meas tran tn_7 when v(tin7)=$&half rise=1
let tp[7] = (tp_7 - t_en) * 1e12
let dt[7] = (tn_7 - tp_7) * 1e12
let vin[8] = 250
meas tran tp_8 when v(tip8)=$&half rise=1
meas tran tn_8 when v(tin8)=$&half rise=1
let tp[8] = (tp_8 - t_en) * 1e12
let dt[8] = (tn_8 - tp_8) * 1e12
let vin[9] = 300
meas tran tp_9 when v(tip9)=$&half rise=1
meas tran tn_9 when v(tin9)=$&half rise=1
let tp[9] = (tp_9 - t_en) * 1e12
let dt[9] = (tn_9 - tp_9) * 1e12
let vin[10] = 400
meas tran tp_10 when v(tip10)=$&half rise=1
meas tran tn_10 when v(tin10)=$&half rise=1
let tp[10] = (tp_10 - t_en) * 1e12
let dt[10] = (tn_10 - tp_10) * 1e12

* Kvtc from a line through the levels inside the +-250 mV thresholds
let x = vin[2,8]
let y = dt[2,8]
let xm = mean(x)
let ym = mean(y)
let kvtc = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let dev = (y - ym - kvtc * (x - xm)) / kvtc
let lin = vecmax(abs(dev))
let end_low = (dt[0] - ym - kvtc * (vin[0] - xm)) / kvtc
let end_high = (dt[10] - ym - kvtc * (vin[10] - xm)) / kvtc
print vin tp dt

* Tu over three loaded cells
meas tran t_u1 when v(u1)=$&half rise=1
meas tran t_u4 when v(u4)=$&half rise=1
let tu = (t_u4 - t_u1) / 3 * 1e12
let ratio = kvtc * 100 / tu
let tmid = tp[5]
let tfirst = vecmin(tp)
let tlast = vecmax(tp)
echo kvtc_ps_per_mv = $&kvtc
echo tu_ps = $&tu
echo kvtc_tu_ratio = $&ratio
echo linearity_250_mv = $&lin
echo end_low_mv = $&end_low
echo end_high_mv = $&end_high
echo t_edge_mid_ps = $&tmid
echo t_edge_first_ps = $&tfirst
echo t_edge_last_ps = $&tlast
.endc
.end
