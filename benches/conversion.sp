* gelresiduestage conversion bench: held inputs over the full scale
*
* Levels: a warm-up at 0, +/-375 mV, each code centre, each threshold +/-20 mV,
* in alternating sign, then +/-450 mV each followed by a normal level.

.include $ROOT/spice/flash.spice
.include $ROOT/spice/conversion_control.spice
.include $ROOT/spice/gelresiduestage.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/harness.spice
.include $ROOT/trim/codes.spice
.param ritc=1

.option method=gear reltol=1e-3 klu

vinp srcp 0 pwl(
+ 0n 0.6000 6n 0.6000 6.05n 0.7875 16n 0.7875 16.05n 0.4125 26n 0.4125 26.05n 0.7500
+ 36n 0.7500 36.05n 0.4500 46n 0.4500 46.05n 0.7000 56n 0.7000 56.05n 0.5000 66n 0.5000
+ 66.05n 0.6500 76n 0.6500 76.05n 0.5500 86n 0.5500 86.05n 0.6000 96n 0.6000 96.05n 0.7350
+ 106n 0.7350 106.05n 0.4650 116n 0.4650 116.05n 0.7150 126n 0.7150 126.05n 0.4850
+ 136n 0.4850 136.05n 0.6850 146n 0.6850 146.05n 0.5150 156n 0.5150 156.05n 0.6650
+ 166n 0.6650 166.05n 0.5350 176n 0.5350 176.05n 0.6350 186n 0.6350 186.05n 0.5650
+ 196n 0.5650 196.05n 0.6150 206n 0.6150 206.05n 0.5850 216n 0.5850 216.05n 0.8250
+ 226n 0.8250 226.05n 0.5500 236n 0.5500 236.05n 0.3750 246n 0.3750 246.05n 0.6500
+ )
vinn srcn 0 pwl(
+ 0n 0.6000 6n 0.6000 6.05n 0.4125 16n 0.4125 16.05n 0.7875 26n 0.7875 26.05n 0.4500
+ 36n 0.4500 36.05n 0.7500 46n 0.7500 46.05n 0.5000 56n 0.5000 56.05n 0.7000 66n 0.7000
+ 66.05n 0.5500 76n 0.5500 76.05n 0.6500 86n 0.6500 86.05n 0.6000 96n 0.6000 96.05n 0.4650
+ 106n 0.4650 106.05n 0.7350 116n 0.7350 116.05n 0.4850 126n 0.4850 126.05n 0.7150
+ 136n 0.7150 136.05n 0.5150 146n 0.5150 146.05n 0.6850 156n 0.6850 156.05n 0.5350
+ 166n 0.5350 166.05n 0.6650 176n 0.6650 176.05n 0.5650 186n 0.5650 186.05n 0.6350
+ 196n 0.6350 196.05n 0.5850 206n 0.5850 206.05n 0.6150 216n 0.6150 216.05n 0.3750
+ 226n 0.3750 226.05n 0.6500 236n 0.6500 236.05n 0.8250 246n 0.8250 246.05n 0.5500
+ )

.tran 100p 263n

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
