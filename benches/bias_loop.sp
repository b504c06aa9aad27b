* IREF loop gain by Tian's method, probe between LOOPA and LOOPB

* supplies and references
vdda vdda 0 {vdd}
vss vss 0 0
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm vcm 0 0.6
ibias vdda ibias 20u
x1 vrefp vrefn vcm ibias vss vss vss vdda loopa loopb vbn vbp vbnv vdda vss bias

* unit consumers as the loads on each line
xun vdda vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=8
xup 0 vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=8
xuv vdda vbnv 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=2

* probe
vprobe loopa loopb dc 0 ac 1
iprobe 0 loopa dc 0 ac 0

.control
set num_threads=1
ac dec 20 1 10g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 10g

* T from the two runs, phase 0 at DC for negative feedback
let va = ac1.v(loopa)
let ia = ac1.i(vprobe)
let vb = ac2.v(loopa)
let ib = ac2.i(vprobe)
let loop = -1 / (1 - 1 / (2 * (ia * vb - va * ib) + va + ib))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity_gain_hz
let phase_margin_deg = 180 + phase_at_unity
let dc_gain_db = loop_db[0]
print dc_gain_db unity_gain_hz phase_margin_deg
.endc

.end
