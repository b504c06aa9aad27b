* bias block bench: unit currents, IREF x R and the VTC trim law

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vrefn1 vrefn1 0 0.4
vcm vcm 0 0.6
ibias vdda ibias 20u

* the level above joins the loop
vloop loopa loopb 0
x1 vrefp vrefn1 vcm ibias vss vss vss vdda loopa loopb vbn vbp vbnv vdda vss bias

* unit consumers at 0.6 V
vun un 0 0.6
xun un vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vup up 0 0.6
xup up vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=1
vuv uv 0 0.6
xuv uv vbnv 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* one copy per VTC trim code
ib0 vdda ibias0 20u
vl0 la0 lb0 0
xt0 vrefp vrefn vcm ibias0 vss vss vss vss la0 lb0 tn0 tp0 tv0 vdda vss bias
vc0 c0 0 0.6
xc0 c0 tv0 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib1 vdda ibias1 20u
vl1 la1 lb1 0
xt1 vrefp vrefn vcm ibias1 vdda vss vss vss la1 lb1 tn1 tp1 tv1 vdda vss bias
vc1 c1 0 0.6
xc1 c1 tv1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib2 vdda ibias2 20u
vl2 la2 lb2 0
xt2 vrefp vrefn vcm ibias2 vss vdda vss vss la2 lb2 tn2 tp2 tv2 vdda vss bias
vc2 c2 0 0.6
xc2 c2 tv2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib3 vdda ibias3 20u
vl3 la3 lb3 0
xt3 vrefp vrefn vcm ibias3 vdda vdda vss vss la3 lb3 tn3 tp3 tv3 vdda vss bias
vc3 c3 0 0.6
xc3 c3 tv3 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib4 vdda ibias4 20u
vl4 la4 lb4 0
xt4 vrefp vrefn vcm ibias4 vss vss vdda vss la4 lb4 tn4 tp4 tv4 vdda vss bias
vc4 c4 0 0.6
xc4 c4 tv4 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib5 vdda ibias5 20u
vl5 la5 lb5 0
xt5 vrefp vrefn vcm ibias5 vdda vss vdda vss la5 lb5 tn5 tp5 tv5 vdda vss bias
vc5 c5 0 0.6
xc5 c5 tv5 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib6 vdda ibias6 20u
vl6 la6 lb6 0
xt6 vrefp vrefn vcm ibias6 vss vdda vdda vss la6 lb6 tn6 tp6 tv6 vdda vss bias
vc6 c6 0 0.6
xc6 c6 tv6 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib7 vdda ibias7 20u
vl7 la7 lb7 0
xt7 vrefp vrefn vcm ibias7 vdda vdda vdda vss la7 lb7 tn7 tp7 tv7 vdda vss bias
vc7 c7 0 0.6
xc7 c7 tv7 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib8 vdda ibias8 20u
vl8 la8 lb8 0
xt8 vrefp vrefn vcm ibias8 vss vss vss vdda la8 lb8 tn8 tp8 tv8 vdda vss bias
vc8 c8 0 0.6
xc8 c8 tv8 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib9 vdda ibias9 20u
vl9 la9 lb9 0
xt9 vrefp vrefn vcm ibias9 vdda vss vss vdda la9 lb9 tn9 tp9 tv9 vdda vss bias
vc9 c9 0 0.6
xc9 c9 tv9 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib10 vdda ibias10 20u
vl10 la10 lb10 0
xt10 vrefp vrefn vcm ibias10 vss vdda vss vdda la10 lb10 tn10 tp10 tv10 vdda vss bias
vc10 c10 0 0.6
xc10 c10 tv10 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib11 vdda ibias11 20u
vl11 la11 lb11 0
xt11 vrefp vrefn vcm ibias11 vdda vdda vss vdda la11 lb11 tn11 tp11 tv11 vdda vss bias
vc11 c11 0 0.6
xc11 c11 tv11 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib12 vdda ibias12 20u
vl12 la12 lb12 0
xt12 vrefp vrefn vcm ibias12 vss vss vdda vdda la12 lb12 tn12 tp12 tv12 vdda vss bias
vc12 c12 0 0.6
xc12 c12 tv12 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib13 vdda ibias13 20u
vl13 la13 lb13 0
xt13 vrefp vrefn vcm ibias13 vdda vss vdda vdda la13 lb13 tn13 tp13 tv13 vdda vss bias
vc13 c13 0 0.6
xc13 c13 tv13 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib14 vdda ibias14 20u
vl14 la14 lb14 0
xt14 vrefp vrefn vcm ibias14 vss vdda vdda vdda la14 lb14 tn14 tp14 tv14 vdda vss bias
vc14 c14 0 0.6
xc14 c14 tv14 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ib15 vdda ibias15 20u
vl15 la15 lb15 0
xt15 vrefp vrefn vcm ibias15 vdda vdda vdda vdda la15 lb15 tn15 tp15 tv15 vdda vss bias
vc15 c15 0 0.6
xc15 c15 tv15 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

.control
set num_threads=1
op
let iref_ua = i(vrefn1) * 1e6
let iref_r_mv = (v(x1.force) - v(vrefn1)) * 1e3
let iref_r_error_pct = (iref_r_mv / 400 - 1) * 100
let ibn_ua = -i(vun) * 1e6
let ibp_ua = i(vup) * 1e6
let ibnv_ua = -i(vuv) * 1e6
print iref_ua iref_r_mv iref_r_error_pct ibn_ua ibp_ua ibnv_ua

* trim law against 1.02^(code - 8)
let law = vector(16)
let law[0] = -i(vc0)
let law[1] = -i(vc1)
let law[2] = -i(vc2)
let law[3] = -i(vc3)
let law[4] = -i(vc4)
let law[5] = -i(vc5)
let law[6] = -i(vc6)
let law[7] = -i(vc7)
let law[8] = -i(vc8)
let law[9] = -i(vc9)
let law[10] = -i(vc10)
let law[11] = -i(vc11)
let law[12] = -i(vc12)
let law[13] = -i(vc13)
let law[14] = -i(vc14)
let law[15] = -i(vc15)
let ratio = law / law[8]
let ideal = 1.02^(vector(16) - 8)
let error_pct = (ratio / ideal - 1) * 100
let steps = (law[1,15] / law[0,14] - 1) * 100
let trim_error_max_pct = vecmax(abs(error_pct))
let trim_step_min_pct = vecmin(steps)
let trim_step_max_pct = vecmax(steps)
let trim_low_ratio = ratio[0]
let trim_high_ratio = ratio[15]
print trim_error_max_pct trim_step_min_pct trim_step_max_pct trim_low_ratio trim_high_ratio
print ratio error_pct
.endc

.end
