* gelresiduestage sub-ADC thresholds: front end from the input pins, mid trim codes
*
* After two warm-up conversions, each threshold gets three held levels (20 mV below, at and
* 20 mV above it). The post script locates each threshold from the edge times
* at its comparator and checks the comparator's decisions on either side.

.include $ROOT/spice/flash.spice
.include $ROOT/benches/supplies.spice
.param vtc_code=8 dt_code=8 ritc=1

.option method=gear reltol=1e-3 klu

* 50 ohm differential source
rsp srcp VINP 25
rsn srcn VINN 25
vinp srcp 0 pwl(
+ 0n 0.60000 6n 0.60000 6.05n 0.61500 16n 0.61500 16.05n 0.62500 26n 0.62500
+ 26.05n 0.63500 36n 0.63500 36.05n 0.56500 46n 0.56500 46.05n 0.57500 56n 0.57500
+ 56.05n 0.58500 66n 0.58500 66.05n 0.66500 76n 0.66500 76.05n 0.67500 86n 0.67500
+ 86.05n 0.68500 96n 0.68500 96.05n 0.51500 106n 0.51500 106.05n 0.52500 116n 0.52500
+ 116.05n 0.53500 126n 0.53500 126.05n 0.71500 136n 0.71500 136.05n 0.72500 146n 0.72500
+ 146.05n 0.73500 156n 0.73500 156.05n 0.46500 166n 0.46500 166.05n 0.47500 176n 0.47500
+ 176.05n 0.48500 )
vinn srcn 0 pwl(
+ 0n 0.60000 6n 0.60000 6.05n 0.58500 16n 0.58500 16.05n 0.57500 26n 0.57500
+ 26.05n 0.56500 36n 0.56500 36.05n 0.63500 46n 0.63500 46.05n 0.62500 56n 0.62500
+ 56.05n 0.61500 66n 0.61500 66.05n 0.53500 76n 0.53500 76.05n 0.52500 86n 0.52500
+ 86.05n 0.51500 96n 0.51500 96.05n 0.68500 106n 0.68500 106.05n 0.67500 116n 0.67500
+ 116.05n 0.66500 126n 0.66500 126.05n 0.48500 136n 0.48500 136.05n 0.47500 146n 0.47500
+ 146.05n 0.46500 156n 0.46500 156.05n 0.73500 166n 0.73500 166.05n 0.72500 176n 0.72500
+ 176.05n 0.71500 )

* front end: bias, phases, sampler, CDAC halves without drive, VTCs and flash
xbias VREFP VREFN IBIAS VTC_TRIM0 VTC_TRIM1 VTC_TRIM2 VTC_TRIM3 loop loop vbn vbp vbnv VDDA 0 bias
xphase CLK last topsw track vcma vcmb vtcen crst done rstout start resv VDDD 0 phase_gen
xbootp VINP gatep track VDDA 0 bootstrap
xbootn VINN gaten track VDDA 0 bootstrap
xcdacp VINP gatep topp topsw vcma vcmb 0 0 0 0 0 0 0 0 0 0 0 0 VREFP VREFN VCM VDDA 0 cdac_half
xcdacn VINN gaten topn topsw vcma vcmb 0 0 0 0 0 0 0 0 0 0 0 0 VREFP VREFN VCM VDDA 0 cdac_half
xvtcp topn vtcen vbnv tip VDDD 0 vtc
xvtcn topp vtcen vbnv tin VDDD 0 vtc
xflash tip tin crst vbn vbp th0 th1 th2 th3 th4 th5 last rp rn VDDD 0 flash

* the FIA loads the top plates but never integrates here
xfia topp topn foutp foutn 0 rstout resv VCM VDDA 0 fia

* wire estimates
cw_topp topp 0 20f
cw_topn topn 0 20f
cw_tip tip 0 5f
cw_tin tin 0 5f

.tran 100p 202n

.control
set num_threads=1
save CLK srcp srcn xflash.p0 xflash.p1 xflash.p2 xflash.p3 xflash.n0 xflash.n1 xflash.n2 th0 th1 th2 th3 th4 th5
run
set wr_singlescale
set wr_vecnames
wrdata threshold.txt CLK srcp srcn xflash.p0 xflash.p1 xflash.p2 xflash.p3 xflash.n0 xflash.n1 xflash.n2 th0 th1 th2 th3 th4 th5
.endc
.end
