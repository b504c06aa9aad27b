* gelresiduestage step bench: nine held inputs from -40 to +40 mV after one warm-up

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
+ 0n 0.60000 6n 0.60000 6.05n 0.58000 16n 0.58000
+ 16.05n 0.62000 26n 0.62000 26.05n 0.58500 36n 0.58500 36.05n 0.61500 46n 0.61500
+ 46.05n 0.59000 56n 0.59000 56.05n 0.61000 66n 0.61000 66.05n 0.59500 76n 0.59500
+ 76.05n 0.60500 86n 0.60500 86.05n 0.60000
+ )
vinn srcn 0 pwl(
+ 0n 0.60000 6n 0.60000 6.05n 0.62000 16n 0.62000
+ 16.05n 0.58000 26n 0.58000 26.05n 0.61500 36n 0.61500 36.05n 0.58500 46n 0.58500
+ 46.05n 0.61000 56n 0.61000 56.05n 0.59000 66n 0.59000 66.05n 0.60500 76n 0.60500
+ 76.05n 0.59500 86n 0.59500 86.05n 0.60000
+ )

.tran 100p 103n 0 20p

.control
set num_threads=1
save CLK D0 D1 D2 nextp nextn srcp srcn xdut.integ xdut.topp xdut.topn
run
let trim_vtc = (@vvt0[dc] + 2*@vvt1[dc] + 4*@vvt2[dc] + 8*@vvt3[dc]) / @vddd[dc]
let trim_dt = (@vdt0[dc] + 2*@vdt1[dc] + 4*@vdt2[dc] + 8*@vdt3[dc]) / @vddd[dc]
print trim_vtc trim_dt
set wr_singlescale
set wr_vecnames
let fia_in = v(xdut.topp) - v(xdut.topn)
wrdata steps.txt CLK D0 D1 D2 nextp nextn srcp srcn xdut.integ fia_in
.endc
.end
