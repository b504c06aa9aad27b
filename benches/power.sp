* gelresiduestage power: one warm-up and eight conversions over the codes

.include $ROOT/spice/flash.spice
.include $ROOT/spice/conversion_control.spice
.include $ROOT/spice/gelresiduestage.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/harness.spice
.include $ROOT/trim/codes.spice
.include $ROOT/spice/logic_power.spice
.param ritc=1

* trapezoidal with steps of 20 ps at most: nearer a 5 ps run than gear, and cheaper
.option method=trap reltol=1e-3 klu rshunt=1e12

vinp srcp 0 pwl(
+ 0n 0.60000 6n 0.60000 6.05n 0.75000 16n 0.75000 16.05n 0.45000 26n 0.45000
+ 26.05n 0.65000 36n 0.65000 36.05n 0.55000 46n 0.55000 46.05n 0.70000 56n 0.70000
+ 56.05n 0.50000 66n 0.50000 66.05n 0.62500 76n 0.62500 76.05n 0.57500 )
vinn srcn 0 pwl(
+ 0n 0.60000 6n 0.60000 6.05n 0.45000 16n 0.45000 16.05n 0.75000 26n 0.75000
+ 26.05n 0.55000 36n 0.55000 36.05n 0.65000 46n 0.65000 46.05n 0.50000 56n 0.50000
+ 56.05n 0.70000 66n 0.70000 66.05n 0.57500 76n 0.57500 76.05n 0.62500 )

* d_cosim draws nothing, so the synthesised logic's power comes from the flow's report
vlogic logic_power_node 0 {logic_power}
rlogic logic_power_node 0 1meg

.tran 100p 95n 0 20p

.control
set num_threads=1
save vdda_src vddd_src vrefp_src vrefn_src vcm_src IBIAS i(vdda) i(vddd) i(vrefp) i(vrefn) i(vcm)
run
let trim_vtc = (@vvt0[dc] + 2*@vvt1[dc] + 4*@vvt2[dc] + 8*@vvt3[dc]) / @vddd[dc]
let trim_dt = (@vdt0[dc] + 2*@vdt1[dc] + 4*@vdt2[dc] + 8*@vdt3[dc]) / @vddd[dc]
print trim_vtc trim_dt

* power that each source delivers, over conversions 1 to 8
let pvdda = -v(vdda_src) * i(vdda)
let pvddd = -v(vddd_src) * i(vddd)
let prefs = -v(vrefp_src) * i(vrefp) - v(vrefn_src) * i(vrefn) - v(vcm_src) * i(vcm)
let pbias = v(IBIAS) * 20u
meas tran vdda_w avg pvdda from=15n to=95n
meas tran vddd_w avg pvddd from=15n to=95n
meas tran refs_w avg prefs from=15n to=95n
meas tran bias_w avg pbias from=15n to=95n
let vdda_mw = vdda_w * 1e3
let vddd_mw = vddd_w * 1e3
let refs_mw = refs_w * 1e3
let bias_mw = bias_w * 1e3
let logic_mw = @vlogic[dc] * 1e3
let power_mw = vdda_mw + vddd_mw + refs_mw + bias_mw + logic_mw
print vdda_mw vddd_mw refs_mw bias_mw logic_mw power_mw
.endc
.end
