* gelresiduestage residue THD, RITC off: 2 warm-up and 64 coherent samples

.include $ROOT/spice/flash.spice
.include $ROOT/spice/conversion_control.spice
.include $ROOT/spice/gelresiduestage.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/sine.spice
.include $ROOT/trim/codes.spice
.param ritc=0

.option method=gear reltol=1e-3 klu rshunt=1e12
.tran 100p 663n

.control
set num_threads=1
save CLK D0 D1 D2 nextp nextn srcp srcn xdut.integ
run
let trim_vtc = (@vvt0[dc] + 2*@vvt1[dc] + 4*@vvt2[dc] + 8*@vvt3[dc]) / @vddd[dc]
let trim_dt = (@vdt0[dc] + 2*@vdt1[dc] + 4*@vdt2[dc] + 8*@vdt3[dc]) / @vddd[dc]
print trim_vtc trim_dt
set wr_singlescale
set wr_vecnames
wrdata thd_off.txt CLK D0 D1 D2 nextp nextn srcp srcn xdut.integ
.endc
.end
