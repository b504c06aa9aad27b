* gelresiduestage codes bench: four held levels over the codes after two warm-ups

.include $ROOT/spice/flash.spice
.include $ROOT/spice/conversion_control.spice
.include $ROOT/spice/gelresiduestage.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/harness.spice
.include $ROOT/trim/codes.spice
.param ritc=1

* trapezoidal with steps of 20 ps at most: nearer a 5 ps run than gear, and cheaper
.option method=trap reltol=1e-3 klu rshunt=1e12

* 0, 0, +100 mV, -200 mV, +170 mV, -375 mV
vinp srcp 0 pwl(
+ 0n 0.60000 16n 0.60000 16.05n 0.65000 26n 0.65000 26.05n 0.50000 36n 0.50000
+ 36.05n 0.68500 46n 0.68500 46.05n 0.41250
+ )
vinn srcn 0 pwl(
+ 0n 0.60000 16n 0.60000 16.05n 0.55000 26n 0.55000 26.05n 0.70000 36n 0.70000
+ 36.05n 0.51500 46n 0.51500 46.05n 0.78750
+ )

.tran 100p 67n 0 20p

.control
set num_threads=1
save CLK D0 D1 D2 nextp nextn srcp srcn xdut.integ
run
let trim_vtc = (@vvt0[dc] + 2*@vvt1[dc] + 4*@vvt2[dc] + 8*@vvt3[dc]) / @vddd[dc]
let trim_dt = (@vdt0[dc] + 2*@vdt1[dc] + 4*@vdt2[dc] + 8*@vdt3[dc]) / @vddd[dc]
print trim_vtc trim_dt
set wr_singlescale
set wr_vecnames
wrdata codes.txt CLK D0 D1 D2 nextp nextn srcp srcn xdut.integ
.endc
.end
