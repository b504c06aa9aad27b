* bootstrap block bench: switch Vgs and on-resistance over the input range
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vss vss 0 0

* TRACK low until 2 ns, high until 7 ns, low again
vtrack track 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0)

* input 0.35 V: one switch probed with 10 mV, seven more as gate load
vin0 in0 0 0.35
xb0 in0 g0 track vdda vss bootstrap
vd0 d0 in0 10m
xs0 d0 g0 in0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xl0 ld0 g0 in0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=7
cl0 ld0 0 420f

* input 0.45 V: one switch probed with 10 mV, seven more as gate load
vin1 in1 0 0.45
xb1 in1 g1 track vdda vss bootstrap
vd1 d1 in1 10m
xs1 d1 g1 in1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xl1 ld1 g1 in1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=7
cl1 ld1 0 420f

* input 0.55 V: one switch probed with 10 mV, seven more as gate load
vin2 in2 0 0.55
xb2 in2 g2 track vdda vss bootstrap
vd2 d2 in2 10m
xs2 d2 g2 in2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xl2 ld2 g2 in2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=7
cl2 ld2 0 420f

* input 0.65 V: one switch probed with 10 mV, seven more as gate load
vin3 in3 0 0.65
xb3 in3 g3 track vdda vss bootstrap
vd3 d3 in3 10m
xs3 d3 g3 in3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xl3 ld3 g3 in3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=7
cl3 ld3 0 420f

* input 0.75 V: one switch probed with 10 mV, seven more as gate load
vin4 in4 0 0.75
xb4 in4 g4 track vdda vss bootstrap
vd4 d4 in4 10m
xs4 d4 g4 in4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xl4 ld4 g4 in4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=7
cl4 ld4 0 420f

* input 0.85 V: one switch probed with 10 mV, seven more as gate load
vin5 in5 0 0.85
xb5 in5 g5 track vdda vss bootstrap
vd5 d5 in5 10m
xs5 d5 g5 in5 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xl5 ld5 g5 in5 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=7
cl5 ld5 0 420f

.save v(g0) i(vd0) v(g1) i(vd1) v(g2) i(vd2) v(g3) i(vd3) v(g4) i(vd4) v(g5) i(vd5)
.tran 5p 9.5n

.control
set num_threads=1
run

* Vgs and Ron late in the track phase, gate once TRACK is low again
let vgs = vector(6)
let ron = vector(6)
let vin = vector(6)
meas tran gate0 find v(g0) at=6.9n
meas tran id0 find i(vd0) at=6.9n
meas tran low0 max v(g0) from=7.4n to=9.4n
let vin[0] = 0.35
let vgs[0] = gate0 - 0.35
let ron[0] = 0.01 / abs(id0)
meas tran gate1 find v(g1) at=6.9n
meas tran id1 find i(vd1) at=6.9n
meas tran low1 max v(g1) from=7.4n to=9.4n
let vin[1] = 0.45
let vgs[1] = gate1 - 0.45
let ron[1] = 0.01 / abs(id1)
meas tran gate2 find v(g2) at=6.9n
meas tran id2 find i(vd2) at=6.9n
meas tran low2 max v(g2) from=7.4n to=9.4n
let vin[2] = 0.55
let vgs[2] = gate2 - 0.55
let ron[2] = 0.01 / abs(id2)
meas tran gate3 find v(g3) at=6.9n
meas tran id3 find i(vd3) at=6.9n
meas tran low3 max v(g3) from=7.4n to=9.4n
let vin[3] = 0.65
let vgs[3] = gate3 - 0.65
let ron[3] = 0.01 / abs(id3)
meas tran gate4 find v(g4) at=6.9n
meas tran id4 find i(vd4) at=6.9n
meas tran low4 max v(g4) from=7.4n to=9.4n
let vin[4] = 0.75
let vgs[4] = gate4 - 0.75
let ron[4] = 0.01 / abs(id4)
meas tran gate5 find v(g5) at=6.9n
meas tran id5 find i(vd5) at=6.9n
meas tran low5 max v(g5) from=7.4n to=9.4n
let vin[5] = 0.85
let vgs[5] = gate5 - 0.85
let ron[5] = 0.01 / abs(id5)
let vgs_min = vecmin(vgs)
let vgs_max = vecmax(vgs)
let ron_min = vecmin(ron)
let ron_max = vecmax(ron)
let ron_spread_pct = (ron_max / ron_min - 1) * 100
let gate_low = vector(6)
let gate_low[0] = low0
let gate_low[1] = low1
let gate_low[2] = low2
let gate_low[3] = low3
let gate_low[4] = low4
let gate_low[5] = low5
let gate_low_max_mv = vecmax(abs(gate_low)) * 1e3
print vgs_min vgs_max ron_min ron_max ron_spread_pct gate_low_max_mv
print vin vgs ron
.endc

.end
