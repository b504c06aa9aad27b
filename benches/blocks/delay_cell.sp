delay_cell and half_delay block bench

* supplies and bias lines
vdd vddd 0 {vddd}
ibn vddd vbn 10u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ibp vbp 0 10u
xbp vbp vbp vddd vddd sg13_lv_pmos w=4u l=1u ng=1 m=1

* 50 ps source edge through a bench inverter pair
vin src 0 pulse(0 {vddd} 0.2n 50p 50p 2n 4n)
xi1 src srcb vddd 0 benchinv
xi2 srcb in vddd 0 benchinv

* chain as in the flash, each tap loaded by four arbiter inputs (one comparator, three dummies),
* the next cell and the first inverter of its delayed copy in the residue generator
* half_delay is measured against a delay_cell from the same edge
x1 in t1 vbn vbp vddd 0 delay_cell
x2 t1 t2 vbn vbp vddd 0 delay_cell
x3 t2 t3 vbn vbp vddd 0 delay_cell
xh in h1 vbn vbp vddd 0 half_delay
xl1 t1 0 0 q1 qb1 vddd 0 time_comparator
xd1 t1 vddd 0 tap_load m=3
xcopyt1 t1 copyt1 vddd 0 copyinv
xl2 t2 0 0 q2 qb2 vddd 0 time_comparator
xd2 t2 vddd 0 tap_load m=3
xcopyt2 t2 copyt2 vddd 0 copyinv
xl3 t3 0 0 q3 qb3 vddd 0 time_comparator
xd3 t3 vddd 0 tap_load m=3
xcopyt3 t3 copyt3 vddd 0 copyinv
xl4 h1 0 0 q4 qb4 vddd 0 time_comparator
xd4 h1 vddd 0 tap_load m=3
xcopyh1 h1 copyh1 vddd 0 copyinv
x4 t3 t4 vbn vbp vddd 0 delay_cell
x5 h1 h2 vbn vbp vddd 0 delay_cell

.subckt copyinv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends

.subckt benchinv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

.option method=gear reltol=1e-4
.save v(vddd) v(in) v(t1) v(t2) v(t3) v(h1)
.tran 1p 1.2n

.control
run
let half = v(vddd)[0] / 2
meas tran t_in when v(in)=$&half rise=1
meas tran t_1 when v(t1)=$&half rise=1
meas tran t_2 when v(t2)=$&half rise=1
meas tran t_3 when v(t3)=$&half rise=1
meas tran t_h when v(h1)=$&half rise=1
let tu_ps = (t_3 - t_1) / 2 * 1e12
let first_ps = (t_1 - t_in) * 1e12
let half_ps = (t_h - t_1) * 1e12
let ratio = half_ps / tu_ps
echo tu_ps = $&tu_ps
echo first_cell_ps = $&first_ps
echo half_ps = $&half_ps
echo half_ratio = $&ratio
.endc
.end
