* gelresiduestage conversion bench: held inputs over the full scale
*
* Levels: two warm-up conversions at 0, each code centre, each threshold +/-20 mV
* and +/-375 mV, in alternating sign, then +/-450 mV each followed by a normal
* level. The stage's bias settles over its first conversions after start-up.

.include $ROOT/spice/flash.spice
.include $ROOT/spice/conversion_control.spice
.include $ROOT/spice/gelresiduestage.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/harness.spice
.include $ROOT/trim/codes.spice
.param ritc=1

* trapezoidal with steps of 20 ps at most: nearer a 5 ps run than gear, and cheaper
.option method=trap reltol=1e-3 klu rshunt=1e12

vinp srcp 0 pwl(
+ 0n 0.60000 6n 0.60000 6.05n 0.60000 16n 0.60000 16.05n 0.60000 26n 0.60000
+ 26.05n 0.65000 36n 0.65000 36.05n 0.55000 46n 0.55000 46.05n 0.70000 56n 0.70000
+ 56.05n 0.50000 66n 0.50000 66.05n 0.75000 76n 0.75000 76.05n 0.45000 86n 0.45000
+ 86.05n 0.73500 96n 0.73500 96.05n 0.46500 106n 0.46500 106.05n 0.71500 116n 0.71500
+ 116.05n 0.48500 126n 0.48500 126.05n 0.68500 136n 0.68500 136.05n 0.51500 146n 0.51500
+ 146.05n 0.66500 156n 0.66500 156.05n 0.53500 166n 0.53500 166.05n 0.63500 176n 0.63500
+ 176.05n 0.56500 186n 0.56500 186.05n 0.61500 196n 0.61500 196.05n 0.58500 206n 0.58500
+ 206.05n 0.78750 216n 0.78750 216.05n 0.41250 226n 0.41250 226.05n 0.82500 236n 0.82500
+ 236.05n 0.55000 246n 0.55000 246.05n 0.37500 256n 0.37500 256.05n 0.65000
+ )
vinn srcn 0 pwl(
+ 0n 0.60000 6n 0.60000 6.05n 0.60000 16n 0.60000 16.05n 0.60000 26n 0.60000
+ 26.05n 0.55000 36n 0.55000 36.05n 0.65000 46n 0.65000 46.05n 0.50000 56n 0.50000
+ 56.05n 0.70000 66n 0.70000 66.05n 0.45000 76n 0.45000 76.05n 0.75000 86n 0.75000
+ 86.05n 0.46500 96n 0.46500 96.05n 0.73500 106n 0.73500 106.05n 0.48500 116n 0.48500
+ 116.05n 0.71500 126n 0.71500 126.05n 0.51500 136n 0.51500 136.05n 0.68500 146n 0.68500
+ 146.05n 0.53500 156n 0.53500 156.05n 0.66500 166n 0.66500 166.05n 0.56500 176n 0.56500
+ 176.05n 0.63500 186n 0.63500 186.05n 0.58500 196n 0.58500 196.05n 0.61500 206n 0.61500
+ 206.05n 0.41250 216n 0.41250 216.05n 0.78750 226n 0.78750 226.05n 0.37500 236n 0.37500
+ 236.05n 0.65000 246n 0.65000 246.05n 0.82500 256n 0.82500 256.05n 0.55000
+ )

.tran 100p 277n 0 20p

.control
set num_threads=1
save CLK D0 D1 D2 nextp nextn srcp srcn xdut.integ
run
let trim_vtc = (@vvt0[dc] + 2*@vvt1[dc] + 4*@vvt2[dc] + 8*@vvt3[dc]) / @vddd[dc]
let trim_dt = (@vdt0[dc] + 2*@vdt1[dc] + 4*@vdt2[dc] + 8*@vdt3[dc]) / @vddd[dc]
print trim_vtc trim_dt
set wr_singlescale
set wr_vecnames
wrdata conversion.txt CLK D0 D1 D2 nextp nextn srcp srcn xdut.integ
.endc
.end
